# corners of a specification without the typical corner
kind = "cells"
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
