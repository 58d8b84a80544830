include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core/lna_core.gds"
parasitics = "c"

[[cell]]
name = "band_switch"
layout = "build/layout/band_switch/band_switch.gds"
parasitics = "c"

[[cell]]
name = "band_driver"

[[cell]]
name = "bias_trim"

[[bench]]
name = "rf"
command = "python3 -m swelna_rf.rfbench"
cell = ["lna_core", "band_switch", "band_driver", "bias_trim"]

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "model"
command = "python3 -m swelna_rf.modelbench"
cell = ["lna_core", "band_switch", "band_driver", "bias_trim"]

[[spec]]
name = "wake"
figure = "bias.wake_iref_ua"
max = 60
unit = "uA"
about = "iref at which the stages wake"

[[spec]]
name = "vce_noref"
figure = "headroom.vce_noref_v"
max = 1.4
unit = "V"
about = "highest collector-emitter voltage with iref absent"
at = { vdd = 2.625, temp = [-40, 85] }

[[spec]]
name = "vce_peak"
figure = "headroom.vce_peak_v"
max = 1.4
unit = "V"
about = "highest collector-emitter voltage at any time, both power-up orders"
at = { vdd = 2.625, temp = [-40, 85] }

[[spec]]
name = "ripple_low"
figure = "rf.ripple_low_db"
max = 1
unit = "dB"
about = "gain ripple from 119 to 121 GHz, low band, after trim"
stretch = true

[[spec]]
name = "ripple_high"
figure = "rf.ripple_high_db"
max = 1
unit = "dB"
about = "gain ripple from 139 to 141 GHz, high band, after trim"
stretch = true
