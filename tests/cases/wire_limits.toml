# ==============================================================================
# wire_limits.toml : corners and locked rows of the wire-report cases
# ==============================================================================

[[corner]]
name   = "tt_0v700_25c"
params = { wire = 1.0 }

[[corner]]
name   = "ss_0v665_100c"
params = { wire = 1.0 }

[[spec]]
name    = "long_eye"
about   = "Long channel, far-end eye height, transistors"
figure  = "lane.eye_mv_long"
min     = 40
unit    = "mV"
corners = ["ss_0v665_100c"]

[[spec]]
name   = "rout"
about  = "Output resistance after calibration, transistors"
figure = "blocks.rout_ohm"
min    = 46
max    = 54
unit   = "ohm"
at     = { temp = [0, 100] }

[[spec]]
name    = "energy"
about   = "Energy of the transistor data path"
figure  = "lane.energy_pj_per_bit"
max     = 2.0
unit    = "pJ/bit"
corners = ["tt_0v700_25c"]
