# Fine step spreads beyond 0.3 to 0.4% over the corners

The fine code scales the reference current, and the line follows its current to a power that depends on how far its switches limit it: at tt 0.91 on coarse 0 and 0.64 on coarse 3 (tuning bench), lower at ss, where the current is set by the resistor but the switches are slow, and higher at ff. One current step therefore gives different delay steps on different coarse steps and corners. The coarse dependence is taken out by diluting kref on the slower coarse steps, the corner dependence is not.

| Attempt | Design | tt | ss | ff |
|---|---|---|---|---|
| 1 | R-2R on the supply fraction, linear current | 0.21 to 0.54% | not run | not run |
| 2 | switched conductances, current as (A + code)/(B - code), coarse dilution | 0.37 to 0.46% | 0.26 to 0.47% | 0.40 to 0.55% |
| 3 | as 2 with binary switches, a quarter of the resistance and a rising step | 0.34 to 0.42% | 0.28 to 0.37% | 0.35 to 0.49% |

Best figure: attempt 3, 0.28 to 0.49% over tt, ss and ff with wire_scale 1 and 2 (tuning bench, band 0 of every coarse step), monotonic everywhere. Its steps are centred on 0.37% in the geometric sense, so no single scale brings both ends inside 0.3 to 0.4%. A fine step made to follow the line's own response to current, or a line less limited by its switches at ss, would be needed.

The tuning bench now takes each code's operating point from its own switch nodes at reltol 1e-5 (doc/failures/line_tuning_run_time.md). In the `.ci/run` of f3768ad the step from code 0, whose operating point came first in each run and from gmin stepping, read 0.016 to 0.027 points high on every coarse step at ff, so fine_step_max_pct at ff is 0.487% (0.5135% before), and at tt and ss 0.4094 and 0.3776% as before. fine_step_min_pct reads 0.3299, 0.292 and 0.3038% at tt, ss and ff (`signoff sim tuning` of 9cdedf8). Both rows remain unmet.
