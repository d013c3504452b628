# Small limits file for the datasheet generator tests

[[corner]]
name   = "tt"
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name   = "ss"
params = {res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}

[[corner]]
name   = "ff"
params = {res_scale = 0.8, cap_scale = 0.8, wire_scale = 1.0}

[[spec]]
name   = "range_high"
figure = "tuning.fout_high_ghz"
min    = 4.8
unit   = "GHz"
about  = "Highest output frequency"

[[spec]]
name   = "false_locks"
figure = "model.false_locks"
max    = 0
unit   = ""
about  = "False locks over the start grid"

[[spec]]
name   = "static_phase"
figure = "loop.static_phase_ps"
max    = 10
unit   = "ps"
about  = "Static phase error"

[[spec]]
name   = "static_phase_wire2"
figure = "loop.static_phase_ps"
max    = 10
unit   = "ps"
at     = {wire_scale = 2}
about  = "Static phase error, wire loads doubled"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 20
unit    = "mW"
corners = ["tt"]
about   = "Supply power in lock"

[[spec]]
name    = "duty_cycle"
figure  = "loop.duty_pct"
min     = 48
max     = 52
unit    = "%"
stretch = true
about   = "Output duty cycle"

[[spec]]
name   = "loss_hold"
figure = "gate.hold_periods"
max    = 16
unit   = "periods"
about  = "Reference loss to output held low"
