kind = "models"
kit = "asap7"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 100
unit = "mV"
corners = ["tt"]

[[spec]]
name = "slicer_resolve"
figure = "slicer.resolve_ps"
max = 45
unit = "ps"
corners = ["tt", "ss_hot"]

[[spec]]
name = "return_loss_11db"
figure = "rl.min_db"
min = 11
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
