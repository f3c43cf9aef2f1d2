# Test configuration of tests/test_datasheet.py: the pair at zero bias, npdbias on its schematic
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[library]
cells = ["drccm", "npdbias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "drccm"
layout = "build/layout/drccm.gds"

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

[[spec]]
name = "gain_zb_p"
figure = "transfer_zb_p.ai_p"
min = 97
max = 103
unit = "A/A"
about = "photodiode-referred gain of the second channel from power-up"

[[spec]]
name = "common_mode_zb_low_spread"
figure = "common_mode_zb.iout_na"
unit = "nA"
about = "joined current at 20 nA on both photodiodes, mean +-3 sigma of 30 mismatch samples"
samples = 30
statistic = "3sigma"
stretch = true
