# Made-up limits for the datasheet tests: two corners and one row of each kind
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {corner_id = 0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
params = {corner_id = 1}

[[spec]]
name = "duty_div4"
figure = "chirp4.duty_worst_pct"
min = 35
max = 65
unit = "%"

[[spec]]
name = "chirp_div4_mismatch"
figure = "chirp4.errors"
max = 0
unit = "pulses"
samples = 3

[[spec]]
name = "power"
figure = "power.p_mw"
max = 0.7
unit = "mW"
corners = ["tt"]

[[spec]]
name = "lock_time"
figure = "lock.t_lock_ns"
max = 20
unit = "ns"

[[spec]]
name = "model_agreement"
figure = "model.edge_error_mhz"
max = 50
unit = "MHz"
corners = ["tt"]

[[spec]]
name = "jitter"
figure = "jitter.jitter_ps"
max = 1.0
unit = "ps rms"
stretch = true

[[spec]]
name = "wide_lock_div4"
figure = "edges4.wide_margin_mhz"
min = 0
unit = "MHz"
stretch = true
