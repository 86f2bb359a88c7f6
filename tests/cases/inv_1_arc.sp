* unripple_inv_1, A rising to Y falling, one grid point at tt
* {PDK_ROOT} and {NETLIST} are filled in by the test; the slew is 0.1224740 ns (20 to 80%) and the load 0.0254232 pF
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}

xdut a vgnd vnb vpb vpwr y unripple_inv_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
* a straight ramp from 0 to 1.8 V whose 20 to 80% time is the grid's slew
va a 0 pwl(0 0 1n 0 1.20412333n 1.8 10n 1.8)
cy y 0 25.4232f

.tran 0.2p 6n
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.control
set num_threads=1
run
print fall_delay fall_slew
quit
.endc
.end
