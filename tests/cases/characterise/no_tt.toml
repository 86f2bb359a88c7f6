# a sign-off configuration whose specification has no tt corner
include = "tests/cases/characterise/limits_no_tt.toml"

[library]
cells = ["unripple_inv_1"]
layout = "build/gds/{cell}.gds"
