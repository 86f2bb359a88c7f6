# a sign-off configuration with a corner that has no supply voltage
include = "tests/cases/characterise/limits_no_vdd.toml"

[library]
cells = ["unripple_inv_1"]
layout = "build/gds/{cell}.gds"
