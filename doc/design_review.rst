Design review of the plan
=========================

The plan of the library was read against its requirements, with cases worked at limits, at mode
changes and against the budgets. Each finding below names the failing case, the fix that the plan
took, and the test or run that covers it. Where the part is not built yet, the row says so, and the
part's row in ``signoff/pending`` stays open until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 16-bit adder alone does not instantiate ``buf_2``, ``tiehi_1``, ``inv_2`` and ``inv_4``,
       so the routed check can never pass.
     - high
     - The routed block wraps the adder with ``buf_2`` on every input and ``inv_2`` into ``inv_4``
       on every output, bit 0 gets a NAND2 select fed from ``tiehi_1``, and ``block.py`` stops when
       a listed row cell is missing.
     - ``tests/test_block.py::test_wrapper_uses_every_row_cell_of_the_configuration`` compares the
       wrapper's cells with the configuration's row cells that have devices, and
       ``::test_command_stops_when_the_configuration_lists_a_cell_the_wrapper_lacks`` shows the stop.
       The routed check waits for the placed and routed block (``plan:block:adder16``).
   * - 2
     - Width 1 with all inputs low leaves the NAND2's inner stack node floating, so the model
       rejects a correct netlist, and tie cells solved from unknown never resolve.
     - high
     - Floating and contention are judged only on cell outputs and nets between cells. Tie cells
       start from a stated power-up value.
     - The tie cells state their held node's power-up value in the sign-off configuration, and
       ``signoff run`` logic passes on them. ``unripple/switch.py`` leaves an undriven inner node
       floating without failing (``tests/test_switch.py::test_nand2_inner_node_may_float``) and
       starts a tie cell's held node from its stated value
       (``::test_tie_cells_need_their_power_up_value``). ``unripple model`` judges
       floating and contention only on cell outputs: every width from 1 to 10 holds over every
       input, which includes C and P both low at each select NAND
       (``tests/test_model.py::test_widths_one_to_ten_and_the_adder_hold``), and a slice whose
       output floats is named (``::test_bad_netlist_fails_naming_the_cause``).
   * - 3
     - Write-back of an accepted sizing changes the description's hash and stops the next run,
       candidates of one round share a folder, and "the last" accepted depends on completion order.
     - high
     - Results are keyed by the hash of their sources, each candidate has its own folder, and each
       round accepts only its least J.
     - ``unripple size`` keys a result by the description's content with the candidate's
       variables, not by its file, so a write-back leaves it current
       (``tests/test_size.py::test_write_back_sets_the_sizes_and_keeps_the_key``). Each candidate
       has its own folder (``::test_two_candidates_extract_at_once``), and a round accepts its least
       J, the lower index on a tie (``::test_pick_takes_the_least_and_the_lower_index_on_a_tie``
       with unequal values in every order).
   * - 4
     - With ideal ramps on the inputs, wider input devices cost nothing, so the search widens every
       input device to the zone limit.
     - high
     - Every input of the sizing and comparison benches is driven through the extracted kit ``inv_2``.
     - The comparison bench (``unripple compare``) drives every input through an
       extracted kit ``inv_2`` and counts the driver's supply in the driven energy.
       ``tests/test_compare.py::test_wider_input_slows_its_driver`` shows that ``inv_2``'s larger
       input slows its driver on both edges and costs the driver more energy than ``inv_1``'s.
       The sizing loop is not built yet (``plan:sizing:loop``).
   * - 5
     - On the CI to X arc of ``addonel_1`` the load's CV\ :sup:`2` is larger than the supply energy,
       so internal energy is negative and ln(e) is undefined.
     - high
     - CV\ :sup:`2` is taken off only where a supply charges the load, the sizing energy counts the
       drivers' supplies, and e at or below zero stops the loop.
     - The characteriser takes CV\ :sup:`2` off only on an edge where the output rises, and the
       ``signoff run`` arcs check of the inverters and the NAND2 compares each pin's energy with
       ngspice. The slices and the sizing loop are not built yet (``plan:cell:unripple_addonel_1``,
       ``plan:sizing:loop``).
   * - 6
     - The full adder's carry node spans the channel while its gates need contacts on both sides,
       and two li1 rows cannot carry it.
     - high
     - The cell router's second layer is met1 on the ten interior tracks, every piece of it a LEF
       PIN or OBS. Poly contacts are doubled only where no track must pass. Nets that no straight
       pattern carries go to a grid maze router in li1 and met1.
     - ``tests/test_router.py::test_crossing_routes_on_met1`` (a net set that only routes with a
       met1 crossing), and the ``signoff run`` drc, lvs and lef items of ``fa_1``, ``mux2i_1``,
       ``buf_2`` and the slices, whose nets cross on met1.
   * - 7
     - Rail mcon pairs do not fit a 0.17 um li1 rail, and channel tracks on the 0.34 um grid are
       closer than the 0.19 um li1 margin.
     - medium
     - One mcon a site on each rail, counted by the yield deck as a fixed array. The channel rows
       are at least 0.36 um apart.
     - ``tests/test_yield_deck.py::test_rail_contacts_are_a_fixed_array``,
       ``tests/test_template.py::test_rail_contacts_one_a_site`` and
       ``::test_channel_rows_clear_each_other``, and the ``signoff run`` drc and abutment checks
       of every drawn cell.
   * - 8
     - A one-site tap next to a cell whose diffusion is 0.145 um from its side leaves 0.29 um,
       under the 0.30 um margin, while the kit's DRC passes.
     - medium
     - Every cell keeps half the margin spacing from its sides, and the tap cell is two sites wide.
     - ``tests/test_yield_deck.py::test_keepout_just_outside_passes_and_just_inside_fails`` (each
       layer, both sides), ``tests/test_template.py::test_tap_cell_is_two_sites`` and the
       ``signoff run`` abutment check.
   * - 9
     - One ngspice process an arc pays the 9 s model load about 100 times and puts CI over budget.
     - high
     - One ngspice process per cell and corner steps through the arcs, side states and points, and
       one cell's characterisation is timed on 2 cores before the grid is fixed.
     - ``unripple/characterise/arcs.py`` runs one single-threaded ngspice process per cell and corner.
       The timed run of ``unripple_nand2_1`` on 2 cores and the CI budget table are in the README.
   * - 10
     - The 64-bit adder of this library holds about 2,940 transistors against the paper's 2,535.
     - medium
     - The count and its reason are reported beside the paper's.
     - ``unripple/blocks/adder.py`` counts 3,434 for the 64-bit adder (SN of the full adder has an
       inverter pair of its own on the sum node, 32 devices a bit, and the mux has an inverter on each
       data pin, 10 devices) and 850 for the 16-bit one, and the README
       gives both beside the paper's 2,535.
       ``tests/test_block.py::test_transistor_counts_against_the_paper`` checks them cell by cell.
       The 64-bit adder itself is not placed or simulated yet (``plan:block:adder64``).
   * - 11
     - ``tapcell -distance 14`` puts taps 28 um apart in a row, not 14 um.
     - low
     - The plan states the real placement, which keeps every cell within 15 um of a tap.
     - ``flow/block.tcl`` places taps with ``tapcell -distance 14``, ``unripple taps``
       measures the worst distance of the routed 16-bit block from its DEF (13.04 um, see
       ``reports/adder16.md``) in ``make block``, ``tests/test_taps.py`` checks the measure
       against a hand calculation and with a shared and an unshared well, and the ``signoff run``
       routed check runs Magic's rules on the block.

Second review
-------------

These cases were found by reading the plan. Each was checked, where its part is built, by the
shortest simulation that would show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What was done
     - Status and check
   * - 1
     - With A high, the driver of a slice's CI charges everything on X through the transmission
       gate, but Liberty gives it only CI's pin capacitance, and the CI to X table holds only the
       gate's resistance. Y slows with X's load too.
     - Fixed at the cause: X stays inside both slices, so no outside load hangs on the pass node,
       and the slices bring out only the restored Y. CI's capacitance is measured with the gate
       passing, so it holds X's own load. Where the block needs P after an ``addonel``, it takes it
       from an ``inv_1`` on Y.
     - Fixed. ``tests/test_switch.py::test_slice_pass_node_follows_its_select``,
       ``tests/test_characterise.py::test_slice_pass_node_reaches_the_rails_at_ss`` and the
       ``signoff run`` arcs of both slices. In the block, P after an ``addonel`` comes from an
       ``inv_1`` on its Y (``tests/test_block.py::test_nets_carry_the_paper_quantities``).
   * - 2
     - In a 28-device mirror adder SN is the mirror stage's own node and S is an inverter on it, so
       S's delay depends on the load on SN, which the S tables do not index.
     - SN was first restored from S by an inverter of its own, which kept a load on SN from the
       sum node but let a load on S slow SN (A rising to SN rising took 0.41 ns with 0.5 fF on S
       and 1.17 ns with 156.6 fF, tt, RC netlist). SN now follows the sum node through an
       inverter pair of its own (32 devices, 26 sites). With each output in turn at the grid's
       least and largest load, the delays of the other two move by 1.4% or less for A rising with
       B low and CI high (sized cells). A heavy load on CO is case 13 of the RC review.
     - Fixed for a load on S or SN in the side state that the tests run.
       ``tests/test_characterise.py::test_full_adder_output_delay_ignores_another_output_load``
       for every pair of outputs with A rising, B low and CI high,
       ``::test_full_adder_sum_delay_ignores_the_load_on_sn``, and the ``signoff run`` arcs of
       ``fa_1``. No test runs the other side states.
   * - 3
     - Select arcs of ``mux2i_1`` are measured with ideal sources on the static pass-gate data
       pins, so the data driver's resistance is missing from the S to Y arc.
     - Shown by simulation at tt at the reference point: with A1 held high through ``inv_1`` in
       place of an ideal source, S rising to Y falling took 0.145 ns against the table's 0.109 ns.
       A mux of two clocked inverters (data devices at the rails) then held the driven-pin case,
       but the node between the devices of the inverter that is off floats, and after it had been
       discharged the select arc read 9% slower than its table (247 ps against 228 ps at 0.1225 ns
       and 13.3 fF). Block-level figures of these two muxes are not quoted: the first ngspice deck
       of ``unripple.blocks.timing`` counted every coupling capacitor twice, since SPEF lists it under
       both nets, and that is mended and tested. Fixed at the cause: each data pin drives only the gates of its own inverter, whose output
       reaches Y through a transmission gate (10 devices, 13 sites), and every inner node is driven
       at all times (73.73 ps driven against 73.80 ps ideal with the sized cells, and every select arc the same after
       any of three histories).
     - Fixed. ``tests/test_characterise.py::test_mux_select_arc_holds_with_a_driven_data_pin``,
       ``::test_mux_select_arc_holds_after_any_history`` (four select arcs, three histories),
       ``unripple timing`` in CI (STA against ngspice on every block's carry-in to
       carry-out, P-ready path and slowest true path at tt, ss and ff), and the ``signoff run``
       arcs of ``mux2i_1``. The same question asked of the slices' A to Y arc, whose CI is held by
       the previous slice, is a listed miss: A opening the gate onto a high CI (``addonel_1``) takes
       0.141 ns against the table's 0.113 ns with CI held by ``inv_1``, and onto a low CI
       (``addoneh_1``) 0.148 ns against 0.132 ns (sized cells) (``test_slice_a_arc_with_a_driven_ci``,
       ``plan:miss:slice_a_arc_driven``).
   * - 4
     - A sizing result's key leaves out the bench and measurement source, the reference point and
       the driver netlist, so a corrected bench reuses old figures beside new ones.
     - Rule for the loop: a result's key holds the hashes of the bench and measurement source, the
       reference slew and load, the driver netlist and the extraction tool's version, and the
       kit's reference results are keyed the same way.
     - ``unripple size`` keys every result, the kit cell's too, that way.
       ``tests/test_size.py::test_changed_bench_source_is_computed_again`` changes the bench's
       hash and finds both the candidate and the kit cell computed again.

Review of the RC and three-corner change
----------------------------------------

Five cases were worked against the change to RC netlists and a third corner, the timing of the
routed block, the comparison with the kit and the sizing loop. They keep the numbers that the plan's review gives them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What was done
     - Status and check
   * - 12
     - Three full-adder processes on a pool of two workers put two of them in series, and at the
       cost of one transient then (a largest step of a tenth of the ramp over windows of 16 ns and
       more) tt and ff alone took about 43 minutes on a loaded 2-core machine, against 20 minutes
       for all of characterisation, before the RC netlists added their own cost (2.3 times at ss).
     - The largest step is now a hundredth of each edge's window, which cut a full-adder
       transient five times with delays within 0.2% and slews within 1.6% (1 ps). The three
       outputs of the full adder share a transient, once SN had its own inverter pair (second
       review, case 2), which takes its transients from 1,470 to 588 a corner. A sweep of more
       than 200 transients is split into processes, so the pool ends together.
     - The README's CI table gives the timed three-corner run. ``signoff run`` arcs at all three
       corners, and the second-simulation tests at their old tolerances, for the changed
       transient.
   * - 13
     - SN of ``fa_1`` was an inverter on the S pin's net, so the load on S (a mux data pin and a
       slice's A) moved SN by 9 to 14% of the arc, and no table can index another output's load.
     - SN follows the sum node through an inverter pair of its own (32 devices). With each output
       in turn at the grid's least and largest load, the delays of the other two move by 1.4% or
       less for A rising with B low and CI high (tt, RC netlist, sized cells). An edge that makes
       a carry with CI low is slower on S and SN when CO is heavily loaded, because CO's wire
       couples to the sum nodes in the layout, so the S and SN tables read fast where CO carries
       much more load than they do. The full adder is the library's only cell with more than one
       output.
     - Fixed for a load on S in the side state that the test runs.
       ``tests/test_characterise.py::test_full_adder_output_delay_ignores_another_output_load``
       on every ordered pair of outputs with A rising, B low and CI high, at the grid's least and
       largest load within 2%, and the ``signoff run`` arcs of ``fa_1``. No test runs the other
       side states.
   * - 14
     - Parallel sizing candidates call ``signoff extract`` with configurations of one name, so they
       share the default report folder ``build/signoff/NAME``, which every call empties first.
     - Each candidate writes a configuration with a name of its own into its run folder, and points
       ``signoff extract --to`` and ``--out`` and ``signoff run --out`` there, with ``-j 1``.
     - ``tests/test_size.py::test_two_candidates_extract_at_once`` extracts two candidates of one
       cell side by side and reads both logs and both netlists.
   * - 15
     - With ``parasitics = "rc"`` for every cell, Magic's resistance extraction is asked for on the
       tap and fill cells, which have no MOS device and can make it fail.
     - The tap and fill cells keep ``"c"`` in their own ``[[cell]]`` entries.
     - ``tests/test_cells.py::test_cells_without_devices_keep_the_capacitance_extraction``, and
       ``signoff extract`` in CI.
   * - 16
     - ``addonel_1`` (Y = !(A & CI)) was paired with the kit's ``and2_1``, whose arcs have the
       opposite sense, so an edge-by-edge comparison sets a falling output beside a rising one.
     - Pairs are chosen by function. ``addonel_1`` goes beside ``nand2_1`` with CI on B, and
       ``addoneh_1`` beside ``and2b_1`` with CI on A_N, A on B and Y on X, as each description's
       ``kit`` and ``kit_pins`` state. The comparison checks that both cells give the same value on
       every paired output for every legal input before it measures them, and the bench checks
       each cell's output levels in every leakage state.
     - ``tests/test_compare.py::test_pair_of_opposite_sense_stops`` (the slice beside ``and2_1``
       must stop), ``::test_swapped_pins_stop``, ``::test_wrong_output_level_fails``, and
       ``::test_slices_share_their_kit_cells_function`` for the pairs in use.

Review of the test block and 64-bit change
------------------------------------------

This case was worked against the plan's budget for the flip-flop, the new adder cells and a
registered test block that holds both 16-bit adders. It keeps the number that the plan's review
gives it. The other cases of that review (17 and 19 to 21) belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What was done
     - Status and check
   * - 18
     - Every ngspice deck of the timing check held the whole block (147 cells of the 16-bit
       adder), and the step took 24 min 49 s of a 2-core CI run. With the conventional adder and
       the register-to-register path, 18 such decks of about 4,000 devices would take about 50
       minutes.
     - Each deck holds one path's cut of the block: the cells on the path, the cells that its nets
       drive, the real drivers of its side inputs, the cone of any input that the start moves too,
       and the loads of every switching cell's outputs, with the routed wires of the nets that
       those cells touch. One deck holds the carry chain, on which every block's carry-in to
       carry-out is measured. Each deck runs with ngspice's relative tolerance at 1e-3. Without
       the loads of the switching cells' outputs, block 4's rising carry read 4.6% slower than in
       the whole block, so the loads stay in.
     - ``tests/test_timing.py::test_path_deck_agrees_with_the_whole_block_deck`` (block 4's carry-in
       to carry-out at tt, both edges, within 1%), the cut's own tests on small netlists, and the
       README's table of every compared path at tt from both kinds of deck. The README's CI table
       gives the step's time from a timed 2-core run.

Routing probe
-------------

A probe outside the project placed and routed a 72-instance netlist of these cells. It routed with
no router violation and matched in LVS, but failed DRC on two causes that lie in the cells' views.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What was done
     - Status and check
   * - 1
     - The LEFs left out every mcon cut, so the router dropped its access mcon 0.015 um from a
       cell's own mcon, where 0.19 um is needed (KLayout ct.2, Magic mcon.2), on CI of both slices,
       X of ``buf_2`` and A1 of ``mux2i_1``.
     - Every mcon of a cell, the rail contacts included, is written into its LEF as an obstruction
       on the mcon layer. The 16-bit block routed from the views before this change fails the
       routed check on mcon.2 (8 places in Magic) and ct.2 (4 in KLayout), and passes with it.
     - Fixed. ``tests/test_cells.py::test_every_cut_is_under_a_lef_shape`` on every cell, and the
       ``signoff run`` routed check of the 16-bit block.
   * - 2
     - The N-well stopped at the cell's side while a PMOS diffusion lies 0.15 um inside it, so at
       the end of a row the 0.18 um N-well enclosure of the diffusion failed.
     - The N-well of every cell runs 0.19 um past both sides, as the kit's cells carry it, rather
       than end caps in the flow, so that the rule holds at any row end without another cell. The
       extracted netlists keep their devices, and only the split of capacitance between VNB and
       VPB moves.
     - Fixed. ``tests/test_cells.py::test_nwell_encloses_every_pmos_diffusion_at_a_row_end`` on
       every cell, and the ``signoff run`` drc and routed checks.

Claims narrowed
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What was done
     - Status and check
   * - 1
     - Three claims held under fewer conditions than stated: full-adder output independence, slice
       pin capacitance, the corners as a range.
     - Narrowed in the README, cases 2 and 13, and the characteriser's ``transients``.
     - Documents only; the cells and Liberty files stay.
