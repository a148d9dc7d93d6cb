kind = "models"
kit = "asap7"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 1.5e-16}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.1, cwire = 1.5e-16}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.9, cwire = 1.5e-16}

# ROWS
[[spec]]
name = "eye_height"
about = "Eye height at the receiver pad, neighbours switching (schematic)"
figure = "eye.height_mv"
min = 60
unit = "mV"
corners = ["ss"]

[[spec]]
name = "xtalk_height_loss"
about = "Eye-height loss, neighbours switching against quiet (schematic)"
figure = "eye.xtalk_loss_mv"
max = 30
unit = "mV"

[[spec]]
name = "eye_width_wire2"
about = "Eye width with every wire load doubled (schematic)"
figure = "eye.width_ui"
min = 0.45
unit = "UI"
corners = ["ss"]
at = {cwire = 3.0e-16}
stretch = true

[[spec]]
name = "slicer_raw_offset"
about = "Slicer offset before trim, worst of the fixed-seed mismatch run (schematic)"
figure = "slicer.raw_offset_mv"
unit = "mV"
stretch = true

[[spec]]
name = "training_time"
about = "Training of 16 lanes, offset and deskew, by the logic on the model"
figure = "model.train_us"
max = 50
unit = "us"

[[spec]]
name = "logic_failures"
about = "Failed checks in the logic's self-checking bench around the model"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
about = "Worst setup slack of the logic after the stock flow, slow and fast corners, 5 % derate"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
