* unripple_fa_1: A rising to S rising with B and CI low, with a light and a heavy load on SN, tt
* {PDK_ROOT} and {NETLIST} are filled in by the test; the slew is 0.0531329 ns and S carries 0.0088477 pF
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}

xdut a b ci co s sn vgnd vnb vpb vpwr unripple_fa_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.0885548n 1.8)
vb b 0 0
vci ci 0 0
cs s 0 8.8477f
cco co 0 1f
csn sn 0 0.5f

.control
set num_threads=1
foreach load 0.5f 20f
  alter csn = $load
  tran 0.2p 4n
  meas tran delay trig v(a) val=0.9 rise=1 targ v(s) val=0.9 rise=1
  echo "SUM $load $&delay"
  destroy all
end
quit
.endc
.end
