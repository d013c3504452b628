# Loop deck written as a script string

The first loop bench built its whole transistor deck as a formatted string inside benches/loop/loop.py, so the circuit could only be read by running the script, and the block benches took their corner from a second copy of the corner table in scripts/ngrun.

Fix: benches/loop/loop.sp is a plain ngspice deck with its settings on .param lines. The script writes only a small include of parameter overrides and the run's header, keeps the code choice, the measurement and the comparison with the model, and runs the deck unchanged. scripts/ngrun reads the corners from signoff/halm.limits.toml.
