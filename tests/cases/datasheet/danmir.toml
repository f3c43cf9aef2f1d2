# Test configuration of tests/test_datasheet.py: two drawn cells, two schematics, one own row
include = "tests/cases/datasheet/danmir.limits.toml"

[library]
cells = ["drccm", "pmirror", "ibias", "bias"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "drccm"
layout = "build/layout/drccm.gds"

[[cell]]
name = "pmirror"
layout = "build/layout/pmirror.gds"

[[spec]]
name = "regulation"
figure = "gain.vy_err_mv"
min = -10
max = 10
unit = "mV"
about = "V(y) - V(in) at 1 uA"
