[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "lin"
deck = "benches/lin.spice"

[[bench]]
name = "offset"
deck = "benches/offset.spice"

[[spec]]
name = "lin"
figure = "lin.vlin_mv"
min = 400
unit = "mV"
about = "Linear input range"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 6
unit = "mV"
samples = 3
statistic = "sigma"
about = "Offset sigma"

[[spec]]
name = "hd3_800"
figure = "model.hd3_800_dbc"
max = -40
unit = "dBc"
stretch = true
about = "HD3 at 800 mVpp on the model"
