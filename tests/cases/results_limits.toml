# Specification rows for the results table's tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "a results table test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "wake_up"
figure = "wake.wake_us"
max = 1.5
unit = "us"
about = "Wake-up to 1% of final (transistors)"

[[spec]]
name = "wake_up_stretch"
figure = "wake.wake_us"
max = 0.8
unit = "us"
stretch = true
about = "Wake-up, stretch"

[[spec]]
name = "gain_error"
figure = "trim.gain_error_pct"
max = 0.2
unit = "%"
about = "Ramp gain error (transistors)"

[[spec]]
name = "gain_error_mismatch"
figure = "trim.gain_error_pct"
max = 0.75
unit = "%"
samples = 8
about = "Ramp gain error with mismatch, 8 fixed-seed samples (transistors)"

[[spec]]
name = "inl"
figure = "inl.inl_lsb"
max = 1.5
unit = "LSB"
about = "INL across the span (model)"

[[spec]]
name = "inl_stretch"
figure = "inl.inl_lsb"
max = 0.75
unit = "LSB"
stretch = true
about = "INL across the span, stretch (model)"

[[spec]]
name = "noise"
figure = "noise.noise_mv"
max = 0.35
unit = "mV"
about = "Input-referred noise (an estimate from .noise)"

[[spec]]
name = "standby"
figure = "standby.standby_ua"
max = 2
unit = "uA"
corners = ["tt"]
reason = "a results table test at one corner"
about = "Standby current with power-down asserted (transistors)"

[[spec]]
name = "ramp_stability"
figure = "stability.pm_deg"
min = 60
unit = "deg"
about = "Phase margin of the slope reference loop"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the controller's bench runs in a logic simulator"
about = "Controller bench failures"
