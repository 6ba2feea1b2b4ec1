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

[[bench]]
name = "loopstab"
deck = "benches/loopstab.spice"
post = "python3 benches/loopstab.py"

[[bench]]
name = "rangestep"
deck = "benches/rangestep.spice"
post = "python3 benches/rangestep.py"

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
name = "lin_range"
figure = "lin.vlin_mv"
min = 400
unit = "mV"
at = {range = 1}
about = "Linear input range at RANGE high"

[[spec]]
name = "offset_range"
figure = "offset.vos_mv"
max = 6
unit = "mV"
samples = 3
statistic = "sigma"
at = {range = 1}
about = "Offset sigma at RANGE high"

[[spec]]
name = "loop_fc"
figure = "loopstab.fc0_khz"
min = 20
max = 80
unit = "kHz"
about = "Loop corner at balance"

[[spec]]
name = "loop_fc_range"
figure = "loopstab.fc0_khz"
min = 20
max = 80
unit = "kHz"
at = {range = 1, rt = "10k"}
about = "Loop corner at balance, at RANGE high with a 10 kOhm TIA"

[[spec]]
name = "range_step"
figure = "rangestep.range_step_mv"
max = 10
unit = "mV"
about = "Largest move of the TIA output when RANGE is toggled"

[[spec]]
name = "hd3_800"
figure = "model.hd3_800_dbc"
max = -40
unit = "dBc"
stretch = true
about = "HD3 at 800 mVpp on the model"
