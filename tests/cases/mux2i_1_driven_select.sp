* unripple_mux2i_1: S rising to Y falling with A1 held high by an ideal source, then by unripple_inv_1
* {PDK_ROOT}, {NETLIST} and {DRIVER} are filled in by the test; the slew is 0.0531329 ns and the load 0.0058598 pF
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}
.include {DRIVER}
xdut a0 a1 s vgnd vnb vpb vpwr y unripple_mux2i_1
xdrv a1in vgnd vnb vpb vpwr a1drv unripple_inv_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
va0 a0 0 0
va1in a1in 0 0
va1 a1i 0 1.8
* the switches pick the ideal source or the inverter's output
r1 a1i a1 0.001
r2 a1drv a1 1e12
vs s 0 pwl(0 0 1n 0 1.0885548n 1.8 6n 1.8 6.0885548n 0)
cy y 0 5.8598f
.control
set num_threads=1
tran 0.2p 11n
meas tran fall trig v(s) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise trig v(s) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "IDEAL $&fall $&rise"
alter r1 = 1e12
alter r2 = 0.001
tran 0.2p 11n
meas tran fall trig v(s) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise trig v(s) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "DRIVEN $&fall $&rise"
quit
.endc
.end
