* unripple_mux2i_1: data arcs at one grid point and the data pin's charge at each select level, tt
* {PDK_ROOT} and {NETLIST} are filled in by the test
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}

xdut a0 a1 s vgnd vnb vpb vpwr y unripple_mux2i_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
va0 a0 0 0
va1 a1 0 0
vs s 0 0
cy y 0 1f

.control
set num_threads=1
* A0 to Y with S low, and A1 to Y with S high, each with the other data pin at both levels;
* the ramp's 20 to 80% time is 0.1224740 ns and the load 0.0133103 pF
alter cy = 13.3103f
foreach other 0 1.8
  alter vs dc = 0
  alter va1 dc = $other
  alter @va0[pwl] = [ 0 0 1n 0 1.20412333n 1.8 8n 1.8 8.20412333n 0 ]
  tran 0.5p 15n
  meas tran a0_fall trig v(a0) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  meas tran a0_rise trig v(a0) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  echo "ARC A0 $other $&a0_fall $&a0_rise"
  destroy all
  alter @va0[pwl] = [ 0 0 1 0 ]
  alter vs dc = 1.8
  alter va0 dc = $other
  alter @va1[pwl] = [ 0 0 1n 0 1.20412333n 1.8 8n 1.8 8.20412333n 0 ]
  tran 0.5p 15n
  meas tran a1_fall trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  meas tran a1_rise trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  echo "ARC A1 $other $&a1_fall $&a1_rise"
  destroy all
  alter @va1[pwl] = [ 0 0 1 0 ]
end

* charge that A0's source delivers over its rising edge at the reference point (0.0531329 ns, 0.0058598 pF)
alter cy = 5.8598f
alter va1 dc = 0
foreach select 0 1.8
  alter vs dc = $select
  alter @va0[pwl] = [ 0 0 1n 0 1.08855483n 1.8 8n 1.8 ]
  tran 0.5p 8n
  meas tran q integ i(va0) from=1n to=8n
  echo "CHARGE $select $&q"
  destroy all
end
quit
.endc
.end
