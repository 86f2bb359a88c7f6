* unripple_inv_1 driven through the kit's inv_2, at the reference point at tt
* {PDK_ROOT}, {NETLIST} and {DRIVER} are filled in by the test; the driver's input ramp is 0.0531329 ns (20 to 80%) and
* the load 0.00952062 pF
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}
.include {DRIVER}

xdrv in 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_2
xdut a 0 0 vpwr vpwr y unripple_inv_1
vpwr vpwr 0 1.8
* the driver's input falls at 1 ns and rises at 5 ns, each a straight ramp of 0.0885548 ns from rail to rail
vin in 0 pwl(0 1.8 1n 1.8 1.0885548n 0 5n 0 5.0885548n 1.8)
cy y 0 9.52062f

.tran 0.1p 9n
.meas tran fall_delay trig v(in) val=0.9 fall=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.control
set num_threads=1
run
print fall_delay rise_delay
quit
.endc
.end
