# limits of the results table's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "gain_typ"
figure = "bench.gain_typ"
min = 37
max = 43
unit = "V/V"
corners = ["tt"]

[[spec]]
name = "gain"
figure = "bench.gain"
min = 34
max = 46
unit = "V/V"

[[spec]]
name = "demod_antiphase_typ"
figure = "bench.demod_antiphase_typ"
min = -43
max = -37
unit = "V/V"
corners = ["tt"]

[[spec]]
name = "demod_antiphase"
figure = "bench.demod_antiphase"
min = -46
max = -34
unit = "V/V"

[[spec]]
name = "bw_low"
figure = "bench.bw_low"
min = 25
max = 60
unit = "Hz"

[[spec]]
name = "bw_high"
figure = "bench.bw_high"
min = 500
max = 1100
unit = "Hz"

[[spec]]
name = "bw_ratio"
figure = "bench.bw_ratio"
min = 15
max = 24

[[spec]]
name = "bw_ratio_mismatch"
figure = "bench.bw_ratio_mismatch"
min = 15
max = 24
samples = 3

[[spec]]
name = "range_gain_match"
figure = "bench.range_gain_match"
min = 0.98
max = 1.02

[[spec]]
name = "noise"
figure = "bench.noise"
max = 5
unit = "uV rms"

[[spec]]
name = "noise_stretch"
figure = "bench.noise_stretch"
max = 2.5
unit = "uV rms"
stretch = true

[[spec]]
name = "offset"
figure = "bench.offset"
min = -1
max = 1
unit = "mV"
corners = ["tt"]
samples = 3
statistic = "3sigma"
at = {temp = [27, 70]}

[[spec]]
name = "supply_current"
figure = "bench.supply_current"
max = 12
unit = "uA"
corners = ["tt"]

[[spec]]
name = "supply_current_stretch"
figure = "bench.supply_current_stretch"
max = 6
unit = "uA"
corners = ["tt"]
stretch = true

[[spec]]
name = "preamp_settling"
figure = "bench.preamp_settling"
max = 5
unit = "%"

[[spec]]
name = "preamp_phase_margin"
figure = "bench.preamp_phase_margin"
min = 60
unit = "deg"

[[spec]]
name = "filter_phase_margin"
figure = "bench.filter_phase_margin"
min = 60
unit = "deg"

[[spec]]
name = "buffer_phase_margin"
figure = "bench.buffer_phase_margin"
min = 60
unit = "deg"

[[spec]]
name = "wake_gain"
figure = "bench.wake_gain"
min = 34
max = 46
unit = "V/V"

[[spec]]
name = "model_gain"
figure = "bench.model_gain"
min = -5
max = 5
unit = "%"
