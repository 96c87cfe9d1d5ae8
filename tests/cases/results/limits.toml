[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 1.2
unit = "GHz"
about = "test row"

[[spec]]
name = "static_error_mismatch"
figure = "pump.static_error_ps"
max = 150
samples = 3
unit = "ps"
about = "test row"

[[spec]]
name = "pfd_reset_cold"
figure = "pfd.reset_ps"
min = 150
max = 300
corners = ["slow"]
at = {temp = -40}
unit = "ps"
about = "test row"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
unit = "ps"
about = "test row"

[[spec]]
name = "relock_rate_stretch"
figure = "model.relock_rate_us"
max = 1
stretch = true
unit = "us"
about = "test row"
