# Test configuration of tests/test_datasheet.py: the second channel, one drawn cell, one schematic
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[library]
cells = ["drccm", "pdrccm"]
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
name = "gain_p"
figure = "gain_p.ai_p"
min = 92
max = 108
unit = "A/A"
about = "outn over Ipdp at 1 uA"

[[spec]]
name = "regulation_p"
figure = "gain_p.vyp_err_mv"
min = -10
max = 10
unit = "mV"
about = "V(yp) - V(inp) at 1 uA"

[[spec]]
name = "stage2_sigma_p"
figure = "nmirror_ratio.ratio"
max = 0.012
about = "sigma over mean of the nmirror ratio"
corners = ["ss"]
