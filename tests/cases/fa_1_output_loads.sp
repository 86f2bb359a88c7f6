* unripple_fa_1: A rising with B low and CI high, so CO and SN rise and S falls, tt
* {PDK_ROOT} and {NETLIST} are filled in by the test. Each output in turn carries the grid's least
* (0.5 fF) and largest (156.565 fF) load while the other two carry 8.8477 fF, and the delays of the
* other two are printed: the characteriser measures every output of a transient at one load, which
* holds only while no output's delay depends on another output's load.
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
vci ci 0 1.8
cco co 0 8.8477f
cs s 0 8.8477f
csn sn 0 8.8477f

.control
set num_threads=1
foreach load 0.5f 156.565f
  alter cco = $load
  tran 1p 8n 0 10p
  meas tran s trig v(a) val=0.9 rise=1 targ v(s) val=0.9 fall=1
  meas tran sn trig v(a) val=0.9 rise=1 targ v(sn) val=0.9 rise=1
  echo "LOAD co $load s $&s sn $&sn"
  destroy all
end
alter cco = 8.8477f
foreach load 0.5f 156.565f
  alter cs = $load
  tran 1p 8n 0 10p
  meas tran co trig v(a) val=0.9 rise=1 targ v(co) val=0.9 rise=1
  meas tran sn trig v(a) val=0.9 rise=1 targ v(sn) val=0.9 rise=1
  echo "LOAD s $load co $&co sn $&sn"
  destroy all
end
alter cs = 8.8477f
foreach load 0.5f 156.565f
  alter csn = $load
  tran 1p 8n 0 10p
  meas tran co trig v(a) val=0.9 rise=1 targ v(co) val=0.9 rise=1
  meas tran s trig v(a) val=0.9 rise=1 targ v(s) val=0.9 fall=1
  echo "LOAD sn $load co $&co s $&s"
  destroy all
end
quit
.endc
.end
