# Loop bench could not read the shared parameter file

The loop and model benches of a corner now share one set of block measurements (blocks.shared_params): the first bench to come measures in its own folder with the model bench's needs, which include the supply and temperature conditions, and leaves the file in build/block_params; the other takes it there. In the CI run of 96020aa the model benches measured first at every corner, and each loop bench stopped at once with "record not understood: 'condition v665_tm40 ...'": the loop bench's own reader (read_params in benches/loop/measure.py) knew only the corner's records, and the shared file carries a section for each condition after them. The rows of the loop bench (lock, static phase, power, duty, model_agreement, model_gain) had no value in that run.

Fix: the reader stops at the first condition record, since everything after it belongs to a condition and the loop bench runs at the corner's own. Two tests read a file with a condition section whose vmid, grid and curve differ from the corner's and find the corner's, and a garbled record before the section still fails. The loop bench at tt then ran through on a shared file with its four conditions (signoff sim loop at tt on 1eba9e8's tree).
