kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 120
unit = "mV"
about = "eye height at the slicer input"

[[spec]]
name = "timing_margin"
figure = "model.timing_margin_ui"
min = 0.25
unit = "UI"
about = "timing margin at an estimated 1e-15 rate (model)"

[[spec]]
name = "dither"
figure = "model.dither_ratio"
max = 0.70
unit = "ratio"
about = "locked dither ratio (model)"
stretch = true

[[spec]]
name = "energy"
figure = "lane.energy_pj_bit"
max = 0.8
unit = "pJ/bit"
about = "energy at typical"
corners = ["tt"]
reason = "stated at typical"

[[spec]]
name = "lock_logic"
figure = "logic.lock_cycles"
max = 2000
unit = "word clocks"
about = "lock of the RTL loop around the model"
corners = ["tt"]
reason = "runs once"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ps"
min = 0
unit = "ps"
about = "worst setup slack at the slow corner"
corners = ["tt"]
reason = "runs once"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
unit = "violations"
about = "detailed-route violations"
corners = ["tt"]
reason = "runs once"
