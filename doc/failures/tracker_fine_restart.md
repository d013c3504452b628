# Band search ran while the fine code ramped back

The tracker forced the fine code to 32 on every logic clock with pump_en low. Every restart after a loss of lock and every return of the reference after tracking therefore began a band search while the starver current still ramped back through the bias generator, with a time constant of 128 to 479 ns (bias_fine_tb, schematic). A code at 63 is 11 to 15% of the line delay, two to three bands. The coarse trial, the binary search and both window checks take about 0.4 to 0.6 µs, within two time constants, so the search could keep a band that the settling line then left, and the search would run again toward cal_fail.

Fix: the tracked code is kept through a loss of lock and a lost reference, so the search runs on a settled line, and it returns to 32 only on the register reset or once the loop has opened with the enable bit clear (rtl/halm_tracker.sv). A new enable therefore starts from 32. The register block already kept its contents through a loss, and rst_n and ref_lost still reset the sequencer and the tracker's counters asynchronously. The logic bench's case fine_restart, which checked the old return to 32, is replaced by fine_kept (code 37 kept through a loss of lock and its search, 39 through a 20 ns stop) and fine_new_enable (code 38 back to 32 with enable clear, search and relock at 32). Run on the old logic, fine_kept fails with the code at 32 in the search after the loss of lock.

The model bench's restart cases lock at the corner's own condition, slow the line at a fixed control voltage by 1% of its delay a microsecond (as a drift of R·C would) until the tracker has carried the code to 60 or more, hold it there for 2 µs, and then either stop the reference for 20 ns or hold window low until lock is lost. They run at 0.8, 1.0 and 1.2 GHz and watch out_en for 4 µs after the relock. A first slowing of 30% over 30 µs left the code below 60 at ff at 1.0 and 1.2 GHz (fine 33 after 30 µs at 1.2 GHz), because at ff the control voltage takes more of the drift before the monitor asks for a step. The ramp now runs to 80% over 80 µs and stops where the code reaches 60.

On the model the old logic also relocked in every case, at fine 32 on the same band or one or two bands lower (at ff at 0.8 and 1.0 GHz on the next faster coarse step), with no fall of out_en within 4 µs. The model does not show the hazard at these three references, and the change is kept because it takes the search off a settling line. The table gives the worst case of each corner, the kept code from signoff sim of the model bench on this branch and the code back at 32 from the same run's parameters with the earlier logic (model). The restart cases take under 0.1 CPU-seconds a corner.

| Figure | tt | ss | ff | Limit |
|---|---:|---:|---:|---:|
| restart_out_en_falls, kept code | 0 | 0 | 0 | 0 |
| restart_relock_us, kept code | 0.515 | 0.520 | 0.630 | 1.5 |
| restart_cal_fail, kept code | 0 | 0 | 0 | 0 |
| restart_out_en_falls, code back at 32 | 0 | 0 | 0 | |
| restart_relock_us, code back at 32 | 0.510 | 0.530 | 0.575 | |
| restart_cal_fail, code back at 32 | 0 | 0 | 0 | |
