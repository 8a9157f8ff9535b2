# Rows for the results table's unit tests.
[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "Bit errors"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 12
unit = "mV"
samples = 3
about = "Residual offset, every sample"

[[spec]]
name = "range"
figure = "deskew.range_ps"
min = 500
unit = "ps"
samples = 3
about = "Deskew range, every sample"

[[spec]]
name = "use"
figure = "trim.use_pct"
min = -80
max = 80
unit = "%"
about = "Trim range use, mean +-3 sigma"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one corner"
about = "Setup slack"

[[spec]]
name = "speed"
figure = "model.training_us"
max = 20
unit = "us"
stretch = true
about = "Training time"

[[spec]]
name = "reach"
figure = "model.reach_mm"
min = 25
unit = "mm"
stretch = true
about = "Channel reach"
