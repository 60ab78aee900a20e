# ==============================================================================
# wire_config.toml : configuration of the wire-report cases
# ==============================================================================

include = "wire_limits.toml"

[[spec]]
name   = "ramp_tracking"
about  = "Largest swing deviation through a temperature ramp, model"
figure = "blocks.ramp_swing_dev_pct"
max    = 6
unit   = "%"

[[spec]]
name    = "flow_route"
about   = "Violations left by the router"
figure  = "flow.route_violations"
max     = 0
corners = ["tt_0v700_25c"]
