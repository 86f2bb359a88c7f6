* two bins at L = 0.15 um, the narrower first, and a narrower one at L = 0.50 um
.subckt sky130_fd_pr__nfet_01v8 d g s b
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 4.2e-07
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 5.5e-07
.model sky130_fd_pr__nfet_01v8__model.2 nmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 3.0e-07 wmax = 4.2e-07
.ends
