* unripple_dff_1, Q follows D at each rising edge of CLK, schematic at tt with 5 fF on Q
* {PDK_ROOT} and {NETLIST} are filled in as for inv_1_arc.sp; NETLIST is the schematic cells/unripple_dff_1.spice that unripple draw writes
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include {NETLIST}

xdut clk d q vgnd vnb vpb vpwr unripple_dff_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
cq q 0 5f

* CLK rises at 2, 6, 10, 14 and 18 ns with 0.1 ns ramps
vclk clk 0 pulse(0 1.8 2n 0.1n 0.1n 1.9n 4n)
* D loads 1, 0, 0, 1 and 0; it moves while CLK is high (3, 7, 11 and 15 ns) and while CLK is low (8.5 ns)
vd d 0 pwl(0 1.8 3n 1.8 3.1n 0 7n 0 7.1n 1.8 8.5n 1.8 8.6n 0 11n 0 11.1n 1.8 15n 1.8 15.1n 0)

.tran 2p 22n
* Q at the end of each clock period
.meas tran q5 find v(q) at=5n
.meas tran q9 find v(q) at=9n
.meas tran q13 find v(q) at=13n
.meas tran q17 find v(q) at=17n
.meas tran q21 find v(q) at=21n
* CLK to Q at the edges that move Q
.meas tran clk_q_fall trig v(clk) val=0.9 td=5n rise=1 targ v(q) val=0.9 td=5n fall=1
.meas tran clk_q_rise trig v(clk) val=0.9 td=13n rise=1 targ v(q) val=0.9 td=13n rise=1
.meas tran clk_q_fall2 trig v(clk) val=0.9 td=17n rise=1 targ v(q) val=0.9 td=17n fall=1
.control
set num_threads=1
run
print q5 q9 q13 q17 q21 clk_q_fall clk_q_rise clk_q_fall2
quit
.endc
.end
