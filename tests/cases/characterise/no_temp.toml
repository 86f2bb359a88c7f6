# a sign-off configuration with a corner that has no temperature
include = "tests/cases/characterise/limits_no_temp.toml"

[library]
cells = ["unripple_inv_1"]
layout = "build/gds/{cell}.gds"
