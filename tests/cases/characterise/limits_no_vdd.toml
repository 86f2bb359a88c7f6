# corners of a specification where ss has no vdd
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
temp = 100
