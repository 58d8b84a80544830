kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "s21_low"
figure = "rf.s21_low_db"
min = 10
unit = "dB"
about = "|S21| at 120 GHz, low band, after trim"

[[spec]]
name = "s21_high"
figure = "rf.s21_high_db"
min = 10
unit = "dB"
about = "|S21| at 140 GHz, high band, after trim"

[[spec]]
name = "nf_low"
figure = "rf.nf_low_db"
max = 10.5
unit = "dB"
about = "noise figure at 120 GHz, low band, from .noise"

[[spec]]
name = "gain_mismatch"
figure = "rf.s21_min_db"
min = 10
unit = "dB"
about = "|S21| after trim, lower of both band centres, under mismatch"
samples = 3

[[spec]]
name = "switch_isolation"
figure = "switch.s21_on_db"
max = -14
unit = "dB"
about = "|S21| at 140 GHz of the conducting switch alone"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 65
unit = "mW"
about = "supply power, worse band state, highest trim code"
corners = ["typ"]

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 0.5
unit = "dB"
about = "model |S21| against the extracted transistors, worse band centre"
corners = ["typ"]

[[spec]]
name = "p1db_low"
figure = "model.p1db_low_dbm"
min = -18
unit = "dBm"
about = "input P1dB at 120 GHz, from the model"
stretch = true

[[spec]]
name = "p1db_high"
figure = "model.p1db_high_dbm"
min = -18
unit = "dBm"
about = "input P1dB at 140 GHz, from the model"
stretch = true
