* unripple_addonel_1 and unripple_addoneh_1: A (with AN against it) to Y, with CI held by an ideal
* source, then by unripple_inv_1 as the previous slice's output inverter holds it in the block.
* {PDK_ROOT}, {ADDONEL}, {ADDONEH} and {DRIVER} are filled in by the test; the slew is 0.0531329 ns and
* the load 0.0088993 pF (addonel) or 0.0092028 pF (addoneh), the reference point of each cell's tt tables.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {ADDONEL}
.include {ADDONEH}
.include {DRIVER}
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.0885548n 1.8 6n 1.8 6.0885548n 0)
van an 0 pwl(0 1.8 1n 1.8 1.0885548n 0 6n 0 6.0885548n 1.8)
* addonel passes CI high onto X while A is high
xl a an cil vgnd vnb vpb vpwr yl unripple_addonel_1
xdl inl vgnd vnb vpb vpwr cldrv unripple_inv_1
vinl inl 0 0
vcil cili 0 1.8
rl1 cili cil 0.001
rl2 cldrv cil 1e12
cyl yl 0 8.8993f
* addoneh passes CI low onto X while A is high
xh a an cih vgnd vnb vpb vpwr yh unripple_addoneh_1
xdh inh vgnd vnb vpb vpwr chdrv unripple_inv_1
vinh inh 0 1.8
vcih cihi 0 0
rh1 cihi cih 0.001
rh2 chdrv cih 1e12
cyh yh 0 9.2028f
.control
set num_threads=1
tran 0.2p 11n
meas tran lfall trig v(a) val=0.9 rise=1 targ v(yl) val=0.9 fall=1
meas tran lrise trig v(a) val=0.9 fall=1 targ v(yl) val=0.9 rise=1
meas tran hrise trig v(a) val=0.9 rise=1 targ v(yh) val=0.9 rise=1
meas tran hfall trig v(a) val=0.9 fall=1 targ v(yh) val=0.9 fall=1
echo "IDEAL $&lfall $&lrise $&hrise $&hfall"
alter rl1 = 1e12
alter rl2 = 0.001
alter rh1 = 1e12
alter rh2 = 0.001
tran 0.2p 11n
meas tran lfall trig v(a) val=0.9 rise=1 targ v(yl) val=0.9 fall=1
meas tran lrise trig v(a) val=0.9 fall=1 targ v(yl) val=0.9 rise=1
meas tran hrise trig v(a) val=0.9 rise=1 targ v(yh) val=0.9 rise=1
meas tran hfall trig v(a) val=0.9 fall=1 targ v(yh) val=0.9 fall=1
echo "DRIVEN $&lfall $&lrise $&hrise $&hfall"
quit
.endc
.end
