# Sign-off configuration of the sample readers' tests: rows of three and two samples
[[spec]]
name = "dnl"
figure = "cdac.dnl_pass"
samples = 3
statistic = "mean"
min = 0.9

[[spec]]
name = "residual_offset"
figure = "comparator_trim.residual_lsb"
samples = 2
max = 0.5

[[spec]]
name = "residual_offset_extremes"
figure = "comparator_trim.residual_lsb"
samples = 1
corners = ["ss_hot"]
max = 0.5
