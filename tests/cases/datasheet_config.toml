# ==============================================================================
# datasheet_config.toml : configuration of the datasheet-table cases
# ==============================================================================

include = "wire_limits.toml"

[[spec]]
name   = "ramp_tracking"
about  = "Largest swing deviation through a temperature ramp, model"
figure = "blocks.ramp_swing_dev_pct"
max    = 6
unit   = "%"

[[spec]]
name    = "model_agreement"
about   = "Difference of the model's long-channel eye height from the transistors'"
figure  = "lane.model_eye_error_pct"
max     = 20
unit    = "%"
corners = ["ss_0v665_100c"]

[[spec]]
name    = "energy_stretch"
about   = "Energy of the transistor data path"
figure  = "lane.energy_pj_per_bit"
max     = 1.3
unit    = "pJ/bit"
stretch = true
corners = ["tt_0v700_25c"]

[[spec]]
name    = "logic_cases"
about   = "Cases run by the logic bench"
figure  = "logic.cases"
min     = 9
corners = ["tt_0v700_25c"]

[[spec]]
name    = "flow_route"
about   = "Violations left by the router"
figure  = "flow.route_violations"
max     = 0
corners = ["tt_0v700_25c"]
