# a sign-off configuration with a corner that has no process
include = "tests/cases/characterise/limits_no_process.toml"

[library]
cells = ["unripple_inv_1"]
layout = "build/gds/{cell}.gds"
