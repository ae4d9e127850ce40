Design review
=============

This table carries the findings of the design review of the architecture (rows 1 to 11), the cases of the second review of the plan (rows S1 to S5), the review of the second output-stage topology (rows T1 to T5, added as their parts are built) faults found by our own probes (rows P1 and up), the review of the register plan (rows R1 to R5) and of the lead-gate stage (rows L1 to L5), the review of the views as a chip team adopting the library would use them (rows V1 and up), the findings from the drawn inverter and NAND2 (rows F1 to F3) and from the drawn registers (rows F4 to F8), and the review of the redrawn register core (rows C1 to C3). Each row names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the release step that will cover it, and its open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - A deleted parallel PMOS still creeps up to 0.88 to 0.95 VDD unloaded, so a settled high level does not show it.
     - high
     - Levels are taken at DC with 10 uA drawn from the output when high and pushed in when low (limits 0.95 and 0.05 VDD).
     - Fault ``pmos_deleted`` in ``signoff run`` on 255c6c7, caught by spec:dfrbp_4_high at -0.206 (tt) and -0.201 (ss) VDD, with the clean sf_dfrbp_4 at 0.9985 (tt) and 0.9976 (ss) VDD. ``test_register_high_level_against_mpp`` in ``tests/hand/test_register.py`` holds the clean level within 20 percent of the drop of 10 uA through XMPP alone. The levels bench in ``signoff run`` on f2e23db reads sf_inv_4 at 0.9979 (tt) and 0.9966 (ss) VDD high and 0.0016 and 0.0026 VDD low, and at tt both levels agree within 0.2 percent with 10 uA through MPP or MPD alone and the extracted wiring (``tests/hand/test_hand.py``).
   * - 2
     - The band fault never reaches DRC, because the geometry core refuses a band 0.10 um short of a side and a stopped build is no catch.
     - high
     - The fault moves the band in the built GDS of sf_row_inv_4, after the core's check. A unit test shows that the core refuses the same cell.
     - Fault ``band_off_pitch`` in ``signoff run`` (caught by drc of sf_row_inv_4, rule M2.b at x = 160.05); ``band_off_pitch_is_refused`` in ``crates/sfcells/tests/frame.rs``.
   * - 3
     - The delay bench rewards a sizing that loses in cascades (ring 0.3 to 26 percent slower than the twin ring).
     - high
     - The sizing study weighs every load, the time to 90 percent, the ring period and the receiver delay together, on extracted layouts, with the ring as a constraint of its picker.
     - ``python3 study/output_stage/run.py`` (``study/output_stage/results.csv``, ``doc/sizing.md``): 134 grid points on the first drawing of the stage (5433e29) and 103 on the redrawn one (f2e23db), with the ring, t90 and receiver delay of each. ``signoff run`` on f2e23db: t90 ratio 0.55 to 0.66 at every load and corner, ring 27.4 percent (tt) and 27.0 percent (ss) faster than the twin's, receiver delay 16 to 31 percent shorter than the twin's.
   * - 4
     - x = 40.000 is not the axis of most pads' core pins, so a cell beside an IOPadInOut has an open input.
     - medium
     - The pad-side pin is symmetric about x = 40.000 and covers the Metal2 p2c of sg13g2_IOPadIn (39.830 to 40.120, read from the kit's LEF) in N and FN. Only IOPadIn abuts directly.
     - ``pad_pin_covers_p2c_in_both_orientations`` in ``crates/sfcells/tests/frame.rs``; ring-segment LVS in release step 5.
   * - 5
     - Reading every pad macro's width stops the build, because the corner and filler macros differ.
     - medium
     - The width is read from the macros of CLASS PAD INPUT, OUTPUT, INOUT and POWER only, which must all agree.
     - Unit tests in ``crates/sfgeom/src/kitlef.rs`` on the kit's LEF (80.000 um) and on ``tests/cases/pads_disagree.lef`` and ``pads_missing.lef``, which must fail.
   * - 6
     - A cell that draws pSD across a side beside one that keeps half of pSD_b leaves 0.155 um, and pSD.b fails.
     - medium
     - On each fixed y range every cell draws the layer from side to side. Elsewhere a shape keeps half of its layer's spacing from both sides.
     - ``psd_short_of_the_side_on_a_fixed_range_is_refused`` and ``half_spacing_is_the_limit`` in ``crates/sfcells/tests/frame.rs``; DRC of the four abutment rows in ``signoff run``.
   * - 7
     - The frame bench cannot measure band resistance on a capacitance-only extraction, and the standby current of sf_tap and sf_fill is exactly zero.
     - medium
     - ``benches/frame.py`` computes the end-to-end resistance from the drawn GDS and the kit's sheet resistances (limit 2.0 ohm).
     - ``tests/test_frame_bench.py``: hand value 2.747 ohm a layer and 1.373 ohm for both within 5 percent, bands just past and just under the limit, a missing band. Signoff runs it as the post script of ``benches/frame.sp``, which holds both cells, and reads 1.3733 ohm for every band at tt and ss.
   * - 8
     - The ring segment fails LVS on the kit pad as shipped (an rppd in the CDL, shorted grounds in the SPICE view).
     - medium
     - The segment's schematic instances the pads from the SPICE view in its own port order, with vss, iovss and our VSS on one net.
     - Release step 5: signoff run on the one-pad segment.
   * - 9
     - The rule name M2_b does not exist in the kit's rule file.
     - low
     - Rule names follow the kit's file (Mn_b, V1_a, Vn_a and so on), and a missing name stops the build with its name.
     - ``missing_rule_names_itself`` and the garbled-file tests in ``crates/sfgeom/src/rules.rs``.
   * - 10
     - The all-pairs abutment row cannot be signed off inside CI (4n^2 + 1 cells).
     - high
     - One short row per cell (sf_fill N, X N, X N, X FN, X N, sf_fill FN), signed off as a cell of its own.
     - DRC and LVS of sf_row_inv_4, sf_row_inv_4_cmos, sf_row_tap and sf_row_fill in ``signoff run``; step times in the README.
   * - 11
     - No sizing makes the NCMOS ring faster than the CMOS ring.
     - medium
     - The ring row binds at no slower than the twin, and the paper's figure is a stretch row. The study tries the second topology, in which an NCMOS stage drives an NCMOS stage with XMPP off A.
     - ``study/output_stage/run.py``: on the first drawing, 84 of the 86 tail, split, control and chain points have a faster ring than the twin, and no first-topology point has. On the redrawn stage, 87 of the 89 tail, split and control points have. ``benches/ring.sp`` in ``signoff run`` on f2e23db: 27.4 percent (tt) and 27.0 percent (ss), so ``sfcells:spec:ring_speedup*`` stays removed. The paper's 37.7 percent is not reached.
   * - S1
     - The twin's PMOS/NMOS split was left open, so a badly split twin inflates the speed-up and eases the time-to-90-percent limit.
     - high
     - Every twin is the split with the least average delay, chosen by a listed sweep of splits and finger rules that is committed with the study. The NCMOS cell is then solved to the twin's input capacitance.
     - ``study/output_stage/run.py`` on extracted layouts: twelve splits of 7.36 um in two finger rules on the first drawing, six splits with the fewest fingers on the redrawn stage (f2e23db), and the same six splits in every finger count of XMPP and XMPD that the rows allow (17 drawn, results of 234a3bb). The twin is XMPP 4.48 um in two fingers and XMPD 2.88 um in one, the fastest option at both corners (658.9 ps at 1.0 pF and tt, 15.07 fF). ``study/output_stage/nand2.py``: five splits of 7.36 um on each input in three finger options for the NAND2 twin, fastest at XMPPA and XMPPB 3.76 um in two fingers over XMPDA and XMPDB 3.60 um in one (834.0 and 840.0 ps on A and B at 1.0 pF and tt), with slower splits on both sides (``doc/sizing.md``).
   * - S2
     - Wide metal beside a neighbour's narrow metal can break the wide-metal spacing in a pair that no row tests.
     - medium
     - Every metal shape that does not cross a side keeps half of the layer's largest spacing, wide-metal rules included (0.30 um for Metal1 to Metal3).
     - ``half_spacing_is_the_limit`` and ``wide_metal_keeps_half_the_wide_spacing`` in ``crates/sfcells/tests/frame.rs``.
   * - S3
     - The NWell ends 0.60 um under the core edge, and a core row against that edge brings its NWell up to it.
     - medium
     - The kit's cells overhang their edge by 0.39 um, so 21.72 um would still fail. The NWell top is 21.30 um and the ntap strip was lowered with it (``doc/frame.md``).
     - ``tests/edge/core_edge.py``: kit DRC of assemblies with kit cells against the core edge, upright and rotated, with a control at 22.08 um that must fail.
   * - S4
     - Switching power is never measured, so a pull-up that conducts with the pull-down on every falling edge goes unseen.
     - medium
     - The delay and clk2q benches will print the supply energy per output cycle at every load beside the twin and the stock cell, and the sizing study will weigh it.
     - The delay bench in ``signoff run`` prints the energy per output cycle of sf_inv_4, its twin and sg13g2_inv_4 from each cell's own supply at 0.3, 0.5 and 1.0 pF, tt and ss. On f2e23db sf_inv_4 draws 0.067 to 0.083 pJ (tt) and 0.055 to 0.068 pJ (ss) a cycle more than the twin, and the study holds the energy-delay rows as constraints. The twin's figure agrees with the load's and its own charge within 1 percent (``tests/hand/test_hand.py``). The clk2q part stays open as ``miss:energy_per_cycle``.
   * - S5
     - Nothing checks that the register twin's output stage has the same input capacitance, and a small twin flatters every register ratio.
     - medium
     - The clk2q bench will measure both output stages' input capacitance by charge over swing at the internal node and hold the ratio to 0.95 to 1.05.
     - Release step 3; open as ``miss:register_stage_cin``.
   * - T1
     - With MPP behind H, a cell without the pull-up still gains, so no figure showed what the NMOS pull-up adds.
     - high
     - The twin of every topology is the one-stage CMOS inverter on A at equal input capacitance. The study builds the candidate without XMPU (its control) on extracted layout, and the chosen point must be faster than its control at every load and corner.
     - ``study/output_stage/run.py``: the controls of the six best candidates. On the first drawing five were slower than their controls at 0.3 pF and ss and were passed over, and the Cin-matched control topology was faster still at 0.3 pF. On the redrawn stage the chosen point gains 5.3 to 10.8 percent over its own control and is faster than the best control point of the grid at every load and corner (``doc/sizing.md``). The NAND2 study applies the same rule on both inputs. Its chosen point gains 2.4 to 12.2 percent over its own control, and four of its six candidates with controls were passed over (row P7).
   * - T2
     - A register twin sized to the NCMOS stage's input capacitance shrinks when MPP leaves that input, so the register ratios pass by accounting.
     - medium
     - A register's stage input capacitance is fixed by its twin's sweep, and the NCMOS stage gets the same value.
     - Release step 3, with the registers; open as ``miss:register_stage_cin``.
   * - T3
     - The energy-delay rule had no figure and no limit, and its margin at 0.3 pF is small.
     - medium
     - The delay bench prints ``inv_edp_ratio`` (energy per cycle times average delay over the twin's) at every load and corner. Rows inv_edp_0p3, inv_edp_0p5 and inv_edp_1p0 hold it to at most 1.0. The 0.5 and 1.0 pF rows bind in ``signoff/sfcells.toml``. The locked pending list takes no new spec rows, so the 0.3 pF row, which the chosen point misses, is a printed row there, and ``tests/hand/test_edp.py`` binds all three on the sign-off runs in ``make check``.
     - ``signoff run`` and ``tests/hand/test_edp.py`` on f2e23db: 0.989, 0.816 and 0.693 at tt, 0.995, 0.821 and 0.697 at ss at 0.3, 0.5 and 1.0 pF, so all three rows bind in ``signoff/sfcells.toml`` and ``miss:inv_edp_0p3`` was removed. The first study's pick missed the 0.3 pF row (1.113 at tt, 1.124 at ss). The study held all three rows as constraints, and three points of the redrawn grid meet them (``doc/sizing.md``). The delay bench prints ``nand2_edp_ratio``, the worse of the two inputs, and nand2_edp_0p5 and nand2_edp_1p0 bind in ``signoff/sfcells.toml`` (0.857 and 0.715 at tt, 0.868 and 0.721 at ss on fb85f12). No point of the NAND2 study meets the 0.3 pF row (1.035 at best), so nand2_edp_0p3 is printed there and bound by ``tests/hand/test_edp.py``, listed as ``miss:nand2_edp_0p3`` (1.066 at tt and 1.085 at ss).
   * - T4
     - G also drives the H inverter, so a gate-contact fault could leave XMPU's gate on G through poly run on to another device and pass LVS.
     - medium
     - XMPU has a gate bar of its own that touches no other device and joins G only through its contacts. The fault patch removes every contact on that bar.
     - Fault ``pullup_gate_contact_cut`` on the redrawn sf_inv_4, caught by lvs in ``signoff run``; ``pull_up_gate_touches_no_other_device`` in ``crates/sfcells/tests/output_stage.rs`` checks every topology with a pull-up. The same patch is planted as ``nand2_pullup_gate_contact_cut`` and caught by lvs of sf_nand2_4, and ``nand2_pull_up_gate_touches_no_other_device`` checks the NAND2.
   * - T5
     - With Y low, XMPU, XMPP, the H inverter and the pre-driver leak together, and at ss the leakage row fails once MPP is large.
     - low
     - Leakage at both corners and the energy-delay rows are constraints of the study.
     - ``study/output_stage/results.csv`` (``leak_ratio_*``): on the first drawing 34 grid points (25 tail, 4 split, 1 control and 4 chain) exceeded 5 at tt or ss, and on the redrawn stage, whose grid ends at XMPP 10 um, none does. ``inv_4_leak`` in ``signoff run`` on f2e23db: 3.41 (tt) and 3.03 (ss). The NAND2 study holds nand2_4_leak as a constraint (``study/output_stage/nand2_results.csv``, no point over 3), and ``signoff run`` on fb85f12 reads 1.95 (tt) and 1.59 (ss).
   * - P1
     - The Metal1 under the Via1 of each core-side pin reached y = 22.345 um, 0.115 um from the VDD rail of a mirrored core row, whose 0.44 um rail reaches 0.22 um across our core edge (M1.b, 0.18 um). Found by the kit DRC of the core-edge assembly.
     - medium
     - The Via1 sits low in the pin, so the Metal1 ends at 22.045 um.
     - ``tests/edge/core_edge.py`` (upright assembly clean after the fix, run by ``make test``).
   * - P2
     - Pin A listed its pad-side and core-side rectangles in one PORT, and TritonRoute printed DRT-6000 ("Macro pin has more than 1 polygon") for every instance, 404 times in the pad-ring example with the abstracts of 90e68f4. Found by placing the abstracts in an OpenROAD block.
     - low
     - The LEF writer groups a pin's rectangles into pieces that overlap or share an edge and writes each piece as a PORT of its own.
     - ``separate_pieces_are_separate_ports``, ``touching_rectangles_stay_one_port``, ``corners_alone_do_not_join`` and ``a_bridge_joins_pieces_in_any_order`` in ``crates/sfgeom/src/lefout.rs``; ``make example`` fails on any DRT-6000 line and reports 404 with the abstracts of 90e68f4 (``python3 examples/padring/run.py --lef DIR``).
   * - P3
     - The LEF declared ``SYMMETRY Y``, so a placer could not rotate the cells for the left, right and top sides of the die, where the frame has the row rotated.
     - low
     - The LEF declares ``SYMMETRY X Y R90`` as the kit's pad macros do, and ``doc/frame.md`` lists the two orientations that are legal on each side.
     - ``symmetry_allows_every_side_of_the_die`` in ``crates/sfgeom/src/lefout.rs``; ``make example`` places cells on all four sides in all eight orientations and checks that each pad-side A meets its pad's p2c.
   * - P4
     - The Metal3 bands touch neither the pads' supply rings nor the core rails, so a block had no documented way to feed them.
     - medium
     - ``examples/padring`` joins them to a core grid with pdngen: straps at the 80 um pad pitch, and one macro grid per pair of sides that connects Metal3 to the crossing TopMetal1 or TopMetal2 strap.
     - ``make example`` (run by ``make test``), which fails on any PDN warning, any via that pdngen could not place, and any cell whose VDD or VSS band takes no via.
   * - P5
     - The gain over sg13g2_inv_4 compares our RC netlist with the kit cell's netlist, which sign-off extracts from the kit's layout with capacitance only, and whose input carries 3.2 fF less because it has no pad-to-core riser. Found by reading the cells that sign-off hands the delay bench.
     - low
     - None in the cells. The README's bench table and ``doc/sizing.md`` say which netlist each cell gets, and the delay bench prints the input capacitance of all three cells.
     - Delay bench in ``signoff run`` on f2e23db: Cin 15.00, 14.97 and 12.25 fF at tt for sf_inv_4, the twin and sg13g2_inv_4.
   * - P6
     - The output stage was drawn as a core-row cell, with 1 um fingers in the middle of the row, one cut at each layer change and 0.29 um Metal1 straps to the bands. Solved from sign-off's RC netlists on 507ef22, 28 to 35 ohm lay between the Y pin and the output devices of both inverters, and 14 ohm between XMPU and the VDD port. Found in the RC netlist of the first layout, with the wiring solve that the level hand checks use.
     - medium
     - The output devices take one or two fingers (the fewest that the row allows where that is more), with their rails on Metal1 straight to the tap strips and XMPU beside XMPD on the same Metal2 strap. Each end column of Y holds two contact columns and two Via1 columns, a wide Y column carries Y across the VDD band on Metal1, and a row of eight Via1 cuts joins it to a 3.16 um pin. ``benches/paths.py`` solves every path from the RC netlist.
     - ``tests/hand/test_output_paths.py`` after ``signoff run`` in ``make check``: every Y path at most 5 ohm and every supply path at most 10 ohm, for sf_inv_4 and its twin (worst 3.42 and 4.27 ohm on f2e23db, values in ``doc/sizing.md``) and for sf_nand2_4 and its twin (worst 3.13 and 4.53 ohm on fb85f12, the series pull-down taken as one device), and the twin's XMPD Y path against a hand calculation from the drawn cuts and the kit's sheet and cut resistances. ``tests/test_paths.py`` for the solve and the limits. ``output_devices_take_one_or_two_fingers_with_two_contacts`` and ``y_column_holds_the_pin_row_and_crosses_the_band_on_metal1`` in ``crates/sfcells/tests/output_stage.rs``.
   * - P7
     - In the NAND2 the pull-up earns little. The chosen sf_nand2_4 beats its own control without XMPU by only 2.4 percent on B at 0.3 pF and ss, four of the six NAND2 candidates whose controls ran were slower than them there, and the control of the XMPP 10 um point (no XMPU) gains 16.2, 26.3 and 34.4 percent over the twin at tt, more than the chosen point at every load and more than every point with XMPU at 0.3 and 0.5 pF. Found by the controls of the NAND2 study.
     - medium
     - None in this issue. The architecture asks for an NMOS pull-up in every NCMOS cell, and the chosen point meets the rule that it beat its own control at every load and corner. The causes we take (XMPU's gate load on G, and XMPU fighting the series pull-down until G falls) are reasoned, not simulated apart. Dropping XMPU from the NAND2, or giving it a topology of its own, is a change to the architecture and needs its review first.
     - ``study/output_stage/nand2_results.csv`` (control rows and ``control_gain_pct``); ``doc/sizing.md``, The NAND2.
   * - P8
     - The Metal1 under the Via1 of each B drop of the first NAND2 drawing held 0.088 square micrometres with the B gate bar, under M1.d (0.09). Found by the kit DRC in ``signoff run``.
     - low
     - The drop's Metal1 is grown upwards to the least area that M1.d allows, computed from the kit's rule.
     - drc of sf_nand2_4, sf_nand2_4_cmos and their rows in ``signoff run`` on fb85f12.
   * - P9
     - The first drawing of a two-input row in two fingers mirrored the twin's PMOS pair (A B B A), so that its fingers lined up with a mirrored stack. That left B of the pair on the middle column of Y alone, without the second contact column of an end, and its Y path read 7.37 ohm against the limit of 5 in ``signoff run`` on the NAND2 pick of that drawing (3c7b99d). Found by ``tests/hand/test_output_paths.py``.
     - medium
     - A parallel pair keeps A's fingers first (A A B B), so that each input has an end column of Y, and only a series stack in two fingers is mirrored. A pair in two fingers over a stack in two fingers would put a B finger in line with an A finger, and the generator refuses it (the study lists it as not drawn). The NAND2 study was run again on the corrected generator.
     - ``tests/hand/test_output_paths.py`` on 234a3bb (twin's XMPPA and XMPPB 3.60 and 3.49 ohm); ``nand2_rows_in_two_fingers_keep_a_and_b_apart`` and ``nand2_stacks_are_refused_when_they_cannot_be_drawn`` in ``crates/sfcells/tests/output_stage.rs``; ``test_twin_pair_in_two_fingers_over_a_two_finger_stack_is_refused`` in ``tests/test_nand2_study.py``.
   * - V1
     - The LEF abstracts carried no antenna areas. sf_inv_4's Y, routed 1.1 mm on Metal3 to an sg13g2_inv_1 in the pad-ring example, failed ``check_antennas`` on its global route with a cumulative ratio of 461 on Metal3 against 200 at core_far's A, with the abstracts of 50ab6c1.
     - high
     - The geometry core traces each signal pin's net through the drawn shapes and the LEF writer gives inputs ANTENNAGATEAREA (GatPoly over Activ) and outputs ANTENNADIFFAREA (source and drain diffusion), on Metal1 as in the kit's LEF. The build stops on an input that reaches no gate or an output that reaches no diffusion.
     - Unit tests in ``crates/sfgeom/src/antenna.rs`` and ``lefout.rs`` (one gate, two gates, a drain, a supply pin, a pin that reaches nothing); ``tests/test_lef_antennas.py`` (every input against W x L of its schematic devices within 1 percent); ``tests/hand/test_antenna.py`` (every output against Magic's extracted ad and as, which agree to the fourth decimal on 49d1fe8); ``check_antennas`` in ``make example``, with ``tests/test_padring.py`` on a report with one violation, a garbled report and a missing one.
   * - V2
     - sf_tap.v and sf_fill.v had no timescale and the inverters had 1ns/1ps, so Verilator stopped with TIMESCALEMOD when a frame cell was read before a model with a timescale.
     - medium
     - Every model has ``timescale 1ns/10ps`` and ``celldefine``, as the kit's models do.
     - ``tests/test_models.py``: iverilog and ``verilator --lint-only`` on every model with the frame cells first, and ``tests/cases/model_no_timescale.v`` read first, which both tools must refuse.
   * - V3
     - ``sfkit.lef_sizes`` left out a macro it could not find, so a caller that asked for a missing cell compared its boundary with a size of zero.
     - low
     - ``lef_sizes`` refuses a missing macro with its name, and the core-edge assemblies no longer supply a default.
     - ``test_absent_macro_is_named`` in ``tests/test_kit.py``.
   * - V4
     - Every delay and ring run simulated twice, because the decks called ``run`` in their ``.control`` block and ``ngspice -b`` then carried out the netlist's ``.tran`` again. Each measure was printed twice and half of the bench time was spent for nothing.
     - medium
     - The delay and ring decks keep only ``set num_threads=1`` in their ``.control`` block, and the frame deck gains it. Every figure of ``report.json`` was identical in two runs of ``signoff run`` on the tree of 50ab6c1 and two on the same tree with the new decks (eight cores).
     - ``tests/test_decks.py`` (the number of analyses that ``ngspice -b`` makes of every bench deck, with ``tests/cases/deck_runs_twice.sp`` and a missing deck, which must fail, and the rule itself against real ngspice runs); ``test_every_bench_run_simulates_once`` in ``tests/hand/test_hand.py`` on the logs of ``signoff run``.
   * - V5
     - The frame bench took the one top cell of a GDS whatever its name, so a GDS of another cell at the expected path was measured. Found by a seeded draw of 80 mutants, which also left alive a slew scaled by 2, the ring's high level taken as a product with VDD, and the picker's gain over its control scaled by 2.
     - medium
     - The frame bench refuses a GDS without a top cell of the requested name. The slews and the ring levels are measured again from the waveform of a second simulation, and the gain over the control is worked out again from the study's tables. Four of five mutated bounds of the LEF reader in ``benches/frame.py`` are equivalent, because they differ only when the pair of tokens is the last of the file, where the original sets a value that is never read.
     - ``test_gds_of_another_cell_fails`` in ``tests/test_frame_bench.py``; ``test_slews_against_the_waveform`` and ``test_ring_swing_against_the_waveform`` in ``tests/hand/test_hand.py``; ``test_gain_over_control_of_the_chosen_point`` in ``tests/hand/test_study.py``; ``test_lef_cut_after_the_macro_name`` for the fifth bound.
   * - V6
     - The README claimed equal input capacitance at RESET_B of sf_dfrbp_4, which carries 25.1 against 14.4 fF at tt.
     - low
     - The README names each twin's capacitance row and RESET_B's figures.
     - ``signoff run`` on 24bfddb (sizing note, The redrawn registers in sign-off).

   * - F1
     - The fewest-finger rule drew the twin's 4.48 um PMOS in one finger. The kit's model gives it 1.4 percent less current than two fingers of 2.24 um, so part of the inverter's speed-up was the twin's handicap, and the register twin is drawn by the same generator.
     - high
     - Finger count is a study axis for every output device of the cell and of its twin alike (one or two fingers, each with two contacts, or the fewest that the row allows where that is more). Each twin is drawn at its fastest option. The generator draws a series stack in two fingers (A B B A, its middle columns joined on Metal2 under the row). ``study/output_stage/fingers_dc.sp`` shows why the counts differ by type: two PMOS fingers of 2.24 um give 1.4 percent more current than one of 4.48 um, and two NMOS fingers of 1.44 um 5.6 percent less than one of 2.88 um.
     - ``study/output_stage/results.csv`` and ``nand2_results.csv`` with the finger axis, tables in ``doc/sizing.md``. Both twins now have their PMOS in two fingers and their NMOS in one: sf_inv_4_cmos is 0.5 percent faster at 1.0 pF and tt (658.9 against 662.5 ps) and 1.0 percent at ss, the NAND2 twin 0.7 and 1.2 percent. ``signoff run`` on 234a3bb: inverter speed-ups 15.7, 25.4 and 33.4 percent at tt (15.1, 24.8 and 32.7 at ss), NAND2 10.0, 20.7 and 29.3 (9.2, 19.9 and 28.6), every speed-up row met. The inverter's energy-delay row at 0.3 pF, met before, reads 1.005 at ss and is listed as miss:inv_edp_0p3.
   * - F2
     - The inverter's pick (pre-driver n/p 0.50) sat on the top edge of its axis and the NAND2's pick on the edges of four axes, so the optimum could lie outside the grid.
     - medium
     - n/p 0.60, 0.70 and 0.85 were run at the inverter's chosen sizes, and one step past each edge of each NAND2 pick, every point with its control.
     - ``study/output_stage/results.csv``: worst speed-up 15.06 percent at n/p 0.50, falling to 14.69, 14.20 and 12.95. ``nand2_results.csv``: the pick moved to XMPU 4, XMPP 8, share 0.65, n/p 1.0, and the steps past its edges (XMPU 6, share 0.75 with the stack in two fingers) read 8.45 and 6.46 percent against 9.23. Tables in ``doc/sizing.md``.
   * - F3
     - In sf_nand2_4 the NMOS pull-up earns little. Against the twin drawn at its best, the chosen point beats its own control by 0.24 percent at the worst (B, 0.3 pF, ss), and the points with XMPU 6 or XMPP 10 are slower than their controls.
     - high
     - None yet. A NAND2 topology in which the pull-up earns its place needs a change to the architecture and its own review, after the register. Until then the speed-up rows stand as measured. The same finding on the first NAND2 study is row P7.
     - ``study/output_stage/nand2_results.csv`` (control rows and ``control_gain_pct``); ``doc/sizing.md``, NAND2 results.
   * - F4
     - sf_dfrbp_4 at the probe's first point gains 3.8, 5.6 and 9.1 percent over the twin at 0.3, 0.5 and 1.0 pF (tt) and 2.9, 4.6 and 8.1 percent (ss), not the probe's 15 to 21. The drawn core is slow (the twin at 1.0 pF and tt 819 ps against the probe's 430, our schematics 568), and XMPU drives against XMPD for about 470 ps, from G rising until S falls. That fight raises the energy per cycle to 5.07 pJ against the twin's 1.85 at 1.0 pF.
     - high
     - None in this issue: the three speed-up rows stay pending with these values. The register stage study must keep XMPD off while G is high or take S earlier, and the core's path is part of it.
     - The clk2q bench in ``signoff run`` on 3c479db; the schematic run and the waveform run named in ``doc/sizing.md``, "CLK to Q, reset and hazards".
   * - F5
     - The NAND3 of the lead-gate stage changes the register's constraints. Setup is 331 ps (tt) and 531 ps (ss) against the twin's 261 and 415, 1.27 and 1.28 times, not the probe's 1.10. sf_dfrbp_4 still takes D with RESET_B released 113 ps (tt) and 199 ps (ss) after CLK, where the twin holds from 14 and 87 ps. The RESET_B pin is 20.6 fF against 8.1 fF.
     - medium
     - None yet: the characteriser's setup and removal searches will write these, and the register study weighs them (stretch row dfrbp_4_setup_ratio prints the ratio against the probe's 1.10).
     - The setup bench in ``signoff run`` on 3c479db, held to a finer bisection of the same deck in ``tests/hand/test_clk2q.py``; the removal sweep of the hazard bench; the pin charges of the clk2q bench, held to gate area and wiring in ``tests/hand/test_clk2q.py``.
   * - F6
     - At ss and 1.0 pF the clk2q deck stopped with 'timestep too small' at the source's CLK edge at 75 ns with a largest step of 20 ps, and did so with only the CLK drivers (two sg13g2_inv_1) in the circuit.
     - low
     - The clk2q deck takes a largest step of 25 ps, with which every run ends. The other decks keep 20 ps and end at both corners.
     - The clk2q bench in ``signoff run`` on 3c479db, six runs at tt and ss.
   * - F7
     - A chip team that needs a flop to drive 1 pF would otherwise place sg13g2_dfrbp_1 followed by sg13g2_buf_8, and on the first core that pair (589 ps at 1.0 pF and tt, kit schematics) was faster than sf_dfrbp_4 (745 ps extracted), 1.26 times at tt and 1.31 at ss.
     - high
     - The core was redrawn (rows F8 and C1 to C3). The clk2q bench simulates the kit pairs sg13g2_dfrbp_1 with sg13g2_buf_8 and sg13g2_dfrbp_2 with sg13g2_buf_16 from the kit's schematic netlists, driven as our registers are, and the own row dff_pair_1p0 binds sf_dfrbp_4 at 1.0 pF to at most 1.0 of the first pair. The pairs carry no wiring, which favours the kit, and the row's text says so.
     - ``signoff run`` on 24bfddb: dff_pair_1p0 reads 0.500 (tt) and 0.492 (ss), met; against sg13g2_dfrbp_2 with sg13g2_buf_16 0.625 and 0.620. On 13d7241 (the clk2q deck of this issue) it read 1.264 and 1.308. ``test_kit_pair_against_an_own_deck`` in ``tests/hand/test_clk2q.py`` holds both pairs' delays within 2 percent to a deck of its own on the kit netlists.
   * - F8
     - The first core's slave read the storage node m1, which only the 0.42 um keeper holds, through 0.42 um gates, S sat two inverters behind the slave node, and each of the 32 devices had its own active. The twin took 570 ps on the schematic and 818 ps extracted at 1.0 pF and tt.
     - high
     - The slave reads m2, S and Q_N are one inverter on sb, and the gates, the master's forward gate, the S inverter and the clock buffers are sized by listed sweeps. The own row dff_twin_clk2q_1p0 binds the twin at 1.0 pF and tt to at most 500 ps, as the architecture states it.
     - ``study/register_core/sweep.py`` (``sweep_results.csv``, 360 schematic points) and the clock-buffer axis on extracted layouts, in ``doc/sizing.md``, "Sizing the core". ``signoff run`` on 24bfddb: the twin reads 329.8 ps (tt, met) and 514.9 ps (ss, printed). The core sweep and the twin's stage sweep both pick on the upper edge of some axes.
   * - C1
     - RESET_B held low across a rising CLK with D = 1: with the slave reading m2, reset had to raise m1 through two 0.42 um PMOS in series while the slave opened onto the driven m2, and in the review's runs Q_N fell to 0 V for 111 to 217 ps.
     - high
     - The master's input became NAND2(D, RESET_B), so reset holds the master at 0 in both clock phases.
     - The reset-hold case of the clk2q bench (RESET_B low across a rising and a falling CLK, with D = 1 and with D = 0), rows dfrbp_4_reset_hold and dfrbp_4_cmos_reset_hold, at most 0.1 of VDD. On the first core (13d7241) 0.0024 and 0.0007 (tt); in ``signoff run`` on 24bfddb 0.0080 and 0.0037 (tt), 0.0080 and 0.0041 (ss), met at every load. Its post-script tests in ``tests/test_timing.py``.
   * - C2
     - With the slave reading m2, sb carries D and sl its complement, so an inverter on sl would give Q_N = Q and an S taken from sl would give Q = not D.
     - medium
     - S and Q_N are both inverters on sb, which reset holds in either phase through the C1 fix.
     - logic in ``signoff run`` on 24bfddb (Q_N against not Q in every state, tt and ss) and lvs against schematics that name sb as the input of both inverters. The latch-node check of the levels and leakage benches now expects m2 and sb to follow Q.
   * - C3
     - The 500 ps target for the extracted twin was not supported by the figures: the first core lost 251 ps to extraction, and where it went was not known.
     - medium
     - The first release's extraction cost was broken down by net before the redraw. It was capacitance (all capacitors 327 ps, all resistors 8 ps), led by sb, cn, D, sd and S. The core now shares diffusion, ends at the axis, keeps Q_N beside its inverter and fills every other track first. Both rows bind, and the pair's basis is stated beside it.
     - ``study/register_core/breakdown.py`` with ``breakdown_first_release.csv`` and ``breakdown_redrawn.csv`` (extraction cost 247.8 ps before, 28.2 ps after), its tests in ``tests/test_breakdown.py``; the clk2q bench printing schematic and extracted CLK to Q and CLK to S side by side (``doc/sizing.md``, "The redrawn registers in sign-off"); ``test_clk2s_against_an_own_deck`` in ``tests/hand/test_clk2q.py``.
   * - P10
     - The first register core took D straight into the master's transmission gate. D then reached no gate, so the LEF writer stopped the build (an input with no ANTENNAGATEAREA), and the pad-side net would have driven the master node itself.
     - medium
     - D drives an input inverter, whose output passes the master's transmission gate. The forward gate of each latch became an inverter and its clocked keeper a NAND2 with RESET_B, so that reset still clears the holding latch with the stored polarity.
     - The build's antenna trace; ``tests/test_lef_antennas.py`` (D of both registers against W x L of the input inverter); logic in ``signoff run`` on 255c6c7.
   * - R1
     - Reset cleared only the slave: D = 1 clocked in, CLK held high, RESET_B pulsed and released while CLK is high, and the master's keeper still holds 1, so Q returns to 1 with no clock edge.
     - high
     - Both keepers are clocked NAND2 gates with RESET_B. The master's holds while CLK is high and the slave's while CLK is low, so reset clears the latch that holds in either phase and the open one passes the cleared value. S and Q_N are taken from sd, which reset forces through sb, and X = NAND3(cp, m2, RESET_B) holds G low under reset.
     - logic in ``signoff run`` on 255c6c7 (96 steps on Q and Q_N of both registers at tt and ss). The reset case of the clk2q bench in ``signoff run`` on 3c479db: RESET_B low for 4 ns and released with CLK high and with CLK low, at 0.3, 0.5 and 1.0 pF, tt and ss; Q below 0.0004 of VDD at the release and until the next rising CLK, which then takes D = 1, in both registers (rows dfrbp_4_reset and dfrbp_4_cmos_reset, at most 0.1, met). Fault ``master_keeper_reset_deleted`` (the RESET_B PMOS of the master's keeper deleted) in ``.ci/run`` on d3e9284, caught by spec:dfrbp_4_reset at 1.006 to 1.027 of VDD: Q stays at 1 through the reset with CLK high. The post script's tests in ``tests/test_timing.py`` (a reset that leaves Q high at the release, a Q low at the release that was never cleared, a release out of order, a register that takes no D after it, a high Q or G after the release).
   * - R2
     - A bisecting toggle search can skip a failure in the middle of the list, take a voided run as a failure, or pass a Q that stopped toggling.
     - high
     - The search sweeps up the fixed list and stops at the first failure, refines in 1 percent steps, and treats a voided run as an error.
     - Release step 3: the toggle bench and its own tests (a pass above a failure, a stuck Q, a voided run).
   * - R3
     - Matching the stage input capacitance at S alone lets a stage that loads core nodes grow its charge there, and a supply charge counts the shared clock and S buffers.
     - high
     - Each stage is drawn alone as a study cell with every core node it loads as a pin, and its input capacitance is the charge over swing summed over those pins. Setup and the CLK capacitance are printed beside the twin's.
     - Release step 3: the register stage study and the clk2q bench (miss:register_stage_cin until then).
   * - R4
     - A register state left to a DC operating point settles wherever the solver converges, so levels, leakage and row currents can be read in the wrong state or at mid-rail.
     - medium
     - Every register state is set in a transient (a RESET_B pulse, then a CLK edge with D held), with CLK held high and then low. The levels and leakage post script voids a run whose latch node (m1, m2, sl, sb, or net2, net4, net5, net6 of sg13g2_dfrbp_1) lies more than 0.1 VDD from the rail its state gives it, or is missing, and the rows deck stops with an error before it prints a current.
     - The levels, leakage and rows benches in ``signoff run`` on 255c6c7 (every latch node within 6e-5 V of its rail at tt and ss); the state-check tests in ``tests/test_figures.py`` (a node at mid-rail, 0.099 and 0.101 VDD, 0.899 and 0.901 VDD, a node on the wrong rail, a missing and a garbled node).
   * - R5
     - sf_dfrbp_8 on the same core cannot reach 0.7 of sf_dfrbp_4's CLK to Q at 1 pF by doubling its output devices.
     - medium
     - sf_dfrbp_8 keeps the master-slave core and scales the S buffer, the pre-driver and the output devices. sf_dfrbp_4 is never resized to meet the row.
     - Release step 5: dfrbp_8_clk2q_ratio in ``signoff run``.
   * - L1
     - G can fire at the falling CLK edge when D changed while CLK was high and the CLK fall is slow, so XMPU lifts a Q that must stay low.
     - high
     - A falling-edge case at the fastest and slowest CLK slews of the Liberty index and 0.01 pF, at tt and ss, where Q must stay within 10 percent of VDD. If normal slews fail, the NAND3's clock input moves to a node that falls before the master opens.
     - The falling bench in ``signoff run`` on 3c479db, CLK ramps of 0.0186 and 2.5074 ns at the pin, 0.01 pF: with Q = 0 and D rising while CLK is high Q moves by at most 0.0002 of VDD, and with Q = 1 it dips by 0.038 (tt) and 0.034 (ss) of VDD when G falls; the twin 0.0003 (rows dfrbp_4_falling and dfrbp_4_cmos_falling, at most 0.1, met). The NAND3 keeps cp, and the largest clean slew is the index's largest. Still to come: a constraint of the register study.
   * - L2
     - A D edge inside the setup or hold window, or a RESET_B release just after the rising edge, leaves m2 moving while cp is high, so XMPU can fight XMPD with Q held at 0.
     - high
     - The D-arrival, hold and removal sweeps run in both directions at 0.01 and 1.0 pF and both ends of the CLK slew range, and any point where Q should hold but moves by more than 10 percent of VDD fails.
     - The hazard bench in ``signoff run`` on 3c479db: D arriving and leaving with Q = 0 and Q = 1, and RESET_B released, at 16 offsets from -1000 to +2000 ps, 0.01 and 1.0 pF, tt and ss, with CLK through two sg13g2_inv_1. The twin moves Q by at most 0.0013 of VDD (row dfrbp_4_cmos_hazard, met). On the first core sf_dfrbp_4 lifted Q to 0.363 (tt) and 0.356 (ss) of VDD inside its setup window and just past its removal edge. On the redrawn core (``signoff run`` on 24bfddb) it moves Q by at most 0.033 (tt) and 0.030 (ss) of VDD, and the row dfrbp_4_hazard binds. The sweeps did not run at the ends of the CLK slew range, and a fixed list of 16 offsets can step over a narrow window. Release step 4: the characteriser's constraint tests.
   * - L3
     - With CLK high and Q = 1, G follows RESET_B through the NAND3's 0.42 um PMOS and XMPU holds Q up for 0.5 to 0.75 ns, so clear depends on the clock phase.
     - medium
     - Clear is measured in both CLK phases and the slower value goes into Liberty. The RESET_B PMOS of the NAND3 is a study axis.
     - The reset case of the clk2q bench in ``signoff run`` on 3c479db prints the clear delay in both phases: with CLK high sf_dfrbp_4 takes 1122 to 1252 ps (tt) and 1811 to 2014 ps (ss) from 0.3 to 1.0 pF, 4 to 8 percent more than the twin, and G falls 564 ps (tt) and 894 ps (ss) after RESET_B; with CLK low both are within 3 percent of each other. ``tests/hand/test_clk2q.py`` reads both clear delays and the lag of G again from the waveforms of a second run. Still to come: the register study; release step 4: Liberty.
   * - L4
     - sf_dfrbp_8 cannot reach 0.7 of sf_dfrbp_4's CLK to Q by its output stage alone, and doubling the NAND3 grows setup, hold and the window of L1.
     - medium
     - sf_dfrbp_8 also speeds up its clock and S buffers and prints setup, hold and the L1 case.
     - Release step 5: dfrbp_8_clk2q_ratio and the L1 case on sf_dfrbp_8.
   * - L5
     - G pulses on every rising CLK while Q is held at 1, about eight times the twin's energy a clock cycle, and no per-arc energy table holds it.
     - low
     - The CLK pin's internal power in Liberty carries when-conditions on Q. A fourth NAND input on S is a study point.
     - The clk2q bench in ``signoff run`` on 3c479db prints the idle clock energy: with Q held at 1 sf_dfrbp_4 draws 314 fJ a cycle (tt) against the twin's 99 fJ, 3.2 times, and with Q at 0 88 against 63 fJ. Release step 4: the characteriser's energy check; release step 3: the Q-gated variant of the register study.
