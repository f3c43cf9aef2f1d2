# Test limits of tests/test_datasheet.py: two corners, and a row of each kind the datasheet shows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "gain"
figure = "gain.ai"
min = 92
max = 108
unit = "A/A"
about = "output over photodiode current at 1 uA"
samples = 30
statistic = "3sigma"
corners = ["tt", "ss"]

[[spec]]
name = "bandwidth"
figure = "ac.bw_khz"
min = 700
unit = "kHz"
about = "-3 dB bandwidth at 1 uA"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"
about = "THD at 1 uA and 10 kHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "phase margin from 20 nA to 2 uA"
at = { iin = ["20n", "2u"] }

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.3
unit = "dB"
about = "gain of the model against the transistors"

[[spec]]
name = "gain_range"
figure = "transfer.ai"
min = 97
max = 103
unit = "A/A"
about = "output over photodiode current from 20 nA to 2 uA"
corners = ["tt"]
stretch = true

[[spec]]
name = "area_drccm"
figure = "drccm.area_um2"
unit = "um2"
about = "drawn area of drccm"
stretch = true
