include = "signoff/lane.limits.toml"

[[bench]]
name = "lane"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "RTL"

[[bench]]
name = "flow"
command = "true"
no_corners = "one flow"

[[spec]]
name = "sample_offset"
figure = "lane.sample_offset_ui"
min = -0.094
max = 0.094
unit = "UI"
about = "sampling instant against the eye centre | worse slicer"
