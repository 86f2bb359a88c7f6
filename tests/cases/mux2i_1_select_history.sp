* unripple_mux2i_1: the select arcs after three histories, at the reference point of the tt tables
* (slew 0.0531329 ns, load 0.0058598 pF). q: 4 ns after the opposite select edge, as the characteriser
* runs it; op: the first edge after the operating point; t: 3 ns after the deselected data pin pulsed to
* its other value for 1 ns. {PDK_ROOT} and {NETLIST} are filled in by the test.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
xm01rq a0_01rq a1_01rq s_01rq vgnd vnb vpb vpwr y_01rq unripple_mux2i_1
va0_01rq a0_01rq 0 pwl(0n 0)
va1_01rq a1_01rq 0 pwl(0n 1.8)
vs_01rq s_01rq 0 pwl(0n 1.8 1n 1.8 1.08855n 0 5n 0 5.08855n 1.8)
cy_01rq y_01rq 0 5.8598f
xm01rop a0_01rop a1_01rop s_01rop vgnd vnb vpb vpwr y_01rop unripple_mux2i_1
va0_01rop a0_01rop 0 pwl(0n 0)
va1_01rop a1_01rop 0 pwl(0n 1.8)
vs_01rop s_01rop 0 pwl(0n 0 5n 0 5.08855n 1.8)
cy_01rop y_01rop 0 5.8598f
xm01rt a0_01rt a1_01rt s_01rt vgnd vnb vpb vpwr y_01rt unripple_mux2i_1
va0_01rt a0_01rt 0 pwl(0n 0)
va1_01rt a1_01rt 0 pwl(0n 1.8 1n 1.8 1.08855n 0 2n 0 2.08855n 1.8)
vs_01rt s_01rt 0 pwl(0n 0 5n 0 5.08855n 1.8)
cy_01rt y_01rt 0 5.8598f
xm01fq a0_01fq a1_01fq s_01fq vgnd vnb vpb vpwr y_01fq unripple_mux2i_1
va0_01fq a0_01fq 0 pwl(0n 0)
va1_01fq a1_01fq 0 pwl(0n 1.8)
vs_01fq s_01fq 0 pwl(0n 0 1n 0 1.08855n 1.8 5n 1.8 5.08855n 0)
cy_01fq y_01fq 0 5.8598f
xm01fop a0_01fop a1_01fop s_01fop vgnd vnb vpb vpwr y_01fop unripple_mux2i_1
va0_01fop a0_01fop 0 pwl(0n 0)
va1_01fop a1_01fop 0 pwl(0n 1.8)
vs_01fop s_01fop 0 pwl(0n 1.8 5n 1.8 5.08855n 0)
cy_01fop y_01fop 0 5.8598f
xm01ft a0_01ft a1_01ft s_01ft vgnd vnb vpb vpwr y_01ft unripple_mux2i_1
va0_01ft a0_01ft 0 pwl(0n 0 1n 0 1.08855n 1.8 2n 1.8 2.08855n 0)
va1_01ft a1_01ft 0 pwl(0n 1.8)
vs_01ft s_01ft 0 pwl(0n 1.8 5n 1.8 5.08855n 0)
cy_01ft y_01ft 0 5.8598f
xm10rq a0_10rq a1_10rq s_10rq vgnd vnb vpb vpwr y_10rq unripple_mux2i_1
va0_10rq a0_10rq 0 pwl(0n 1.8)
va1_10rq a1_10rq 0 pwl(0n 0)
vs_10rq s_10rq 0 pwl(0n 1.8 1n 1.8 1.08855n 0 5n 0 5.08855n 1.8)
cy_10rq y_10rq 0 5.8598f
xm10rop a0_10rop a1_10rop s_10rop vgnd vnb vpb vpwr y_10rop unripple_mux2i_1
va0_10rop a0_10rop 0 pwl(0n 1.8)
va1_10rop a1_10rop 0 pwl(0n 0)
vs_10rop s_10rop 0 pwl(0n 0 5n 0 5.08855n 1.8)
cy_10rop y_10rop 0 5.8598f
xm10rt a0_10rt a1_10rt s_10rt vgnd vnb vpb vpwr y_10rt unripple_mux2i_1
va0_10rt a0_10rt 0 pwl(0n 1.8)
va1_10rt a1_10rt 0 pwl(0n 0 1n 0 1.08855n 1.8 2n 1.8 2.08855n 0)
vs_10rt s_10rt 0 pwl(0n 0 5n 0 5.08855n 1.8)
cy_10rt y_10rt 0 5.8598f
xm10fq a0_10fq a1_10fq s_10fq vgnd vnb vpb vpwr y_10fq unripple_mux2i_1
va0_10fq a0_10fq 0 pwl(0n 1.8)
va1_10fq a1_10fq 0 pwl(0n 0)
vs_10fq s_10fq 0 pwl(0n 0 1n 0 1.08855n 1.8 5n 1.8 5.08855n 0)
cy_10fq y_10fq 0 5.8598f
xm10fop a0_10fop a1_10fop s_10fop vgnd vnb vpb vpwr y_10fop unripple_mux2i_1
va0_10fop a0_10fop 0 pwl(0n 1.8)
va1_10fop a1_10fop 0 pwl(0n 0)
vs_10fop s_10fop 0 pwl(0n 1.8 5n 1.8 5.08855n 0)
cy_10fop y_10fop 0 5.8598f
xm10ft a0_10ft a1_10ft s_10ft vgnd vnb vpb vpwr y_10ft unripple_mux2i_1
va0_10ft a0_10ft 0 pwl(0n 1.8 1n 1.8 1.08855n 0 2n 0 2.08855n 1.8)
va1_10ft a1_10ft 0 pwl(0n 0)
vs_10ft s_10ft 0 pwl(0n 1.8 5n 1.8 5.08855n 0)
cy_10ft y_10ft 0 5.8598f
.option noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
tran 1p 8n 0 2p
meas tran d01rq trig v(s_01rq) val=0.9 rise=1 td=4.5n targ v(y_01rq) val=0.9 fall=1 td=4.5n
echo "ARC A0=0 A1=1 S rise Y fall q $&d01rq"
meas tran d01rop trig v(s_01rop) val=0.9 rise=1 td=4.5n targ v(y_01rop) val=0.9 fall=1 td=4.5n
echo "ARC A0=0 A1=1 S rise Y fall op $&d01rop"
meas tran d01rt trig v(s_01rt) val=0.9 rise=1 td=4.5n targ v(y_01rt) val=0.9 fall=1 td=4.5n
echo "ARC A0=0 A1=1 S rise Y fall t $&d01rt"
meas tran d01fq trig v(s_01fq) val=0.9 fall=1 td=4.5n targ v(y_01fq) val=0.9 rise=1 td=4.5n
echo "ARC A0=0 A1=1 S fall Y rise q $&d01fq"
meas tran d01fop trig v(s_01fop) val=0.9 fall=1 td=4.5n targ v(y_01fop) val=0.9 rise=1 td=4.5n
echo "ARC A0=0 A1=1 S fall Y rise op $&d01fop"
meas tran d01ft trig v(s_01ft) val=0.9 fall=1 td=4.5n targ v(y_01ft) val=0.9 rise=1 td=4.5n
echo "ARC A0=0 A1=1 S fall Y rise t $&d01ft"
meas tran d10rq trig v(s_10rq) val=0.9 rise=1 td=4.5n targ v(y_10rq) val=0.9 rise=1 td=4.5n
echo "ARC A0=1 A1=0 S rise Y rise q $&d10rq"
meas tran d10rop trig v(s_10rop) val=0.9 rise=1 td=4.5n targ v(y_10rop) val=0.9 rise=1 td=4.5n
echo "ARC A0=1 A1=0 S rise Y rise op $&d10rop"
meas tran d10rt trig v(s_10rt) val=0.9 rise=1 td=4.5n targ v(y_10rt) val=0.9 rise=1 td=4.5n
echo "ARC A0=1 A1=0 S rise Y rise t $&d10rt"
meas tran d10fq trig v(s_10fq) val=0.9 fall=1 td=4.5n targ v(y_10fq) val=0.9 fall=1 td=4.5n
echo "ARC A0=1 A1=0 S fall Y fall q $&d10fq"
meas tran d10fop trig v(s_10fop) val=0.9 fall=1 td=4.5n targ v(y_10fop) val=0.9 fall=1 td=4.5n
echo "ARC A0=1 A1=0 S fall Y fall op $&d10fop"
meas tran d10ft trig v(s_10ft) val=0.9 fall=1 td=4.5n targ v(y_10ft) val=0.9 fall=1 td=4.5n
echo "ARC A0=1 A1=0 S fall Y fall t $&d10ft"
quit
.endc
.end
