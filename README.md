# unripple

unripple is a Python package that sizes, draws and characterises SKY130 standard cells for the add-one carry-select adder of He, Chang and Gu ("An Area Efficient 64-bit Square Root Carry-select Adder for Low Power Applications", Section III). Every cell is drawn by the package itself with gdstk, from its own `nfet_01v8` and `pfet_01v8` primitives and its own channel router, and is signed off with Magic, Netgen and KLayout through `signoff`.

## Cells

| cell | function | devices | width (sites) | nearest kit cell |
| --- | --- | --- | --- | --- |
| `unripple_inv_1` | Y = !A | 2 | 3 | `sky130_fd_sc_hd__inv_1` |
| `unripple_inv_2` | Y = !A | 4 (2 fingers each) | 4 | `sky130_fd_sc_hd__inv_2` |
| `unripple_inv_4` | Y = !A | 8 (4 fingers each) | 6 | `sky130_fd_sc_hd__inv_4` |
| `unripple_buf_2` | X = A | 6 (second stage in 2 fingers) | 6 | `sky130_fd_sc_hd__buf_2` |
| `unripple_nand2_1` | Y = !(A & B), the select buffer | 4 | 4 | `sky130_fd_sc_hd__nand2_1` |
| `unripple_mux2i_1` | Y = !(S ? A1 : A0), an inverter on each data pin in front of its transmission gate, and a select inverter | 10 | 13 | `sky130_fd_sc_hd__mux2i_1` |
| `unripple_fa_1` | mirror full adder: CO, S, and SN = !S | 32 | 26 | `sky130_fd_sc_hd__fa_1`, CI on CIN, CO on COUT, S on SUM |
| `unripple_addonel_1` | X = A ? CI : 0 inside, Y = !X | 5 | 7 | `sky130_fd_sc_hd__nand2_1`, CI on B |
| `unripple_addoneh_1` | X = A ? CI : 1 inside, Y = !X | 5 | 7 | `sky130_fd_sc_hd__and2b_1`, CI on A_N, A on B, Y on X |
| `unripple_tielo_1` | LO = 0 through an NMOS | 2 | 3 | `sky130_fd_sc_hd__conb_1` |
| `unripple_tiehi_1` | HI = 1 through a PMOS | 2 | 3 | `sky130_fd_sc_hd__conb_1` |
| `unripple_dff_1` | Q = D at each rising edge of CLK | 22 | 24 | `sky130_fd_sc_hd__dfxtp_1` |
| `unripple_tap_1` | well and substrate ties | 0 | 2 | `sky130_fd_sc_hd__tapvpwrvgnd_1` |
| `unripple_fill_1`, `_2`, `_4`, `_8` | rails and well | 0 | 1, 2, 4, 8 | `sky130_fd_sc_hd__fill_1` |

The add-one slices take the sum bit on A and its complement on AN, which the sign-off configuration declares as a legal pair (`legal = "A ^ AN"`). Their pass node X stays inside the cell, so no outside load hangs on it, and the cells bring out only the restored Y. Where the block needs P after an `addonel`, it takes it from an `unripple_inv_1` on Y.

Each data pin of the mux drives only the gates of its own inverter, whose output reaches Y through a transmission gate that the select opens, so a select edge never draws charge from the cell that holds a data pin: with A1 held through `unripple_inv_1` rather than an ideal source, S rising to Y falling takes 73.73 ps against 73.80 ps (tt, RC netlist, sized cells, `tests/test_characterise.py`). Every inner node is driven at all times, so no arc depends on what an earlier edge left behind: each select arc takes the same time, within 0.1% of its table at the reference point, 4 ns after the opposite select edge (as the characteriser runs it), as the first edge after the operating point, and after the deselected data pin has pulsed (`tests/cases/mux2i_1_select_history.sp`). Two earlier muxes did not hold their tables in use. One passed the data pins through transmission gates onto an inner node and an output inverter, and the held pin's driver added a third to the select arc (0.145 ns against 0.109 ns). The next put the data pins on two clocked inverters, with the data devices at the rails; the node between the two devices of the inverter that is off floats, and the select arc read 9% slower than its table (247 ps against 228 ps at 0.1225 ns and 13.3 fF) when that node started discharged, as it does after the operating point. (The block-level timing of these two muxes is not quoted here: the first ngspice deck of `make timing` counted every coupling capacitor twice, since SPEF lists it under both nets.) With the select devices at the rails instead, no node floats against Y, but its four select arcs were 22% to 85% slower than this mux's at the reference point (S falling to Y rising 160 ps against 115 ps). The two transmission gates share the two middle gate columns, each column split between the select phases, with a widened diffusion on a0n, Y and a1n to give the crossing room; the router needs 13 sites for it. The tie cells hold a node through a diode-connected device (low in `tiehi_1`, high in `tielo_1`), and the sign-off configuration states that node's power-up value (`start`).

The full adder is the 28-device mirror adder with its carry node cn and sum node sm, restored onto CO and S by inverters. SN follows sm through an inverter pair of its own (32 devices). With each output in turn at the grid's least and largest load, the delays of the other two move by 1.4% or less for A rising with B low and CI high (tt, RC netlist, sized cells). An edge that makes a carry with CI low is slower on S and SN when CO is heavily loaded, because CO's wire couples to the sum nodes in the layout. Its two inner nodes that cross the channel have a widened diffusion, a gate slot without a gate beside their contact, where li1 crosses 0.46 um from the gates on either side. The places of its fifteen gate contacts are part of its description, as `unripple padsearch unripple_fa_1 --sites 26 --seed 2` finds them, and the router wires the nets from there.

The flip-flop is a static master-slave pair. CLK drives only the gates of a local inverter, whose output clkn drives a second inverter onto clkp, and the two phases open each latch's transmission gate and close its clocked inverter. The master is open while CLK is low and the slave while it is high, and Q comes from s1 through an inverter of its own, so a load on Q never sits on a latch node. The clock device of each clocked inverter is at the rail. The PMOS row runs each latch in the opposite direction to the NMOS row, so every gate column carries one net in both rows and no column is split between the two phases. The price is that D, m1, m2 and s1 leave the NMOS row and enter the PMOS row at different columns and must cross the channel. Each crossing needs a column of the channel free of gate contacts, so the cell widens the diffusion of xp, m2 and clkn by a gate slot beside each of their columns (the stack node xp needs no wire across its slot, because the diffusion carries it), and the router wires it at 24 sites against a target of 17. The places of its ten gate contacts are part of its description, as `unripple padsearch unripple_dff_1 --sites 24 --seed 102` finds them. Its schematic takes 0.20 ns from CLK to Q at a 5 fF load (tt, `tests/cases/dff_1_sanity.sp`).

The first stage of `unripple_buf_2` is as wide as a finger of the second, so the two share a diffusion. Fingers of unequal width never share one, because at a 0.46 um gate pitch the width step would sit closer than 0.25 um to the wider gate or 0.085 um to the narrower one.

Every cell has the ports of the kit's cells (`VGND`, `VNB`, `VPB`, `VPWR` beside its signals). The cells are tapless, so a row needs `unripple_tap_1` within 15 um of every cell. The transistors are standard-threshold `nfet_01v8` and `pfet_01v8` with L = 0.15 um.

## Template

The cells sit on the site `unripple12t` (CLASS CORE, SYMMETRY Y, 0.46 by 4.08 um), which is 12 metal-1 tracks of 0.34 um. `unripple/template.py` holds every number below, and the layout code reads them from there.

| item | value (um) |
| --- | --- |
| VGND rail | met1 y = -0.24 to 0.24, li1 -0.085 to 0.085, one mcon a site at x = 0.23 + 0.46 i |
| VPWR rail | met1 y = 3.84 to 4.32, li1 3.995 to 4.165, one mcon a site |
| N-well | y = 2.04 to 4.27, over the full width and 0.19 past each side, so that it encloses a PMOS diffusion by the kit's 0.18 um at the end of a row |
| implants | nsdm y = -0.19 to 2.04, psdm 2.04 to 4.27, so rows that share a rail merge them |
| NMOS zone | diffusion within y = 0.40 to 1.40, aligned to the rail side |
| PMOS zone | diffusion within y = 2.60 to 3.75, aligned to the rail side |
| channel rows | poly contacts and horizontal li1 at y = 1.80 and 2.28 |
| split columns | a gate column with one net in each row contacts its NMOS half at y = 1.715 and its PMOS half at 2.28 |
| npc | y = 1.53 to 2.465, over the full width, 0.1 um past every poly contact of both the channel rows and the split columns |
| met1 tracks | y = 0.51 + 0.34 k, k = 0 to 9 |
| columns | diffusion contacts and gates alternate every 0.23 from x = 0.275, so the gate pitch is 0.46 |
| side keep-outs | diff and tap 0.15, poly 0.12, li1 0.095, met1 0.08 |
| pin grid | x = 0.23 + 0.46 i, y = 0.17 + 0.34 j; every signal pin covers two points |

The two channel rows are 0.48 um apart, more than the 0.36 um li1 pitch that the margin needs, because the poly pads of two adjacent gates are staggered between the rows and need that much to clear each other diagonally at the poly margin.

## How a cell is drawn

Each cell is described once in `unripple/cells/`, as ports, devices with their widths, the order of the devices in the NMOS and PMOS rows, and a logic function. A description is checked when it is loaded, and a fault stops the build with the cell, the device or file, and the cause:

| check | rule |
| --- | --- |
| name | `unripple_` followed by lower-case words, and the same as its file's (`inv_1.py` holds `unripple_inv_1`) |
| ports | a cell with devices has outputs, and a function or a `legal` condition names only inputs |
| nets | a net inside the cell joins at least two device terminals, one of them a source or drain, and every gate is an input, a supply or driven by a source or drain |
| widths | on the 0.01 um grid and at least the least width of the kit's model bins at L = 0.15 um (0.42 um for both devices) |
| function | the devices, solved as switches for every legal input, drive every output to its function's value |
| sequence | a sequential cell (one with `state`, `next_state` and `clocked_on`) is solved over a clock sequence instead, each vector from the state that the one before left, and after the first rising edge every output follows its function of the state at both clock levels, every net that reaches a gate is driven, and no net is driven both ways |
| latch nodes | no output of a sequential cell lies on a loop through a gate |
| kit pins | `kit_pins` maps a signal pin to the nearest kit cell's pin name, where the two differ |

A sequential cell names its stored bit and gives it as the function of its output, as Liberty does (`outputs={"Q": "IQ"}`, `state="IQ"`, `next_state="D"`, `clocked_on="CLK"`). A combinational check of the flip-flop would see Q floating at CLK = 0, because the slave loop is then driven by nothing but itself. The clock sequence loads every ordered pair of data values at two rising edges in turn, and moves the data while CLK is high and again while it is low. Before the first rising edge an output may take any value, floating included. In the switch-level solve, a group of nets that is driven both ways keeps its values while other nets still move, because a clock phase lags its complement by one pass and joins a latch to its feedback for that pass; a fight that outlasts every other change is a clash. A supply or an input drives the nets it reaches but does not join them, so two nets that only share a rail never fight. Planted faults in `tests/cases/descriptions/dff_*_1.py` (a master open on the wrong clock level, a slave without its feedback, a feedback that never turns off, and Q wired to the slave's latch node) are each refused with the step and the cause. The characteriser, the comparison with the kit, the sizing loop and the model stop with an error that names a sequential cell, because none of them is built for one yet, and `unripple characterise` without cell names leaves sequential cells out.

From that description:

1. `unripple/cell.py` folds wide devices into fingers that fit their zone and lie in a model bin, and chains the fingers into columns that share diffusion.
2. `unripple/devices.py` draws the diffusion, the gates and the diffusion contacts, with two licons wherever the finger can hold them at the margin spacing.
3. `unripple/layout/router.py` places each gate group's poly contact on one of the two channel rows (a split gate column contacts its NMOS half at y = 1.715 and its PMOS half at y = 2.28), then wires every net in li1 (a trunk on a row with stubs from the contacts) or in met1 on an interior track with mcons. A net that no such pattern can carry goes to `unripple/layout/maze.py`, a grid maze router in li1 and met1 that jogs round gate pads and crosses the channel wherever a column is free. The router tries at most 400 pad placements at each width, or the count that `unripple draw --attempts N` gives. Where a channel cannot be routed in that count, the cell is widened a site at a time, up to three sites, and then the router stops with an error that names the nets. Gates that no pad fits are named too. While it searches, the router prints the cell, the width in sites, the placements tried and the nets that the best attempt so far leaves unrouted. One placement of a cell as large as `unripple_fa_1` can take 10 to 20 s, so a cell without fixed pad places is best tried first with a small count. A description can fix the places of its gate contacts (`pads`), which `unripple padsearch CELL --sites N --seed S` searches for in a seeded order, a given number of attempts at most.
4. `unripple/layout/views.py` writes the schematic (`cells/CELL.spice`), the LEF (`lef/CELL.lef`, signal pins on li1, all other metal and every mcon cut under OBS, so that a router keeps its own cuts 0.19 um from them) and a Verilog model (`verilog/CELL.v`). The schematic is written from the description alone and never from the layout.

The GDS goes to `build/gds/` and is never committed. Every file is written to a temporary name in its folder and then renamed, so an interrupted build (Ctrl-C, exit 130) never leaves a half-written view. The build checks that it can write into `--views` and `--gds` before it draws anything.

## Drawing for yield

The rules below are drawn on top of the kit's rules and checked by the project's own KLayout deck, `unripple/layout/yield_deck.py`:

| rule | value |
| --- | --- |
| spacing margin | diff, tap, poly, licon, li1, mcon, met1, via and met2 spacing, poly to diffusion and licon to gate, at least 10% over the kit's minimum, rounded up to 5 nm |
| side keep-outs | no shape within the keep-out of a cell's left or right side, except the rails, well and implants |
| double contacts | a diffusion licon, a poly contact, an mcon or a via stands alone only where its landing cannot hold two at the margin spacing |

A diffusion contact's landing is its source or drain region, because the li1 over it can always be lengthened. A poly contact's, an mcon's and a via's landing is the overlap of the two layers that it joins, because a track may have to pass beside it. The rail contacts are a fixed array of one cut a site and are not counted. Run it on any GDS with `unripple yield FILE...`, or on the whole library with `unripple yield --library build/gds`, which looks for `NAME.gds` of every described cell and fails on a missing one. It prints each finding and exits non-zero on a finding, a missing file, a file that is not a whole GDS stream or a cell without a boundary, and each error names the file.

## Characterisation

`unripple/characterise/arcs.py` simulates the netlist that `signoff extract` writes for each cell, with the kit's models in `libs.tech/combined`, at every corner of the sign-off configuration (`signoff/unripple.toml` and the limits file that it includes). The configuration sets `parasitics = "rc"`, so every cell with devices is extracted and characterised with its wire resistance as well as its capacitance. The tap and fill cells keep the capacitance alone, because Magic's resistance extraction can fail on a cell without a MOS device.

| corner | process | VDD | temperature | Liberty file |
| --- | --- | --- | --- | --- |
| tt | tt | 1.80 V | 25 C | `lib/unripple__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `lib/unripple__ss_100C_1v60.lib` |
| ff | ff | 1.95 V | -40 C | `lib/unripple__ff_n40C_1v95.lib` |

The Liberty files hold at these three conditions alone. At ss and 1.60 V the cells are slower at -40 C than at 100 C, so the ss file does not bound a die that runs cold.

The ff corner is a `[[corner]]` of `signoff/unripple.toml` with its process, voltage and temperature, because the locked limits file holds tt and ss only.

Delays are taken at 50% and slews between 20% and 80% of the supply, from a straight input ramp, as in the kit's Liberty. Each table is 7 by 7 on the nearest kit cell's own index_1 and index_2 at that corner, so every entry can be set beside the kit's. Where an arc has several side states, each entry is the slowest of them, with the slew of that state. While one output is measured, every other output of the cell carries the grid's least load, except that outputs which the description puts `together` are measured in one transient, each at the grid's load (CO, S and SN of `unripple_fa_1`, so its S and SN tables read fast where CO carries much more load than they do). A pin that is not unate gets an arc for each sense, as the kit's Liberty has, and the pins of a legal pair switch together. Leakage is given for every input state, as the power that every source delivers. Pin capacitance is the charge that the input's source delivers over an edge, divided by the swing, at the reference point, the largest over the side states of the pin's arcs. The slices' A (`unripple_addonel_1`) and AN (`unripple_addoneh_1`) draw more than that where CI holds Y still, because their pass gate then opens onto a rail. Internal energy is the energy drawn from VPWR and VPB over an edge, less leakage over the same time, and less VDD times the charge that the load of every output that rises on that edge takes. Each load hangs on a zero-volt source of its own, so its charge is summed over the same time points as the supplies' charge, and the error of the sum cancels where the load takes most of it. With the CV<sup>2</sup> of the load in its place, the rising energy of `unripple_inv_1` and `unripple_inv_2` at their largest loads was off by up to 9.4% of its table's largest entry with the settings of commit 58bab3b, and by up to 26% with the settings below (tt and ss, against a run with `reltol=1e-5`, `chgtol=1e-18` and a largest step of a 400th of the window). With the load's own charge and the settings below, the rising energy of `unripple_inv_1`, `unripple_inv_2`, `unripple_inv_4`, `unripple_buf_2` and `unripple_nand2_1` lies within 0.8% of that run.

Each ngspice process has one thread and the kit's HSPICE compatibility mode (a `.spiceinit` with `set num_threads=1` and `set ngbehavior=hsa` in its run folder, `build/char/CORNER/CELL`), as the kit's own ngspice set-up and `signoff run` select. Without that mode, A rising to X rising of `unripple_buf_2` at ff with 417.5 fF read 5% slower (1,334 ps against 1,272 ps). Its deck steps through the leakage states and then every pin, side state and grid point in one `.control` block. A cell whose sweep holds more than 200 transients (`unripple_fa_1` and `unripple_mux2i_1`) is split into parts of at most 200, each a process of its own in `build/char/CORNER/CELL/partN`, so that the pool ends together, and the first part holds the leakage states. A pool runs as many processes at once as `--workers` gives (default: the cores that the process may use). After each process that ends while others are left, and every 30 s between them, the run prints the arc points done of those planned, the processes at work and an estimate of the time left.

Every transient ends each edge's window after the input ramp plus a settling time (3 ns, or 8 ns for `unripple_fa_1`) plus 60 ns a pF of load, and its largest time step is a 25th of that window. Breakpoints at the ramp's corners and ngspice's truncation error (`reltol=1e-4`, `chgtol=1e-16`) set the step on the edges themselves.

Nearly all of a run's time goes to the transients of `unripple_fa_1`. The table gives the transients of each cell at each corner and the seconds that one takes, from two 2-core runs of every cell (`taskset -c 2,3 unripple characterise --workers 2`), one with the settings of commit 58bab3b (`chgtol=1e-17` and a largest step of a hundredth of the window, with the CV<sup>2</sup> energy) and one with the settings above. A process also spends 0.25 s to 0.6 s on loading the kit's models (about 0.35 s) and the netlist before its first simulation, which the seconds below leave out. Over the 42 processes of a run this comes to about 15 s of the 686 s that the processes take in all, so the run keeps one process for each cell and corner, or for each part of at most 200 transients, and includes the kit's model files whole.

| cell | transients at each corner | processes at each corner | s a transient at 58bab3b (tt, ss, ff) | s a transient now (tt, ss, ff) |
| --- | --- | --- | --- | --- |
| `unripple_fa_1` | 588 | 3 | 0.50, 0.49, 0.51 | 0.34, 0.32, 0.33 |
| `unripple_mux2i_1` | 294 | 2 | 0.083, 0.080, 0.092 | 0.048, 0.052, 0.057 |
| `unripple_addoneh_1` | 147 | 1 | 0.047, 0.053, 0.047 | 0.023, 0.030, 0.031 |
| `unripple_addonel_1` | 147 | 1 | 0.040, 0.049, 0.049 | 0.024, 0.032, 0.029 |
| `unripple_nand2_1` | 98 | 1 | 0.034, 0.033, 0.043 | 0.028, 0.020, 0.026 |
| `unripple_buf_2` | 49 | 1 | 0.058, 0.046, 0.052 | 0.038, 0.034, 0.038 |
| `unripple_inv_1` | 49 | 1 | 0.026, 0.021, 0.015 | 0.011, 0.011, 0.011 |
| `unripple_inv_2` | 49 | 1 | 0.038, 0.036, 0.026 | 0.019, 0.017, 0.028 |
| `unripple_inv_4` | 49 | 1 | 0.070, 0.048, 0.052 | 0.038, 0.034, 0.030 |
| `unripple_tiehi_1`, `unripple_tielo_1` | 0 (leakage alone) | 1 | | |

The whole run took 525 s (8 min 45 s) with the settings of commit 58bab3b and 345 s (5 min 45 s) with the settings above, on the same netlists, while the machine's other cores were idle for most of each run. What else the machine runs moves these times by up to half as much again. With the same tolerances and step, a run took 529 s while `unripple timing` ran two ngspice processes on other cores.

Against the settings of commit 58bab3b, no delay of `unripple_fa_1` at any arc point of its tables at tt or ss moved by more than 0.5%, and no slew by more than 2%. `python3 tests/cases/char_settings.py --workers 4` runs the full adder at tt and ss with the characteriser of that commit (`git show 58bab3b:unripple/characterise.py`) and with today's, prints the worst change of each kind and exits non-zero past either limit. It printed the figures below.

| corner | worst delay change | at | worst slew change | at |
| --- | --- | --- | --- | --- |
| tt | 0.161% | B to CO, `cell_rise`, entry [2][2] | 1.041% | CI to SN, `fall_transition`, entry [0][2] |
| ss | 0.243% | CI to S, `cell_fall`, entry [2][6] | 1.234% | CI to SN, `rise_transition`, entry [5][0] |

In the same runs, the energies of the full adder moved by 1.2% of a table's largest entry or less, and its pin capacitances by 0.52% or less. Over the whole library at tt, ss and ff, the two 2-core runs above differ by 0.76% or less on a delay and 1.08% or less on a slew, and by up to 17% of a table's largest entry on the rising energy of the small cells at their largest loads, where the earlier figures were the ones off.

Before the first simulation, the run reads the whole configuration and checks every input. It stops with the file and the cause where:

- a corner lacks its process, `vdd` or `temp`, there is no tt corner, or a corner's `lib` is not the file that the characteriser writes;
- a cell is named twice or has no logic (tap and fill cells);
- a cell's layout (`build/gds/CELL.gds`) or extracted netlist is missing, or the netlist is older than the layout, or its ports or its devices and their widths differ from the description (a stale extraction);
- ngspice or a model file is missing, or a view folder cannot be written;
- a Liberty file already in the view folder cannot be merged (see below).

The netlist's ports are joined to the bench by name, in the order of its `.subckt` line. A cell's area is read from the boundary of its drawn GDS, the same drawing that the netlist was extracted from. A failed simulation (with the ngspice log's first error line), a missing or garbled measurement, or an output that does not settle within its window stops the run and every other simulation. One Ctrl-C (or SIGTERM) stops every ngspice process that the run started and exits with 130.

### The flip-flop

`unripple/characterise/sequential.py` characterises `unripple_dff_1`, but it is not yet called by `unripple characterise`, so the flip-flop is in no Liberty file. A corner takes one ngspice process for the CLK to Q tables, the pin energies, the pin capacitances and the leakage, and ten more for the constraints. The CLK to Q tables are 7 by 7 on the kit's `dfxtp_1` index, each point a transient in which a first edge leaves Q at the opposite value and D settles long before the measured edge. The energy of a CLK edge with D equal to Q is the CLK pin's own, and so is the energy of a D edge with CLK held low, which draws more than with CLK high. Each leakage state is reached by a clock sequence and measured as the mean supply power over 2 us after 2 us of settling, because the nodes inside the off stacks settle through leakage alone.

Setup, hold and the least CLK pulse widths come from a bisection of the offset or width with a fixed count of 10 halvings, each round one ngspice process that runs the current offset of every open bisection. An offset passes when Q ends within 10% of the rail that it must take and its CLK to Q delay is at most 10% over the delay with D settled long before. Q keeping its old value, not settling or never crossing is a failed offset, while an ngspice error, a cut or garbled result line, or a bracket whose ends do not fail and pass stops the run. `tests/test_characterise_sequential.py` bisects one setup and one hold value at the reference point again in decks written by hand, and times one CLK to Q point against a hand-written deck, on the schematic netlist at tt.

The Liberty and Verilog files are written only when every corner is complete, each whole or not at all. A run on some cells keeps every other cell of a Liberty file that is already there, so `unripple characterise unripple_inv_1` updates that cell in the committed files and leaves the rest as they were. A file written for other conditions (or by another version of the characteriser) is merged only when the run characterises every cell that it holds.

The Verilog model of each cell has a `specify` block whose delays are the tt Liberty's values at the reference point, which is the nearest kit cell's third input transition and fourth load (0.0531 ns at tt and ff, and 0.0794 ns at ss).

## The add-one adder

An adder is a list of blocks from the least significant. The first is a plain ripple-carry adder on the adder's carry-in. Every later block adds with one ripple-carry adder whose carry-in is 0 (from `unripple_tielo_1`) and corrects its sum S0 with the single-inverter add-one chain of "An Area Efficient 64-bit Square Root Carry-select Adder for Low Power Applications" (Section III.B). `unripple block` writes the adder as structural Verilog and as a SPICE netlist of the same instances (`build/block/adder16.v` and `adder16.spice` for the default blocks 2, 2, 3, 4, 5). Neither is derived from a layout.

Each net carries the paper's quantity for bit j of block k:

| net | quantity | driven by |
| --- | --- | --- |
| `bK_s0_J`, `bK_s0n_J` | S0 and its complement | `unripple_fa_1` (S and SN), carry-in 0 at bit 0 |
| `bK_c_J` | ripple carry, C0 at the top bit | `unripple_fa_1` (CO) |
| `bK_zs_J` (odd J) | S* = !P | `unripple_addonel_1`, CI = P of the bit below (S0 at bit 0) |
| `bK_p_J` | P = S0_0 & ... & S0_J | `unripple_addoneh_1` at even J (CI = S* of the bit below), `unripple_inv_1` on S* at odd J |
| `bK_seln_J` | SELN = !(C & P of the bit below), with P = 1 at bit 0 from `unripple_tiehi_1` | `unripple_nand2_1` |
| sum bit | SELN ? S0 : !S0 | `unripple_mux2i_1` with A0 = S0 and A1 = !S0 |
| `bK_cin` | the block carry-in C | the carry-out of the block below |
| carry-out | SELN ? C0 : !C0 with `bK_selnco` = !(C & P of the top bit) | the MSB carry-out mux, with `bK_c0n` from `unripple_inv_1` |

The routed block is the adder in a wrapper that drives it as the paper's testbench does. Every operand and carry-in bit comes through `unripple_buf_2`, and every output goes out through `unripple_inv_2` and then `unripple_inv_4`. The command stops with an error that names the cell when a row cell with devices in `signoff/unripple.toml` is missing from the wrapper, because the routed check needs every one. Use `--bare` for the adder alone and `--sizes` for other blocks.

Each block holds 1 to 32 bits and an adder 64 bits at most, and a name of the form `adder` with a number (`--name adder16`) must give the adder's width. Where `--out` already holds a routed block of the same name (`NAME.def` or `NAME.odb` beside `NAME.v`), the command writes the same netlist again but refuses a different one and names the routed files, because the timing step would read a netlist that was never routed. `make netlist` removes the routed files of the earlier netlist before it writes a new one. `unripple model --out` keeps to the same rule.

| adder | full adders | muxes | NAND2 | slices | inverters | tie cells | transistors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 16 bits, blocks 2, 2, 3, 4, 5 | 16 | 18 | 18 | 10 | 10 | 8 | 850 |
| 64 bits, blocks 2, 2, 3, 4, 5, 6, 7, 8, 9, 10, 8 | 64 | 72 | 72 | 52 | 39 | 20 | 3,434 |

The paper counts 2,535 transistors for its 64-bit adder (Table III). This library's adder holds 3,434, because its full adder (32 devices) restores S and CO with inverters and drives SN from the sum node through an inverter pair of its own, its mux puts an inverter on each data pin and has its own select inverter (10 devices), and every block has tie cells in place of rail connections. The counts come from the generator (`tests/test_block.py`).

`unripple model` checks the generated netlists. It reads the Verilog back and evaluates every cell by the switch-level solve of its own transistors (`unripple/switch.py`), so a fault in a cell's topology shows as well as one in the wiring. It runs one add-one block of each width from 1 to 10 over every input (2<sup>2n+1</sup> vectors), and then the wrapped 16-bit adder over 20,000 seeded vectors and every carry-select case of each block (C = 0 and C = 1, with S0 all ones or all ones but one bit). It judges the sum and carry-out against a + b + ci, and equations (1) to (11) of the paper on the named nets and on the slices' inner nodes, bit by bit, so that a fault is reported by the equation that it breaks. A cell output or a net between cells that floats or is driven both ways in any vector stops it, as do a net with two drivers or none, a loop, a garbled netlist and a missing cell description. Nodes inside a cell may float, and a tie cell starts from its stated power-up value. It prints a line for each width and equation and exits non-zero after the first width with a mismatch. Widths 1 to 10 and the 16-bit adder took 9.3 s and 10.3 s in two runs of `unripple model` pinned to 2 cores with `taskset`, at commit b1f4f5a on 2026-12-20, against a budget of 2 minutes.

The model adds the 64-bit adder's operands bit by bit, so a carry out of bit 63 is judged exactly. `--widths` takes widths and ranges (`1-10`), and a range whose low end is above its high end is a usage error, as are a seed below 0 and block sizes past the bounds above. Ctrl-C stops it with `model interrupted` and exit 130.

Two planted faults are `[[fault]]` entries of `signoff/unripple.toml` whose command is the model. Each is a patch under `tests/faults/` that `signoff run` applies to a copy.

| fault | patch | caught as |
| --- | --- | --- |
| `msb_carry_mux_dropped` | the top full adder drives the block's carry-out, with no MSB carry-out mux | carry-out wrong when C = 1 and S0 is all ones |
| `mux_data_swapped` | A0 and A1 of every sum mux are swapped | equation (5) fails on every bit |

## The routed block

`make block` writes the 16-bit adder in its wrapper (`build/block/adder16.v`), places and routes it in OpenROAD with `flow/block.tcl`, merges the cells' GDS under the routing with `flow/merge_gds.py`, and measures the taps. The flow reads the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`), the site and the library's LEFs. It makes the sky130hd routing tracks, rows of `unripple12t` at 40% utilisation, pins on met2 and met3, taps, met1 follow-pin rails on the cells' rails with met4 and met5 straps, global and detailed placement, fillers, global routing and detailed routing. It stops when detailed routing leaves a violation. The merge reads the DEF through the layer map of the sky130hd platform's KLayout technology file, which must be at `$FLOW_HOME/platforms/sky130hd/sky130hd.lyt`. The `[routed]` section of `signoff/unripple.toml` points `signoff run` at `build/block/adder16.odb` and `adder16.gds`, and the routed check runs DRC with the kit's KLayout deck and with Magic, and LVS against the block's netlist.

The kit's latch-up rule allows 15 um from any diffusion to a tap of its well. Rows are flipped alternately, so each well is shared by two rows, and a tap of the neighbouring row that shares the well counts. `tapcell -distance 14` places `unripple_tap_1` 28 um apart in each row, staggered by 14 um between neighbouring rows. `unripple taps DEF` measures, from the DEF, the worst distance from any point of a cell's diffusion zone (0.05 um grid) to the nearest tie of the same well, and fails beyond 15 um. `reports/adder16.md` gives the areas, utilisation, wire length, via count and worst tap distance of the block, with the run that made them, and `make report` writes it again from the last block and timing runs, each named by the commit and date that `make block` and `make timing` recorded beside their results (`build/block/adder16.run` and `build/block/timing/timing.run`). `unripple report` refuses to write over a report that has a timing section unless `--timing` is given, so a report never loses its timing figures. The DEF reader of `taps` and `report` stops on a DEF cut short: a missing `END DESIGN`, a section without its `END`, or a section whose count disagrees with the entries that follow, each named with its file and line.

The N-well of every cell runs 0.19 um past both sides rather than stopping at the side, and the flow places no end caps. The kit's cells are drawn the same way, so a row needs no extra cell at either end, and the rule holds at every row end whatever cell the placer puts there.

### Timing

`make timing` runs `unripple timing`, which times the routed adder in OpenSTA (`sta`) at tt, ss and ff and simulates the same paths again in ngspice. `make block` writes the routed wires' parasitics with OpenRCX (`flow/parasitics.tcl`) from the kit's own rules in `libs.tech/openlane`, `nom` for tt, `max` for ss and `min` for ff, and STA reads the SPEF of each corner with the library's Liberty. Every input starts at time 0 of a virtual clock with the input transition of `sky130_fd_sc_hd__buf_2`'s reference point at that corner, and every output carries 5 fF.

It asks STA for the 20 slowest paths from each input, both edges of every add-one block's carry-in to carry-out, and the 4 slowest paths into the P pin of each block's carry-out NAND from each of the block's operand bits. For each of these kinds it takes the slowest path that a vector carries edge for edge: the switch-level model (`unripple/switch.py`) is run on 2,000 seeded vectors (half of them with every block's S0 all ones) with the path's start low and then high, and a vector counts only when every net along the path takes the edge that STA gives it. Each simulated path gets an ngspice deck of its own, which holds only the part of the block that the path needs, from the cells' RC netlists and the routed wires' resistors and capacitors in the SPEF:

| in the deck | why |
| --- | --- |
| every cell on the path, from the start port through its `buf_2` | the path itself |
| every cell that a net of the path drives | the path's own loads |
| the cell that drives each side input of a path cell, with its inputs held by sources at the vector's levels | a side input is held by its real driver, as in the block |
| the cone back to the start of any input that the start moves too | such an input switches as it does in the block |
| the cells that the outputs of every switching cell drive | each switching cell swings into its real load, which sets the charge that its input draws |
| the routed wire of every net that a cell of the deck touches | each coupling capacitor once (SPEF lists it under both nets), and to ground where the other net is not in the deck, as STA holds it |

Every other input of the deck's cells is held by a source at its level, at the pin of the cell that drives it in the block, and every output port in the deck carries 5 fF. The deck measures the path from the start port (or the carry-in pin) to the end at 50% of the supply. Each edge of the start is given 1.5 times the path's STA delay and half a nanosecond more. One deck holds the carry chain from ci to the adder's carry-out, with ci toggling, and every block's carry-in to carry-out is measured on it, because each of those paths is a part of the chain. That makes six decks a corner. Each corner's decks start on one pool, the largest first, while the next corner's STA runs, and the run prints each deck as it starts and ends. `unripple timing --whole-block` runs the earlier decks instead, three a corner of the whole block: one for the slowest true path, one for the carry chain, and one for the P-ready paths of all blocks with their starts toggling together. It is not a CI step.

Each deck runs with ngspice's relative tolerance at 1e-3 (`--reltol` sets it). Against 1e-4, which the whole-block decks used, this halved the cost of the path decks of all three corners (3 min 31 s against 7 min 20 s on 2 cores) and moved none of the 39 delays by more than 0.17% (ff, block 2's falling carry).

On block 4's carry-in to carry-out at tt, the carry chain's path deck and the whole-block deck with the same vector and window give the same delay within 1% on both edges (`tests/test_timing.py`), with 59 of the block's 147 cells in the path deck. In a trial run at tt with reltol 1e-4, a path deck without the loads of the switching cells' outputs read that path 4.6% slower than the whole block (272.8 ps against 260.9 ps rising), because each `nand2_1` on the carry-in then swung into no load.

The table below sets every compared path at tt from the two kinds of deck side by side, each from one run on the routed block and the Liberty files of commit fdc4ed5 (2026-12-20, pinned to 2 cores). The whole-block column is `unripple timing --whole-block --corners tt` with reltol 1e-4 on the tree of commit fdc4ed5 (7 min 17 s). The path deck column is `unripple timing` at every corner on the tree of commit 4b94e2d (3 min 31 s for all three corners).

| path | from | to | output edge | STA (ps) | whole-block deck (ps) | path deck (ps) | path deck against whole |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: |
| slowest true path | `a[11]` | `s[15]` | rise | 2132.7 | 2084.6 | 2086.0 | +0.07% |
| block 1 C to CO | `b0_fa_1/CO` | `b1_mux_co/Y` | rise | 302.0 | 294.8 | 294.2 | -0.20% |
| block 1 C to CO | `b0_fa_1/CO` | `b1_mux_co/Y` | fall | 257.2 | 256.7 | 256.6 | -0.04% |
| block 2 C to CO | `b1_mux_co/Y` | `b2_mux_co/Y` | rise | 388.7 | 381.0 | 379.0 | -0.52% |
| block 2 C to CO | `b1_mux_co/Y` | `b2_mux_co/Y` | fall | 321.1 | 330.8 | 329.8 | -0.30% |
| block 3 C to CO | `b2_mux_co/Y` | `b3_mux_co/Y` | rise | 467.4 | 471.5 | 470.5 | -0.21% |
| block 3 C to CO | `b2_mux_co/Y` | `b3_mux_co/Y` | fall | 383.8 | 397.6 | 398.4 | +0.20% |
| block 4 C to CO | `b3_mux_co/Y` | `b4_mux_co/Y` | rise | 261.6 | 260.9 | 260.9 | +0.00% |
| block 4 C to CO | `b3_mux_co/Y` | `b4_mux_co/Y` | fall | 262.2 | 266.6 | 265.6 | -0.38% |
| block 1 P ready | `a[3]` | `b1_nand_co/B` | fall | 750.6 | 753.4 | 752.5 | -0.12% |
| block 2 P ready | `b[6]` | `b2_nand_co/B` | fall | 690.1 | 646.9 | 647.2 | +0.05% |
| block 3 P ready | `a[10]` | `b3_nand_co/B` | fall | 758.7 | 765.6 | 763.3 | -0.30% |
| block 4 P ready | `a[11]` | `b4_nand_co/B` | rise | 1978.8 | 1924.0 | 1928.7 | +0.24% |

STA must agree with ngspice within 10% on the slowest true path, on each block's carry-in to carry-out for both edges, and on each block's slowest true path into P; the command exits 1 otherwise. It writes `build/block/timing/timing.json`, and `make report` puts its figures into `reports/adder16.md`. The STA side is compared with a hand reading of the Liberty table at a grid point, and one `buf_2` between two hand-written wires gives the same delay in STA and in the deck (`tests/test_timing.py`, at tt): within 0.5% with short wires (a 1% bound), and within 1.3% with a 2 kOhm, 17 fF output wire (a 3% bound), on which a deck with every wire resistance doubled read 10% slower than STA.

In `make timing` on commit 6e8b9f5 with the path decks and the Liberty files of that commit (2026-12-20, pinned to 2 cores), all 39 comparisons were within 10%: the slowest true path within +0.9% to +3.0%, the carry-in to carry-out within -4.7% (ss, block 3, falling) to +3.0%, and the P-ready paths within -1.3% to +9.0% (ff, block 2, falling, nearest the limit). `reports/adder16.md` gives every figure of that run.

Each block's balance is the time that its S0, C0 and P are ready at its carry-out NAND and its muxes against the time that its carry-in arrives there, as the paper's Section III.A balances them. With these cells, block 1 (two bits) waits for its own sum at every corner (+299 ps at tt), and blocks 2 to 4 wait for the carry-in (-20, -18 and -249 ps at tt), so the block sizes 2, 2, 3, 4, 5 that the paper chose with 0.18 um gate delays do not balance these cells. The slowest true path runs from a[11] through block 4's ripple-carry adder to s[15] at every corner. STA's slowest path into P can be false, because a carry inside a block that moves one S0 bit moves the bits below it the other way and P holds; the report gives P's arrival on the slowest true path beside it.

### The add-one block as a bench of the specification

`benches/addone_block.sp` is the width-5 add-one block of the routed wrapper, written by `unripple block --bench benches/addone_block.sp`: every operand and carry bit through `unripple_buf_2`, every output through `unripple_inv_2` into `unripple_inv_4`, and 16 vectors of 3.6 ns, which hold every carry-select case (C toggling with S0 all ones, and with its first zero at each position) and a seeded set of others. `signoff run` fills in each cell's extracted netlist and runs it at every corner and in 10 mismatch samples at tt. It prints `errors`, the outputs that are wrong at the end of a vector, and `carry_ps`, the slowest ci to co where ci alone changes with S0 all ones. The rows `addone_block_errors` (max 0 at every corner), `addone_block_mismatch` (max 0 in 10 samples at tt) and `addone_block_carry` (a stretch row) are in `signoff/unripple.toml`.

## Comparison with the kit

`unripple compare` (`make compare`) measures each central cell beside its nearest `sky130_fd_sc_hd` cell and writes `reports/kit_comparison.md`. Then it measures the routed 16-bit adder beside the adders that the kit's ORFS flow makes, and writes `reports/adder16_vs_kit.md`. It needs `make draw` and `make block` first, and `--part cells` or `--part adders` runs one half.

A pair is chosen by function, never by name. A description's `kit` names the kit cell and `kit_pins` maps each pin whose name differs. `unripple_addonel_1` (Y = !(A & CI)) goes beside `sky130_fd_sc_hd__nand2_1` with CI on B, `unripple_addoneh_1` (Y = A & !CI) beside `sky130_fd_sc_hd__and2b_1` with CI on A_N, and `unripple_fa_1` beside `sky130_fd_sc_hd__fa_1`. AN of the slices and SN of the full adder have no counterpart. Before anything runs, the command reads each kit cell's pins and functions from the kit's Liberty at every corner and stops when the two cells differ on a paired output for any legal input. It also stops on a kit cell that the kit does not have.

Both cells of a pair are extracted by `signoff extract` into the run folder (`build/compare`) with their wire resistance, the library's cell with the sign-off configuration and the kit's with a configuration that the command writes there, which lists each kit cell with the kit's GDS and SPICE netlist (without it, `signoff extract` gives a kit cell its capacitance alone). Each cell runs in one ngspice bench at every corner, at the kit cell's reference point (its third input transition and fourth load, on every output). The bench holds two copies of the cell. One takes each input from a straight ramp. The other takes each input from an extracted `sky130_fd_sc_hd__inv_2`, whose supply is counted, so that a larger input capacitance costs delay and energy in the stage that drives it. The report defines each figure once: area from the LEF, leakage over the legal states, pin capacitance as charge over swing, the slowest delay and its slew over every pin and side state for each output edge, and energy drawn from the supplies over an input edge.

| cell | kit cell | area | slowest ramp delay | slowest driven delay | driven energy | leakage |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| `unripple_inv_1` | `inv_1` | 1.50 | 0.73 | 0.79 | 1.05 | 57 |
| `unripple_nand2_1` | `nand2_1` | 2.00 | 0.85 | 0.90 | 1.07 | 38 |
| `unripple_addonel_1` | `nand2_1` | 3.50 | 0.98 | 1.21 | 1.38 | 34 |
| `unripple_addoneh_1` | `and2b_1` | 1.75 | 0.49 | 0.62 | 1.13 | 36 |
| `unripple_mux2i_1` | `mux2i_1` | 2.44 | 0.57 | 0.63 | 1.21 | 67 |
| `unripple_fa_1` | `fa_1` | 2.44 | 0.72 | 0.75 | 1.78 | 34 |

The table gives the library cell's figure over the kit cell's at tt for the sized cells, from the run that `reports/kit_comparison.md` names, which has every figure at tt, ss and ff. Every cell is 1.5 times as tall as the kit's (12 tracks against 9). The library's standard-threshold `pfet_01v8` gives its inverter and NAND2 rising edges 13% to 33% faster than the kit's `pfet_01v8_hvt` from a ramp, at every corner, and makes every cell leak 34 to 67 times as much at tt and 139 to 252 times as much at ss. The slices pass CI through a transmission gate, so their CI pin carries the pass node and the inverter behind it (7.4 fF against the NAND2's 2.4 fF on B). The full adder's energy is 1.78 times the kit's, with its 30% to 60% more input capacitance and an SN output that the kit's cell does not drive.

The adder half runs the ORFS sky130hd flow (`flow/kit_adder/`) on `assign {co, s} = a + b + ci` for 16 bits, once with default synthesis and once with `SYNTH_ARGS = -noabc`, at the library block's I/O constraints, 40% utilisation and with `sky130_fd_sc_hd__buf_2` on every port. The wires of all three routed designs are extracted by OpenRCX with the kit's rules. The delay is OpenSTA's with each design's own Liberty, and the energy of one addition is measured by ngspice at tt on each extracted block (every cell with its wire resistance, every routed wire from the SPEF) over 32 seeded additions.

| figure | library add-one adder | ORFS default | ORFS `-noabc` |
| --- | ---: | ---: | ---: |
| STA worst delay at tt (ns) | 2.660 | 3.334 | 2.235 |
| STA worst delay at ss (ns) | 3.889 | 6.982 | 4.575 |
| cell area without taps and fills (um2) | 2278.4 | 1062.3 | 1003.5 |
| core area (um2) | 5232.5 | 1820.5 | 1764.2 |
| energy of one addition at tt (pJ) | 2.975 | 1.835 | 1.835 |
| slowest settle in the energy run at tt (ns) | 2.120 | 2.043 | 1.667 |

These figures come from the run that `reports/adder16_vs_kit.md` names, which explains each one. The library's adder, with the sized cells, takes more than twice the cell area and 1.6 times the energy of either kit adder. Its STA worst path (2.660 ns at tt) is false, and its slowest true path is 2.133 ns (`make timing`). The kit's Liberty states its cells' rising edges faster than they simulate (see the listed misses), so STA favours the kit adders, and the settle times of the energy run set all three beside each other by one method. The paper's 0.18 um figures stand in the report as context only.

## Sizing

`unripple size CELL` (`make size CELL=NAME`) tunes the widths of a cell's size variables (the `sizes` of its description) against its nearest kit cell. Each slice gives each stage variables of its own (its transmission gate, its pull device and its output inverter). The full adder and the mux keep one width for their NMOS row and one for their PMOS row, because their gate contacts sit at places that a pad search found, and those places hold only while the fingers of a row share diffusion, which fingers of unequal width never do. A first run with the full adder's carry stage, sum stage and output inverters apart, and with the mux's select inverter, data inverters and transmission gates apart, accepted none of the mux's 36 candidates, of which the three whose logs were read had not drawn (7 pads given for 9 gate groups), and was stopped in the full adder's first round.

The loop minimises

J = w_d ln(d / d_kit) + w_e ln(e / e_kit) + w_a ln(a / a_kit)

where d is the slowest driven delay at ss, e the mean driven energy of a rising and a falling input edge at tt (the supplies of the cell and of its `inv_2` drivers), and a the drawn area, each from the comparison's driven bench at the kit cell's reference point. The kit cell is measured by the same bench. The weights are the description's `weights` (1 by default). An energy at or below zero stops the loop.

The search is a pattern search from the description's own sizes. Each round tries every variable a step down and a step up, on the 0.01 um grid, between 0.42 um and the height of its device zone (1.00 um for NMOS, 1.15 um for PMOS), so that every device keeps one finger. The first step is 0.16 um, and it is halved, down to the grid, after a round that finds no better J. The candidates of a round run side by side (`--workers`), and the run stops after `--candidates` candidates (36 by default, the starting point included) or when a round at the grid's step finds nothing better. Only the least J of a round is accepted (the lower index wins a tie), and only if it lowers J and `signoff run --only drc,lvs` passes on it. A candidate that does not draw counts and is not accepted. Every accepted sizing goes into `reports/sizing/CELL.md` with its variables and its three terms, and the last one is written back into the description. A run never replaces a report with a smaller record. Before any simulation it stops where `--candidates` is less than the candidates that the report records, and after the search it writes neither the report nor the description where it found fewer accepted rows or fewer candidates than the report holds. `--report FILE` writes elsewhere. A record in a candidate's run folder that is not UTF-8, is cut short or has the wrong shape stops the run with its file named, and removing that folder makes the run compute it again.

Each candidate works in its own run folder, `build/size/CELL/c-KEY`. It is drawn there, and extracted by `signoff extract -j 1` on a configuration with a name of its own that the loop writes into the folder, with `--to` and `--out` in the folder, so that no two candidates share the default report folder, which every call empties first. `signoff run --out` for the checks goes there too. The kit cell and the driver are extracted once a run, each with a configuration that lists it with the kit's GDS and SPICE netlist.

| a result is keyed by | |
| --- | --- |
| the description with the candidate's variables | as a canonical text, so that writing an accepted sizing back into the file leaves its results current |
| the generator source | the files that draw a cell and write its views |
| the bench and measurement source | `study/compare.py`, `characterise/arcs.py`, `config.py`, `logic.py`, `characterise/netlist.py` and `study/size.py` |
| the reference point, the driver and the corner | slew, load, the extracted `inv_2` netlist, and the corner's process, voltage and temperature |
| the model files and the extraction tools | the kit's model files for the corner, and the versions that `signoff` and Magic print |

A result records the checksum of the extracted netlist and of the bench's measurement output. A result whose key has changed is stale and is computed again, as is one whose netlist or measurement was removed. A derived file that is present but cannot be parsed, or that differs from its checksum, stops the loop with an error that names the file, and no accepted sizing is written.

The central cells were sized by one run each of `unripple size CELL` with the default 36 candidates, on commit 4e2ba59, and `reports/sizing/CELL.md` gives every accepted sizing of each run. The drawn area did not move, because no accepted candidate changed a cell's width in sites, so only the delay and energy terms fell. A candidate is drawn with at most 40 pad placements a width, against the build's 400, and the netlists that `make views` extracted from the sized descriptions are the same, line for line, as those of the accepted candidates.

| cell | kit cell | sizes before (um) | sizes after (um) | delay term | energy term | area term | J before | J after |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| `unripple_inv_1` | `inv_1` | wn 0.65, wp 1.00 | wn 0.75, wp 1.15 | -0.229 to -0.320 | +0.019 to +0.051 | +0.406 | +0.196 | +0.136 |
| `unripple_nand2_1` | `nand2_1` | wn 0.65, wp 1.00 | wn 0.95, wp 1.00 | +0.017 to -0.188 | +0.013 to +0.067 | +0.693 | +0.723 | +0.572 |
| `unripple_addonel_1` | `nand2_1` | every stage 0.65 and 1.00 | wp_pass 0.84, wn_out 0.73 | +0.156 to +0.103 | +0.348 to +0.322 | +1.253 | +1.756 | +1.677 |
| `unripple_addoneh_1` | `and2b_1` | every stage 0.65 and 1.00 | wn_pass 0.49, wn_out 0.67 | -0.558 to -0.567 | +0.142 to +0.127 | +0.560 | +0.143 | +0.119 |
| `unripple_mux2i_1` | `mux2i_1` | wn 0.65, wp 1.00 | wn 0.60, wp 1.08 | -0.499 to -0.510 | +0.192 to +0.190 | +0.891 | +0.583 | +0.571 |
| `unripple_fa_1` | `fa_1` | wn 0.65, wp 1.00 | wn 0.61, wp 0.82 | -0.271 to -0.329 | +0.685 to +0.577 | +0.891 | +1.305 | +1.139 |

The full adder's energy fell from 112.4 to 100.9 fJ (the kit's is 56.6 fJ), and 4 of its 36 candidates did not draw at their fixed contact places. Every cell still costs more energy than its kit cell at these weights, and the area term, which the 12-track template sets, is the largest positive term of every cell.

## Package and command

The package is split by stage, so that data flows one way: a cell description is drawn, its views are written, it is extracted and characterised, and blocks are built from the characterised cells.

| part | holds |
| --- | --- |
| `unripple/cells/` | one description a cell |
| `unripple/cell.py`, `switch.py`, `logic.py` | the description and its checks, the switch-level solve, Boolean functions |
| `unripple/template.py`, `devices.py`, `geometry.py`, `files.py` | the template's numbers, the device rules, rectangles and whole-file writes |
| `unripple/config.py` | the sign-off configuration as every stage reads it (corners, Liberty names, the kit's folders) |
| `unripple/layout/` | cell placement (`place.py`), the channel and maze routers, views, the build, the pad search and the yield deck |
| `unripple/characterise/` | decks and measurements (`arcs.py`), the flip-flop's decks and bisections (`sequential.py`), the process pool, the extracted-netlist reader and the Liberty writer |
| `unripple/blocks/` | adder netlists (`adder.py`), the switch-level model, DEF and SPEF readers, taps, timing and the block report |
| `unripple/study/` | the comparison with the kit, the adders beside the kit's, and the sizing loop |

The template and the device rules sit beside the description, because its checks (folding into fingers, the width in sites) read them. A module imports only from its own part or a lower one, in the order of the table, and no two modules import each other, even inside a function. `tests/test_package.py` walks every import of the package and fails on an import from a higher part or on an import circle, with a case just past each rule under `tests/cases/package/`.

One command, `unripple`, is the user's entry, with a verb a stage. `unripple VERB --help` gives the options of each.

| verb | what it does | Makefile target |
| --- | --- | --- |
| `draw` | draws the cells and writes their GDS, LEF, SPICE and Verilog views | `draw`, `views` |
| `characterise` | characterises the extracted cells into Liberty and timed Verilog | `characterise`, `views` |
| `block` | writes an add-one carry-select adder as Verilog and SPICE | `netlist` |
| `model` | checks the adder netlists by the switch-level model | `model` |
| `timing` | checks STA of the routed block against ngspice | `timing` |
| `report` | writes the report of a routed block | `report` |
| `taps` | measures the worst distance from a cell's diffusion to a tap of its well | `block` |
| `compare` | measures the central cells and the 16-bit adder beside the kit's | `compare` |
| `adders` | the adders half of `compare` on its own | |
| `size` | sizes a cell's transistors against the kit's cell | `size` |
| `padsearch` | searches gate contact places that let a cell route | |
| `yield` | checks cells against the margin and double-contact rules | `yield` |

`python3 -m unripple VERB` runs the same code from a checkout. The Makefile uses that form (its `UNRIPPLE` variable), and so do the planted faults of `signoff/unripple.toml`, because `signoff run` applies a fault's patch to a copy of the project and runs the fault's command in that copy, where the installed console script would run the unpatched package. `tests/test_faults.py` applies each fault's patch to a copy, checks that it applies without fuzz, and runs its command there, which must fail and print the fault's message, while a clean copy passes. Runs made before the package was split are named in this README and in `reports/` with the command of today that runs the same stage.

## Using it

You need the tools of the machine's `chip` image: Magic, Netgen, KLayout, ngspice, OpenROAD, OpenSTA (`sta`), GNU `patch` and the sign-off command `signoff`, which this project needs and does not install. `PDK_ROOT` must point at the folder that holds `sky130A`, and `FLOW_HOME` at the ORFS `flow` folder, whose sky130hd KLayout technology merges the block's GDS. Python 3.11 or later installs the rest (gdstk, numpy, klayout, pytest and pytest-xdist, which spreads the test files over `JOBS` workers).

To install the package, draw every cell, extract it with `signoff extract` and characterise it, with every view in `build/views`, and then write, place, route and time the 16-bit test block in `build/block`:

    make library

Characterisation is the long part of `make library`, nearly all of it in `unripple_fa_1`; the CI table below gives its time on 2 cores. `JOBS` sets the ngspice workers, the cores of `signoff extract` and `signoff run` (default: the cores that the process may use, as `nproc` reports them), as in `make library JOBS=2`.

Each target depends on the files that it reads, so a step runs again only after a change to what it reads. A step whose outputs are many files leaves an empty file in `build/stamps` when it ends, and a step that fails or is stopped leaves no target behind. The sources of each stage are the prerequisites of that stage, so a change to `unripple/study/` redraws nothing, while a change to a cell description draws, extracts and characterises again. A new adder netlist removes the routed files of the earlier one before it is written, so a routed block and its netlist always belong together.

`unripple draw` and `unripple characterise` write into the committed views (`cells/`, `lef/`, `verilog/` and `lib/`) unless you give `--views FOLDER`. The Makefile's targets give `--views build/views`, except `make views`.

To run the tests, the yield deck on every drawn cell and the whole sign-off:

    make check

On a fresh clone, `make check` alone first builds what it reads, as `make library` does. The sign-off is `signoff run signoff/unripple.toml`. Only SIGNOFF PASS is signed off. Until every part of the plan is built, the run ends SIGNOFF OPEN, and `signoff/pending` lists what is still open with its reason. `make views` writes the committed views again after a change to a description, and the sign-off's `rebuilt` check compares them with the views that `make library` writes into `build/views`.

## Verification

| check | where |
| --- | --- |
| DRC (KLayout deck and Magic's full rules), abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views | `signoff run` |
| margin spacings, side keep-outs and double contacts | the yield deck, on every cell in `make check`, with its own tests |
| template, primitives, router, views | `pytest` |
| characteriser against a second simulation | one `unripple_inv_1` arc at one grid point, as a hand-written ngspice deck, within 2%, and the internal energy of each edge of `unripple_inv_1` and of the CI arc of `unripple_addonel_1`, in a fresh run and in the committed Liberty, within 3% of a deck that integrates each supply apart |
| pin capacitance against a hand calculation | gate and overlap capacitance of `unripple_inv_1` from its drawn widths and the model's parameters, within 15% |
| leakage states against the devices | the off currents of a lone `nfet_01v8` and `pfet_01v8` order the states of `unripple_inv_1`, and each state's leakage is the off device's current times VDD within 2% |
| bench against the kit's own Liberty | the bench run on the extracted `sky130_fd_sc_hd__inv_1` at tt, within 15% at the reference point |
| sizing loop | `tests/test_size.py`: a removed netlist, a removed measurement and a changed bench source each computed again, a garbled netlist, a truncated measurement, a checksum mismatch and a garbled result each stopping, two candidates extracted at once with their own logs, the least J with a tie and unequal values in both orders, a run cut at its candidate count, J against a hand calculation with different figures at tt and ss and the slowest edge on either side, an energy at or below zero stopping, an accepted sizing passing `signoff run --only drc,lvs` and a candidate with a short between the rails or a met2 square under the minimum width refused, the write-back, and one Ctrl-C stopping every child |
| the adders beside the kit's | `tests/test_adders.py`: the energy deck on one kit inverter into 1 pF against C VDD<sup>2</sup>/2 within 3%, STA through a hand-written SPEF against ngspice of the same deck within 5% (the kit inverters' case is the listed miss), the Liberty areas of a hand-written netlist and a placed-cell listing against hand sums, layout against Liberty area just inside and past 1%, the slowest path and settle picked in either order, and a missing file, a garbled SPEF, STA log, area listing or waveform file, a failed measurement and `nokit` failing |
| comparison with the kit | `tests/test_compare.py`: the ramp delay, slew, capacitance and leakage of `unripple_inv_1` against the characteriser's Liberty (a second simulation) within 1% to 3%, the energy of each input edge against that Liberty and a fresh characteriser run within 1% or 0.05 fJ, the largest side state of a pin's capacitance and every ratio of the report against hand figures with the slowest edge on either side, the driven delay against a hand-written deck within 2%, a wider input slowing its driver, both areas against the kit's Liberty and the drawn boundary, the kit inverter against the kit's Liberty within 15%, a pair of opposite sense and swapped pins stopping, `nokit` failing, a cut or garbled log failing, and the slowest case picked in either order |
| mux select arcs | S to Y with A1 held by `unripple_inv_1` within 5% of the table, and all four select arcs within 2% of the table after three histories (`tests/cases/mux2i_1_select_history.sp`) |
| timing of the routed block | `make timing` (STA against ngspice within 10%, in CI), with `tests/test_timing.py`: STA at a grid point equal to a hand reading of the table, one `buf_2` between two short wires in STA and in the deck within 1% and with a long output wire within 3%, block 4's carry-in to carry-out in its path deck and in the whole-block deck within 1%, the cut of a path deck on small netlists, each coupling capacitor once in the deck and to ground where the other net is outside it, the balance and the verdict with unequal values in both orders and just past 10%, and a cut or garbled SPEF or STA log failing |
| the add-one block | the `addone_block` bench of `signoff run` spec (no wrong output at any corner or in 10 mismatch samples), and `tests/test_bench.py` on its vectors |
| mux data arcs and data capacitance | A0 to Y and A1 to Y at one grid point within 2% of a hand-written deck, and the data pin's capacitance within 2% of its charge with the select passing it, which is within 2% of its charge with the select blocking it, because the data pin drives only gates (cases just inside and just past 2%) |
| slices | the pass node within 10% of each rail at ss in every legal state, and the CI to Y energy of each edge within 3% of a deck that integrates the supplies and the CI source apart, with the CI source's energy against the pin's rising capacitance times VDD<sup>2</sup> |
| adder logic | `unripple model` over every input of widths 1 to 10 and seeded cases of the 16-bit adder, with one width-3 vector worked by hand from equations (4) to (11) and compared net by net (`tests/test_model.py`), and the two planted faults in `signoff run` |
| the routed block | `signoff run` routed (DRC with the kit's KLayout deck and Magic, LVS), `unripple taps` on its DEF in `make block`, and `tests/test_taps.py` and `tests/test_blockreport.py` (a hand calculation of the distance, area and wiring on small cases, and the block's wire length within 1% of OpenROAD's) |
| LEF cut obstructions, N-well edge and npc | `tests/test_cells.py`: every mcon of each cell lies under a LEF shape, each cell's N-well encloses its PMOS and N-tap diffusion by 0.18 um without a neighbour, and its npc reaches 0.1 um past every poly contact, holds one, and stays 0.09 um from every gate and diffusion contact (the kit's licon.15, licon.18, npc.4 and licon.13). These npc tests stand in for the sign-off DRC on those rules: `signoff run` at commit 76f0b05 passed cells in which npc enclosed a poly contact by only 0.015 um |
| every cell's function | a switch-level solve of the description (`unripple/switch.py`) against the logic function over every legal input, when the description is loaded and in `pytest` |
| package floors | `tests/test_package.py`: no import from a higher part and no import circle in the package, with one case a rule just past it, a lazy circle inside a function, and a garbled module failing |
| the command | `tests/test_cli.py`: every verb's help under its own name, the command alone and an unknown verb as usage errors, and a verb's own exit codes |
| planted faults | `tests/test_faults.py`: each fault's patch applies to a copy without fuzz, and its command fails there with the fault's message while a clean copy passes; `signoff run` plants them again |
| the flip-flop | `tests/test_sequential.py`: its sequential check, a hand-worked clock sequence through the switch-level solve, the four planted description faults, and the combinational check that finds Q floating; `tests/test_characterise_sequential.py`: the bisection on a fake simulator with a case a step inside and a step outside, a bracket that does not fail and pass, Q keeping its old value as a failed offset, cut and garbled logs, the worst constraint picked in either order, setup and hold within one step of decks written by hand, CLK to Q within 2% of a hand-written deck, and the Liberty and Verilog writers |
| bad input and interruption | every entry point (build, characteriser, yield deck, block, model, timing, report, taps, size) on the cases under `tests/cases/` and in its tests: each ends in an error that names the cell, file or value, with exit 1 (2 for a usage error), a run on some cells keeps the others in the Liberty files, one Ctrl-C stops every ngspice process that the characteriser started, and one Ctrl-C stops the model with exit 130. The block commands' cases: a different netlist beside a routed block, sizes past their bounds, a name that gives another width, an empty range of widths, a negative seed, `--corners` with no name, a report that would lose its timing section, a DEF cut short, an output path that is a folder or under a file, a sizing run smaller than its report's record, and a garbled record in a candidate's folder. A device's width is numbers and sizes joined by + - * / and brackets; `tests/test_descriptions.py` refuses one that names no size, raises to a power, calls a function, cannot be read or divides by zero, naming the device, and runs a Ctrl-C that lands while a width is worked out under `python -m`, which must exit with 130 |

### Listed misses

These test cases fail and stay in the suite as expected failures. They do not fail CI, and each has a row of its own in `signoff/pending`. Each expects an `AssertionError` alone, so a crash of the bench or of a tool fails the suite.

| test | what it shows |
| --- | --- |
| `tests/test_characterise.py::test_bench_on_the_kit_inverter_matches_the_kit_liberty[rising]`, `tests/test_compare.py::test_kit_inverter_matches_the_kit_liberty[rise]` and `tests/test_adders.py::test_sta_of_two_kit_inverters_matches_the_deck` (`plan:miss:kit_inverter_rise`) | With the kit's current models, the extracted `sky130_fd_sc_hd__inv_1` rises 24% slower and its rising output slews 31% slower at the reference point than the kit's tt Liberty states. Its falling delay and slew agree within 4%, and `signoff run` finds this library's own tables within 5% of its simulations, so the difference lies between the kit's `pfet_01v8_hvt` model and the kit's Liberty, not in the bench. Extracted with its wire resistance, as the comparison with the kit extracts it, the same inverter rises 32% slower and slews 41% slower (`tests/test_compare.py`). Comparisons with the kit's cells are therefore made from simulations of the extracted kit cells, never from the kit's Liberty. The adders' test shows the same on a path: STA of two kit inverters with the kit's Liberty is 12% optimistic against ngspice of the same deck. |
| `tests/test_sequential.py::test_flip_flop_reaches_its_target_width` (`plan:miss:dff_1_width`) | The router wires `unripple_dff_1` at 24 sites against its target of 17 (the kit's `dfxtp_1` has 16). D, m1, m2 and s1 must cross the channel, and at 19 to 22 sites the router left one or two of them unrouted in every placement that it tried, while a 23-site pad search found nothing in 47 tries. |
| `tests/test_characterise.py::test_slice_a_arc_with_a_driven_ci[addonel-fall]` and `[addoneh-rise]` (`plan:miss:slice_a_arc_driven`) | The A to Y arcs of the slices are measured with CI on an ideal source, as `signoff run` measures them too. In the block, CI is held by the previous slice's output inverter, which must charge the pass node when A opens the gate onto a high CI, or discharge it onto a low one. With CI held through `unripple_inv_1`, A rising to Y falling of `unripple_addonel_1` takes 0.141 ns against the table's 0.113 ns, and A rising to Y rising of `unripple_addoneh_1` 0.148 ns against 0.132 ns, at the reference point (tt, sized cells). The other two edges, where a device of the cell pulls the pass node to a rail, agree within 0.9%. In the routed adder, the slowest true path into each block's P crosses this edge of its top slice, and `make timing` finds STA within -1.8% to +8.9% of ngspice on those paths, because the slice's arc is under a tenth of the path. The cause would go only with slices whose CI drives gates alone, which the paper's transmission-gate chain does not have. |

## CI

`.ci/run` checks that the tools it calls are there, installs `make` and `patch` where they are missing, and then runs the README's two commands: `make library` (install, draw, extract and characterise every cell, then write, place, route and time the 16-bit adder) and `make check` (the tests, the yield deck and `signoff run`). It prints the wall time of each step and then `signoff/pending`.

| step | budget on 2 cores | measured |
| --- | --- | --- |
| install and draw every cell | 1 min | 46 s |
| extract every cell | 1 min | 16 s |
| characterise at tt, ss and ff from RC netlists | 9 min | 8 min 3 s |
| block netlist, place and route, GDS, taps and wires | 1 min | 31 s |
| block timing, STA against ngspice at tt, ss and ff, in path decks | 5 min | 3 min 6 s |
| tests, the test files spread over 2 workers | 9 min | 5 min 31 s |
| yield deck | 1 min | 1 s |
| `signoff run`, with the add-one block bench at every corner and in 10 mismatch samples | 9 min | 6 min 47 s |
| whole run | 36 min | 25 min 2 s |

The measured column is from `.ci/run` on a fresh clone of main at commit 39383fe, pinned to 2 cores with `taskset -c 0,1`, with an empty HOME, on 2026-12-21, while helpers' test runs used other cores of the machine (746 tests passed, 3 skipped and 5 listed misses, SIGNOFF PASS). The three skipped cases write into a read-only folder, which a run as root can still write into; each prints that reason, and a path under a file stands in for it. The run at commit 5fa48be, before the package was split, took 28 min 17 s with 8 min 47 s of characterisation. Characterisation varies by about a minute between runs with what else the machine runs. The run at 17cf100, before the path decks and the cheaper characterisation, took 54 min 41 s, of which 24 min 49 s went to `make timing` and 12 min 26 s to characterisation. The budgets add up to 36 minutes, which leaves 24 minutes of the 60-minute limit for the flip-flop, the new adder cells and the larger test block.

`make compare` and `make size` are not CI steps. The comparison's ORFS flows and whole-block ngspice runs took 652 s with 6 workers on commit 1f6c3d8 (421 s of it in ngspice) and 801 s with 4 on commit 47ef0df, and the six sizing runs took 29 min with 6 workers on commit 4e2ba59. CI runs their tests instead.

