# Sign-off configuration of the figures report's tests: two trim samples at tt and one at ss_hot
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
