# Test configuration of tests/test_datasheet.py: the zero-bias connection, pdbias on its schematic
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test case"

[library]
cells = ["drccm", "pdbias"]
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
name = "gain_zb"
figure = "transfer_zb.ai"
min = 97
max = 103
unit = "A/A"
about = "photodiode-referred gain from power-up"

[[spec]]
name = "offset_zb"
figure = "gain_zb.offset_mv"
min = -10
max = 10
unit = "mV"
about = "V(pdb) - V(in)"
