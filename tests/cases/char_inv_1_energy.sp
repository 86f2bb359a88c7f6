* unripple_inv_1: energy of each edge of A to Y at the reference point, tt, each supply apart
* {PDK_ROOT} and {NETLIST} are filled in by the test; the slew is 0.0531329 ns and the load 0.00952062 pF
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}

xdut a vgnd vnb vpb vpwr y unripple_inv_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
va a 0 0
cy y 0 9.52062f
.option reltol=1e-5 chgtol=1e-18

.control
set num_threads=1
* leakage of the two end states, from VPWR and VPB
op
let leak_low = -(i(vpwr) + i(vpb)) * 1.8
alter va dc = 1.8
op
let leak_high = -(i(vpwr) + i(vpb)) * 1.8
* A rises at 1 ns (Y falls) and falls at 6 ns (Y rises), each a straight ramp of 0.0885548 ns
alter @va[pwl] = [ 0 0 1n 0 1.0885548n 1.8 6n 1.8 6.0885548n 0 ]
tran 0.2p 11n 0 0.2p
meas tran qp_fall integ i(vpwr) from=1n to=6n
meas tran qb_fall integ i(vpb) from=1n to=6n
meas tran qp_rise integ i(vpwr) from=6n to=11n
meas tran qb_rise integ i(vpb) from=6n to=11n
* the supplies charge the load only while Y rises
let supply_fall = -(qp_fall + qb_fall) * 1.8 - op2.leak_high * 5n
let supply_rise = -(qp_rise + qb_rise) * 1.8 - op1.leak_low * 5n - 9.52062f * 1.8 * 1.8
echo "ENERGY $&supply_rise $&supply_fall"
quit
.endc
.end
