* unripple_dff_1: setup of D falling at CLK and D transitions of 0.5 ns, tt, found by a bisection of its own
* {PDK_ROOT} and {NETLIST} are filled in by the test; each Q carries 9.00162 fF
* the tt section of the kit's sky130.lib.spice, spelt out, because ngspice takes ten seconds over the .lib
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/tt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 25
.include {NETLIST}

* one flip-flop sees D fall long before the edge, the other tau before it
xref clk dref qref vgnd vnb vpb vpwr unripple_dff_1
xtry clk dtry qtry vgnd vnb vpb vpwr unripple_dff_1
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 1.8
vpwr vpwr 0 1.8
cref qref 0 9.00162f
ctry qtry 0 9.00162f

* a 0.5 ns transition is a ramp of 0.8333333 ns; CLK loads D = 1 at 1 ns, and its measured rise crosses 0.9 V at 12 ns
vclk clk 0 pwl(0 0 1n 0 1.8333333n 1.8 5n 1.8 5.8333333n 0 11.5833333n 0 12.4166667n 1.8)
vdref dref 0 pwl(0 1.8 7n 1.8 7.8333333n 0)
vdtry dtry 0 pwl(0 1.8 7n 1.8 7.8333333n 0)
.option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

.control
* tau in ns: the bracket's two ends, then ten halvings
set passing = 1.3333333
set failing = -1.3333333
set round = 0
while $round < 12
  if $round = 0
    set tau = $passing
  else
    if $round = 1
      set tau = $failing
    else
      let middle = ($passing + $failing) / 2
      set tau = "$&middle"
    end
  end
  let start = (12 - $tau - 0.4166667) * 1e-9
  let end = (12 - $tau + 0.4166667) * 1e-9
  alter @vdtry[pwl] = [ 0 1.8 $&start 1.8 $&end 0 ]
  tran 2p 16.01n 0 20p
  meas tran ref trig v(clk) val=0.9 rise=1 td=11n targ v(qref) val=0.9 fall=1 td=11n
  * a Q that never falls keeps the -1
  let try = -1
  meas tran try trig v(clk) val=0.9 rise=1 td=11n targ v(qtry) val=0.9 fall=1 td=11n
  * the run ends 10 ps past the point that it reads, so that the last step never stops short of it
  meas tran last find v(qtry) at=16n
  let passes = (try gt 0) * (try le 1.1 * ref) * (last le 0.18)
  echo "TRY $round tau=$tau ref=$&ref try=$&try last=$&last passes=$&passes"
  if $round > 1
    if passes
      set passing = $tau
    else
      set failing = $tau
    end
  end
  let round = $round + 1
  set round = "$&round"
  destroy all
end
echo "HAND setup=$passing failing=$failing"
quit
.endc
.end
