# Synthetic configuration for the datasheet table tests: corners and locked rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "conv_gain"
about = "Conversion gain"
figure = "rx.conv_gain_db"
min = 15
unit = "dB"

[[spec]]
name = "iq_phase"
about = "I/Q phase error"
figure = "rx.iq_phase_err_deg"
max = 3
unit = "deg"

[[spec]]
name = "s11"
about = "Input reflection"
figure = "s11.s11_db"
max = -8
unit = "dB"
at = {lbond = [0.5e-9, 2.5e-9]}

[[spec]]
name = "power"
about = "Power at typical"
figure = "rx.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "the specification states power at typical"

[[spec]]
name = "mc_lock"
about = "Lock time under mismatch"
figure = "startup.lock_ns"
max = 200
unit = "ns"
corners = ["ss_cold"]
samples = 3

[[spec]]
name = "model_gain"
about = "Model against transistors"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[spec]]
name = "p1db"
about = "Input 1 dB compression point"
figure = "p1db.ip1db_dbm"
min = -30
unit = "dBm"
corners = ["tt"]
stretch = true
