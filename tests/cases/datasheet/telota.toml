[[corner]]
name = "tt"
vdd = 1.2
temp = 27
params = { vcm = 0.45, iref = 100e-9 }

[[corner]]
name = "ss"
vdd = 1.08
temp = 0
params = { vcm = 0.45, iref = 100e-9 }

[[spec]]
name = "gain"
about = "Open-loop gain"
figure = "olgain.adm_db"
min = 62
unit = "dB"

[[spec]]
name = "noise"
about = "Noise at 10 kHz"
figure = "noise.vn_10k_nv"
max = 100
unit = "nV/rtHz"

[[spec]]
name = "function"
about = "Closed-loop gain at 1 kHz"
figure = "thd.gain_db"
min = 19.5
max = 20.5
unit = "dB"

[[spec]]
name = "model_bw"
about = "Model bandwidth error"
figure = "model.bw_err_pct"
max = 10
unit = "%"

[[spec]]
name = "offset"
about = "Offset, worst of 3 samples"
figure = "mismatch.vos_mv"
max = 10
unit = "mV"
stretch = true
samples = 3

[[cell]]
name = "telota_core"
layout = "build/gds/telota_core.gds"
parasitics = "c"
