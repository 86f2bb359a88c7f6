* unripple_dff_1: CLK to Q at a CLK transition of 0.0531329 ns and a load of 9.00162 fF, tt
* {PDK_ROOT} and {NETLIST} are filled in by the test
* the tt section of the kit's sky130.lib.spice, spelt out, because ngspice takes ten seconds over the .lib
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/tt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 25
.include {NETLIST}

xdut clk d q vgnd vnb vpb vpwr unripple_dff_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
cq q 0 9.00162f

* each edge is a ramp of 0.0885548 ns; CLK loads 0 at 1 ns, 1 at 10 ns and 0 again at 20 ns
vclk clk 0 pwl(0 0 1n 0 1.0885548n 1.8 4n 1.8 4.0885548n 0 10n 0 10.0885548n 1.8 14n 1.8 14.0885548n 0 20n 0 20.0885548n 1.8)
vd d 0 pwl(0 0 6n 0 6.0885548n 1.8 16n 1.8 16.0885548n 0)
.option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

.control
tran 1p 26n 0 20p
meas tran rise_delay trig v(clk) val=0.9 rise=1 td=9n targ v(q) val=0.9 rise=1 td=9n
meas tran rise_slew trig v(q) val=0.36 rise=1 td=9n targ v(q) val=1.44 rise=1 td=9n
meas tran fall_delay trig v(clk) val=0.9 rise=1 td=19n targ v(q) val=0.9 fall=1 td=19n
meas tran fall_slew trig v(q) val=1.44 fall=1 td=19n targ v(q) val=0.36 fall=1 td=19n
echo "HAND $&rise_delay $&rise_slew $&fall_delay $&fall_slew"
quit
.endc
.end
