# Two rows for the datasheet figure table tests
[[spec]]
name = "access"
figure = "access.t_read_us"
max = 5
unit = "us"

[[spec]]
name = "margin"
figure = "read1.margin_mv"
min = 50
unit = "mV"

[[spec]]
name = "leak"
figure = "hold.i_vdda_na"
max = 30
unit = "nA"
