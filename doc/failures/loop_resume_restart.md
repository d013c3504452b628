# Loop deck ran twice when out_en never rose

The loop deck stops at out_en and resumes for a fixed span after it. When the run reached its stop time without out_en, the deck still called resume, and ngspice started the whole transient again from time zero, which doubled the CPU time of a failing run.

Fix: the deck resumes only when out_en is high at the stop and otherwise writes its waves at once. A short run of benches/loop/loop.sp that ends before out_en now prints "out_en never rose" and runs one transient.
