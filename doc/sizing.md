# Output-stage studies of sf_inv_4 and sf_nand2_4

sf_inv_4 drives Y through an NCMOS stage in which MPP is driven from inside the cell. A pre-driver (XMPRE, XNPRE) turns A into G. G drives the gate of the NMOS pull-up XMPU and an inverter (XMPH, XNH) that makes H, and H drives the PMOS XMPP that finishes the rising edge. The pull-down XMPD stays on A. A therefore sees only XMPD and the pre-driver, and XMPP can be as large as the tail of the edge needs. Its twin sf_inv_4_cmos is a plain inverter of XMPP and XMPD on A, with the split of least average delay at the same input capacitance.

This note records how the stage was drawn and chosen, first for the inverter and then for the NAND2 (see The NAND2). Every figure comes from layouts drawn by our generator and extracted with wire resistance by `signoff extract`, unless it says otherwise.

## Chosen sizes

Every device has L = 0.13 um. Widths are totals, split into ng fingers of equal width.

| cell | device | model | gate | W (um) | ng |
|---|---|---|---|---|---|
| sf_inv_4 | XMPRE | sg13_lv_pmos | A | 1.86 | 2 |
| sf_inv_4 | XNPRE | sg13_lv_nmos | A | 0.93 | 1 |
| sf_inv_4 | XMPH | sg13_lv_pmos | G | 2.00 | 2 |
| sf_inv_4 | XNH | sg13_lv_nmos | G | 1.00 | 1 |
| sf_inv_4 | XMPU | sg13_lv_nmos | G | 4.00 | 1 |
| sf_inv_4 | XMPP | sg13_lv_pmos | H | 8.00 | 2 |
| sf_inv_4 | XMPD | sg13_lv_nmos | A | 3.48 | 1 |
| sf_inv_4_cmos | XMPP | sg13_lv_pmos | A | 4.48 | 1 |
| sf_inv_4_cmos | XMPD | sg13_lv_nmos | A | 2.88 | 1 |

## Drawing the output path

The output devices are drawn for a 1 pF load by the rules of "Drawing the output path" in the architecture. Each has the fewest fingers that its row allows (4.40 um NMOS, 5.00 um PMOS), and the generator refuses a schematic that asks for more fingers, or for a finger too narrow for two contacts. The pre-driver and the H inverter keep fingers near 1 um.

- XMPD sits right of the A riser with XMPP above it, then comes the Y column, then XMPU, so that XMPU and XMPD share one Metal2 strap. XMPPA of the split topology sits right of XMPP.
- Y takes the end columns of every output device. An end column of Y holds a second column of contacts on active drawn further out, and a 0.70 um strip with two columns of Via1 cuts along its whole length. The rail columns have one contact column each.
- The Y strips of each row land on a Metal2 strap over the row. Both straps join the Y column, 3.16 um of Metal1 and Metal2 joined by an array of Via1 cuts, which carries Y across the VDD band on Metal1 through a gap in the ntap strip. A row of eight Via1 cuts joins the column to a 3.16 um Metal2 pin on the slot above it.
- Rail columns run on Metal1 straight to their tap strips, XMPD down to the ptap strip and XMPP up to the ntap strip. XMPU's drains rise past the empty PMOS row to the ntap strip, widened to 0.60 um above the active.
- A reaches the stage on a Metal1 trunk, G runs over Metal3 to a contact at the left end of XMPU's own poly bar, and H runs over Metal3 to a landing left of the PMOS strap. XMPU's bar touches no other device and joins G only through that one contact, so the pullup_gate_contact_cut fault leaves its gate open.

`benches/paths.py` solves, from the RC netlist that sign-off extracts, the series resistance from the Y port to each output device (its fingers joined) and from each output device to its supply port. tests/hand/test_output_paths.py binds the rule's limits after `signoff run` in `make check`.

| cell | device | Y path before / after (ohm) | supply path before / after (ohm) |
|---|---|---|---|
| sf_inv_4 | XMPU | 32.9 / 2.89 | 14.2 / 4.27 |
| sf_inv_4 | XMPP | 28.2 / 2.22 | 3.22 / 3.57 |
| sf_inv_4 | XMPD | 32.6 / 3.19 | 4.01 / 3.84 |
| sf_inv_4_cmos | XMPP | 33.3 / 2.74 | 3.37 / 3.32 |
| sf_inv_4_cmos | XMPD | 34.9 / 3.42 | 4.51 / 4.22 |
| limit | | 5 | 10 |

"Before" is `signoff run` on 507ef22, the cells of the first study. "After" is `signoff run` on f2e23db. Most of what is left is cuts. On the twin's XMPD, the 16 contacts on its Y column give 1.06 ohm, its 14 Via1 cuts 0.64 ohm and the eight cuts under the pin 1.13 ohm, against 0.50 ohm for the strap and the column together. The same test sums these parts from the drawn GDS and the kit's sheet and cut resistances (the plain style of the kit's Magic extraction rules, 17 ohm a contact, 9 ohm a Via1 cut, 0.110 and 0.088 ohm per square on Metal1 and Metal2) and gets 3.34 ohm against the 3.42 ohm solved from the netlist, inside the 20 percent that it allows.

## Topologies

| topology | pre-driver on A | H inverter on G | XMPU on G | XMPP on | XMPD on | role |
|---|---|---|---|---|---|---|
| first | yes | no | yes | A | A | the first sizing point |
| tail | yes | yes | yes | H | A | the second table of "The output stage" in the architecture |
| control | yes | yes | no | H | A | tail without XMPU, to show what the pull-up adds |
| split | yes | yes | yes | H, and a small XMPPA on A | A | our own choice, see below |
| chain | yes | yes | no | H | H | three-stage tapered CMOS chain, for comparison only |

The split topology keeps a small PMOS on A beside the large XMPP on H. In the tail topology XMPP turns on two gate delays after A falls, and at 0.3 pF those delays are a large share of the edge. A small XMPPA starts the rise with no delay and turns off with A, so it adds nothing to the fight on the falling edge. It costs input charge that MPD and the pre-driver would otherwise have.

## How the study runs

```
python3 study/output_stage/run.py
python3 study/output_stage/plot.py
```

study/output_stage/grid.toml holds the objective, the constraints, the axes and the probes. A point is a pair of schematics (the candidate and the twin). For each point, run.py writes a folder under build/study/output_stage/points with both schematics, a copy of the benches, the limits file and a sign-off configuration (`point.toml`, both cells with `parasitics = "rc"`). In that folder it draws both cells with `sfcells draw`, extracts them with `signoff extract` and runs the delay, ring, levels and leakage benches with `signoff sim ... -j 1`. Each worker runs one point at a time and each run uses one ngspice thread. A folder whose inputs (schematics, decks, post script, limits file and generator binary) are unchanged and whose last run passed is not run again. A point fails when it cannot be drawn or extracted, or when a run printed no figures. A failed point is never counted as a pass or as a zero, and it runs again on the next call.

The figures of a point are those that `benches/figures.py` prints for each run. The picker (study/output_stage/picker.py) reads every row it needs from the limits file and from our own rows in signoff/sfcells.toml, so the study and sign-off use the same limits.

The objective was fixed in grid.toml before the grid was run. The study maximises the worst value of the three speed-up rows over the three loads and both corners. A point must also meet these rows at every load and corner: the t90 ratio, the input capacitance ratio, the gain over sg13g2_inv_4, the ring, the long net, our three energy-delay rows, both output levels and the leakage row (so leakage at ss is a constraint). It must also be faster than its own control, the same schematic without XMPU, at every load and corner. The controls are run for the six best candidates. When no point meets every constraint, the point that misses the fewest row values wins, and a control that was not run or is not slower counts as one more miss. Only the first, tail and split topologies are candidates, and the re-pick ran the tail and split topologies only.

### Twin splits and input charge

The twin was swept again on the redrawn layouts, with the total gate width on A of the first twin (7.36 um) and the output rule of fewest fingers. The twin is the split with the least average delay at 1.0 pF and tt.

| XMPP W (um) | ng | Cin tt (fF) | td_avg 1.0 pF tt (ps) | td_avg 1.0 pF ss (ps) |
|---|---|---|---|---|
| 3.36 | 1 | 15.51 | 706 | 1128 |
| 3.92 | 1 | 15.23 | 669 | 1073 |
| 4.48 | 1 | 14.97 | 662 | 1066 |
| 5.04 | 2 | 14.78 | 687 | 1106 |
| 5.60 | 2 | 14.50 | 769 | 1245 |
| 6.16 | 2 | 14.22 | 971 | 1584 |

The twin stays at XMPP 4.48 um and XMPD 2.88 um, now both in one finger. It is the fastest split at both corners, but 0.9 percent slower at 1.0 pF and tt than the same widths in the first study's drawing (657 ps, with XMPP in two fingers). The difference is in the rise. In DC runs of the kit's model alone (tt, full gate drive, drain swept over the first half of the swing), one 4.48 um PMOS gives 1.4 percent less current than two of 2.24 um, because the model's current per um depends on the width of each device. The twin's input charge also rose, from 14.84 to 14.97 fF. The balanced twin, whose rise and fall are closest (XMPP 5.04 um), is 4 percent slower at 1.0 pF.

The input charge of these splits and two calibration splits of other totals is fitted as 3.72 fF plus 1.809 fF per um of NMOS and 1.356 fF per um of PMOS on A. One probe of each topology then measures what its pre-driver adds on top (0.74 fF for tail, 1.44 fF for split and 0.65 fF for control), and every grid point is solved from that model. Every grid point that ran lands at 0.99 to 1.01 of the twin's input capacitance at both corners.

### Grid

The re-pick ran around the point that the first study chose (tail, XMPU 4, XMPP 6, MPD share 0.70, pre-driver n/p 0.35), which sat on the low edge of that study's XMPU, XMPP and pre-driver axes and on the high edge of its MPD share.

| block | points | axes |
|---|---|---|
| tail | 54 | XMPU 2.5, 4, 6; XMPP 4, 6, 8; MPD share 0.60, 0.70, 0.80; pre-driver n/p 0.25, 0.35 |
| tail (n/p 0.50) | 27 | XMPU 2.5, 4, 6; XMPP 6, 8, 10; MPD share 0.50, 0.60, 0.70; pre-driver n/p 0.50 |
| split | 4 | XMPU 4; XMPP 6, 8; XMPPA 0.8, 1.2; MPD share 0.70; pre-driver n/p 0.35 |
| control | 18 | the first tail block's axes without XMPU |

The H inverter is 0.25 of XMPP (XMPH) and half that (XNH). MPD share is the share of the twin's gate charge on A taken by XMPD. The second tail block was added after the first run of the re-pick grid, with the objective unchanged. That run's pick (XMPU 4, XMPP 8, share 0.60, n/p 0.35) sat on the high edge of XMPP and the low edge of MPD share, and missed only the energy-delay row at 0.3 pF and ss (1.009), which n/p 0.25 had made worse at every point.

Of the 103 grid points, 89 ran in full. 14 (MPD share 0.80 with n/p 0.25, and split with XMPPA 1.2) would have had a pre-driver under the least width and were not drawn. The first study's split block at XMPPA 0.6 would now be refused, because a 0.60 um finger holds one contact. Those rows of results.csv name the reason.

## Results

study/output_stage/results.csv has one row for every point, probe, twin split and control, with every figure of the picker at both corners. It was written by `python3 study/output_stage/run.py` on the tree of f2e23db, in two calls, the second after the n/p 0.50 block went in. The twin table above and every study figure below come from it. frontier.svg plots the worst speed-up of each grid point against its worst t90 ratio, with one colour a topology and the chosen point circled.

Best point of each topology, speed-up in percent at 0.3, 0.5 and 1.0 pF:

| topology | sizes | speed-up tt | speed-up ss | t90 ratio | ring tt / ss (%) | leakage ratio tt / ss | EDP at 0.3 pF tt / ss | misses |
|---|---|---|---|---|---|---|---|---|
| tail (chosen) | XMPU 4, XMPP 8, share 0.60, n/p 0.50 | 16.1, 25.8, 33.7 | 15.8, 25.5, 33.4 | 0.66 | 27.4 / 27.0 | 3.41 / 3.03 | 0.989 / 0.995 | none |
| split | XMPU 4, XMPP 6, XMPPA 0.8, share 0.70, n/p 0.35 | 8.4, 21.4, 31.8 | 7.8, 21.0, 31.5 | 0.77 | 18.6 / 18.0 | 2.91 / 2.53 | 1.124 / 1.144 | 2 |
| control | XMPP 8, share 0.70, n/p 0.35 | 14.5, 23.3, 30.7 | 14.5, 23.4, 30.8 | 0.71 | 29.4 / 29.3 | 2.59 / 2.28 | 0.993 / 0.995 | none (no candidate) |

Three points meet every row, all tail points at MPD share 0.60 and n/p 0.50: XMPU 4 with XMPP 6 or 8, and XMPU 6 with XMPP 6. The chosen point has the best objective of the three. The energy-delay row at 0.3 pF, which no point of the first study met, now holds at all three. The pre-driver's split moves it in one direction. Of the tail points that ran at both n/p 0.25 and 0.35 with the other sizes equal, n/p 0.25 has the larger product at 0.3 pF in all 36 comparisons (18 pairs at two corners), and n/p 0.50 the smaller against 0.35 in all 24. We take the cause to be that a stronger NMOS in the pre-driver turns XMPU off sooner on a falling output, so that XMPU fights XMPD for less time, but this was reasoned and not simulated on its own.

The pull-up now earns its place against the whole control block. The chosen point is faster than its own control at every load and corner, by 5.6, 8.4 and 10.8 percent at tt and 5.3, 7.9 and 10.3 percent at ss. It is also faster than the best control point of the grid at every load. The control still has the better ring (29.4 percent) and long net and less leakage, because it has no XMPU to leak or to load G. Against the balanced twin (XMPP 5.04 um), the chosen point gains 18.5, 28.2 and 36.1 percent at tt (18.3, 27.9 and 35.8 at ss), the comparison of the paper's Table I.

The two split points that were drawn gain 8.3 to 8.4 percent at 0.3 pF and tt, half of the chosen point, and miss the energy-delay row at 0.3 pF (1.12 to 1.21). Their XMPPA takes input charge that XMPD and the pre-driver would otherwise have.

## Before and after in sign-off

sf_inv_4 and sf_inv_4_cmos were redrawn at the chosen point and pass DRC, LVS and logic in `signoff run signoff/sfcells.toml` on f2e23db, with both faults caught. "Before" is `signoff run` on 507ef22, whose cells are those of the first study's pick. Every figure below is sign-off's own, read from build/signoff/sfcells/spec/.

| load (pF) | corner | td_avg sf_inv_4 before / after (ps) | td_avg twin before / after (ps) | sg13g2_inv_4 (ps) | speed-up before / after (%) | t90 ratio before / after | EDP ratio before / after |
|---|---|---|---|---|---|---|---|
| 0.3 | tt | 212.9 / 196.8 | 228.5 / 234.4 | 224.1 | 6.8 / 16.1 | 0.816 / 0.653 | 1.113 / 0.989 |
| 0.5 | tt | 289.0 / 264.8 | 351.0 / 356.9 | 347.9 | 17.7 / 25.8 | 0.755 / 0.594 | 0.910 / 0.816 |
| 1.0 | tt | 484.3 / 439.0 | 656.8 / 662.5 | 657.0 | 26.3 / 33.7 | 0.707 / 0.547 | 0.772 / 0.693 |
| 0.3 | ss | 341.7 / 317.1 | 364.0 / 376.5 | 360.4 | 6.1 / 15.8 | 0.818 / 0.656 | 1.124 / 0.995 |
| 0.5 | ss | 463.3 / 427.5 | 559.7 / 573.7 | 560.1 | 17.2 / 25.5 | 0.754 / 0.596 | 0.916 / 0.821 |
| 1.0 | ss | 776.1 / 710.1 | 1048.5 / 1066.2 | 1058.9 | 26.0 / 33.4 | 0.704 / 0.547 | 0.774 / 0.697 |

| figure | before tt / ss | after tt / ss | limit |
|---|---|---|---|
| gain over sg13g2_inv_4 at 1.0 pF (%) | 26.3 / 26.7 | 33.2 / 32.9 | at least 15 |
| receiver delay at 1.0 pF, sf_inv_4 / twin (ps) | 591 / 775, 960 / 1254 | 539 / 781, 885 / 1272 | |
| energy per cycle at 1.0 pF, sf_inv_4 / twin (pJ) | 1.529 / 1.461, 1.238 / 1.184 | 1.542 / 1.475, 1.250 / 1.195 | |
| energy per cycle at 0.3 pF, sf_inv_4 / twin (pJ) | 0.541 / 0.453, 0.439 / 0.367 | 0.550 / 0.467, 0.447 / 0.379 | |
| Cin sf_inv_4 / twin (fF) | 15.15 / 14.84, 14.68 / 14.35 | 15.00 / 14.97, 14.53 / 14.48 | |
| Cin ratio | 1.021 / 1.023 | 1.002 / 1.004 | 0.95 to 1.05 |
| ring period sf_inv_4 / twin (ps) | 1809 / 2175, 2926 / 3484 | 1607 / 2213, 2617 / 3585 | |
| ring speed-up (%) | 16.8 / 16.0 | 27.4 / 27.0 | at least 0 |
| long net, far-end speed-up (%) | 3.2 / 5.0 | 11.3 / 13.7 | at least 0 (our own row) |
| long net, far-end t90 ratio | 0.871 / 0.848 | 0.743 / 0.706 | |
| high level with 10 uA drawn (VDD) | 0.9971 / 0.9954 | 0.9979 / 0.9966 | at least 0.95 |
| low level with 10 uA pushed in (VDD) | 0.0017 / 0.0028 | 0.0016 / 0.0026 | at most 0.05 |
| standby current sf_inv_4, A low / A high (nA) | 0.29 / 0.45, 1.41 / 3.77 | 0.40 / 0.55, 1.94 / 5.04 | |
| worst-state current over the twin's | 2.81 / 2.21 | 3.41 / 3.03 | at most 5 |

sf_inv_4 got faster at every load, by 7 to 8 percent at 0.3 pF and 8 to 9 percent at 1.0 pF. The twin did not. It got 0.9 to 3.4 percent slower, mostly on the rising edge at an unchanged output slew, for the reason given with the twin table, so a small part of the larger speed-up comes from the twin and most from sf_inv_4. The twin's fall, which XMPD drives through a Y path that dropped from 35 to 3.4 ohm, changed by less than 1 percent at 1.0 pF and grew by about 2 percent at 0.3 pF. The chosen point meets every speed-up row, the t90 ratio at every load, the input capacitance ratio, the gain over sg13g2_inv_4, the ring row, both levels, the leakage row, the long net and all three energy-delay rows, so miss:inv_edp_0p3 was removed and the 0.3 pF row binds in signoff/sfcells.toml. No row that was met before is missed now. Leakage rose from 2.8 to 3.4 times the twin's at tt, with XMPP grown from 6 to 8 um and the pre-driver's NMOS from 0.54 to 0.93 um, and stays under its limit of 5. The paper's figures (25.2, 34.4 and 43.3 percent, and 37.7 percent for the ring) remain stretch rows and are not reached.

## Second simulation

tests/hand/test_study.py compares the study's figures of the chosen point (its own extraction and `signoff sim` runs) with the delay bench of `signoff run`. On f2e23db the average delays of sf_inv_4 and of the twin agree within 0.03 percent at every load and corner, well inside the 2 percent that the test allows, and the speed-ups within 0.01 points.

## Hand checks of the benches

Each bench is checked at 1.0 pF (0.3 pF for the ring) and tt against a hand calculation or a second simulation, by tests/hand/test_hand.py on the runs that sign-off leaves. The device figures come from DC runs of the schematic's device alone with the kit's models. The output levels add the drop of the load current across the extracted wiring of Y and of the supply between the ports and the output devices, which is 7.0 ohm on the NMOS side and 5.8 ohm on the PMOS side of the redrawn cell in `signoff run` on f2e23db (36.6 and 31.4 ohm on the first study's cells). On that run both levels agree with the hand values within 0.2 percent at tt.

The ring misses its hand check of six stage delays of the delay bench, by a factor of 1.36 (sf_inv_4) and 1.57 (twin), because each ring stage is driven by the slow edge of the stage before it while the delay bench drives the cell from an sg13g2_inv_1. It stays listed as miss:ring_period_hand. An open chain of the same stages agrees within 10 percent.

## The NAND2

sf_nand2_4 takes the tail topology that the inverter's study chose. A pre-driver NAND2 turns A and B into G, with XMPREA and XMPREB in parallel and XNPREA (A, at G) over XNPREB (B, at VSS) in series. G drives XMPU and the H inverter, and H drives XMPP. The pull-down is XMPDA (A, at Y) over XMPDB (B, at VSS), as in the kit's sg13g2_nand2_1. The twin sf_nand2_4_cmos is a plain NAND2 of XMPPA and XMPPB in parallel over the same kind of series pull-down, with the split of least delay at the input capacitance of the inverter's twin on each input.

### Chosen sizes

| cell | device | model | gate | W (um) | ng |
|---|---|---|---|---|---|
| sf_nand2_4 | XMPREA, XMPREB | sg13_lv_pmos | A, B | 1.19 each | 1 |
| sf_nand2_4 | XNPREA, XNPREB (series) | sg13_lv_nmos | A, B | 0.59 each | 1 |
| sf_nand2_4 | XMPH | sg13_lv_pmos | G | 1.50 | 2 |
| sf_nand2_4 | XNH | sg13_lv_nmos | G | 0.75 | 1 |
| sf_nand2_4 | XMPU | sg13_lv_nmos | G | 4.00 | 1 |
| sf_nand2_4 | XMPP | sg13_lv_pmos | H | 6.00 | 2 |
| sf_nand2_4 | XMPDA, XMPDB (series) | sg13_lv_nmos | A, B | 4.39 each | 1 |
| sf_nand2_4_cmos | XMPPA, XMPPB | sg13_lv_pmos | A, B | 3.76 each | 1 |
| sf_nand2_4_cmos | XMPDA, XMPDB (series) | sg13_lv_nmos | A, B | 3.60 each | 1 |

### Drawing

The NAND2 is drawn by the same output-stage module and rules as the inverter.

- The two devices of a series stack share one active, the A finger left of the B finger, with one finger a device. A series device is therefore at most 4.40 um wide, and the generator refuses one drawn in two fingers. The parallel PMOS of the twin and of the pre-driver share one active in the same order.
- A's fingers join on the A bar between the rows, as in the inverter. B's fingers join on a second bar just above the NMOS row, so that the two gate nets never share poly.
- B has one pin, on the core side at x = 56.000 in both cells (doc/frame.md). It runs down on Metal1 across the VDD band and on Metal3 under the A trunk, and drops to the B finger of the pull-down and of the pre-driver.
- Solved from the RC netlists of `signoff run` on fb85f12, the worst Y path is 2.90 ohm (sf_nand2_4, XMPU) and 3.13 ohm (twin, the pull-down stack), and the worst supply path 4.53 and 3.80 ohm. `benches/paths.py` takes the series stack as one pull-down, from the Y terminals of XMPDA to the VSS terminals of XMPDB, so the wiring of YN between them is in neither path.

### How the NAND2 study runs

`python3 study/output_stage/nand2.py` runs the inverter's method on the NAND2 from `study/output_stage/nand2.toml`, with the delay, levels and leakage benches (the ring bench holds inverters only). Every point draws and extracts all four logic cells, because the benches instance them all, and takes the committed schematics for the cells it does not study. The objective is the worst NAND2 speed-up row over the loads and corners, each row already the worse of the two inputs. The constraints are the NAND2 rows of t90 ratio, input capacitance, levels and leakage, and our own energy-delay rows nand2_edp_0p3, nand2_edp_0p5 and nand2_edp_1p0. They were fixed in the grid file before the grid ran. The chosen point must be faster than its own control without XMPU on both inputs at every load and corner.

Fewer axes than the inverter's were run, where the inverter's results bound them. XMPU stays at 4 um (the inverter's best of 2.5, 4 and 6 um in the first block), the H inverter at a quarter of XMPP, and the series MPD stays at one finger.

The twin splits keep 7.36 um on each input, the inverter twin's total, so that the NAND2 loads its driver as sf_inv_4 does. The twin is the split with the least delay at 1.0 pF and tt averaged over both inputs.

| XMPPA, XMPPB (um) | XMPDA, XMPDB (um) | td A / B at 1.0 pF tt (ps) | at ss (ps) | Cin A / B (fF) |
|---|---|---|---|---|
| 2.96 | 4.40 | 882.8 / 890.0 | 1408 / 1420 | 15.70 / 15.40 |
| 3.36 | 4.00 | 850.6 / 856.9 | 1359 / 1370 | 15.51 / 15.23 |
| 3.76 (twin) | 3.60 | 839.7 / 845.1 | 1345 / 1354 | 15.31 / 15.06 |
| 4.16 | 3.20 | 849.2 / 854.3 | 1363 / 1372 | 15.12 / 15.10 |
| 4.56 | 2.80 | 881.3 / 885.7 | 1417 / 1425 | 14.93 / 14.92 |

The fit of Cin on A over these and two calibration splits gives 3.81 fF of wiring, 1.810 fF/um of NMOS and 1.326 fF/um of PMOS gate, and the probe put the NCMOS cell 0.90 fF over the fit. The grid solves every point for the twin's Cin on A.

### NAND2 results

study/output_stage/nand2_results.csv has one row for every point, written by `python3 study/output_stage/nand2.py` in two calls, on a copy of the working tree whose generator, benches, limits and study files are those that fb85f12 committed. The first ran the tail block (18 points). The second added the tail_np block (16 points), for the reason written in the grid file, with the objective unchanged. All 34 points ran.

Every point misses the energy-delay row at 0.3 pF at both corners. The only other row missed is the input capacitance, at MPD share 0.55 and at share 0.65 with n/p 0.50. The picker therefore chose the best objective among the points with two misses that beat their control.

| sizes | speed-up tt (%) | speed-up ss (%) | t90 ratio | Cin ratio | EDP at 0.3 pF tt / ss | gain over control (%) |
|---|---|---|---|---|---|---|
| XMPU 4, XMPP 6, share 0.75, n/p 0.50 (chosen) | 11.6, 22.8, 31.6 | 10.8, 22.2, 31.2 | 0.70 | 1.028 | 1.066 / 1.085 | 2.4 |
| XMPU 4, XMPP 8, share 0.75, n/p 0.50 | 11.9, 24.7, 34.8 | 11.1, 24.1, 34.4 | 0.60 | 1.028 | 1.111 / 1.131 | -3.1 |
| XMPU 4, XMPP 6, share 0.65, n/p 1.0 (least EDP) | 8.8, 18.3, 26.0 | 8.4, 17.9, 25.5 | 0.71 | 1.033 | 1.035 / 1.042 | not run |
| control of XMPP 10, share 0.75, n/p 0.50 (no XMPU) | 16.2, 26.3, 34.4 | 15.8, 26.1, 34.3 | 0.54 | 0.971 | 1.014 / 1.023 | |

- B is the worse input of every row figure at every load and corner of the chosen point, by 1.8 points of speed-up at 0.3 pF and 0.7 at 1.0 pF. B sits at VSS in the stack, and its wire to the pre-driver is longer than A's.
- The solve matches A. B of the NCMOS cell carries 0.3 to 1.1 fF more than A at tt (15.48 against 15.08 fF at the chosen point), while the twin's B carries 0.25 fF less, so the Cin row is set by B. At n/p 0.50 and MPD share 0.55 or 0.65 this put the ratio at 1.07 to 1.09, over its limit. The chosen point reads 1.028.
- The energy-delay product at 0.3 pF is 1.035 at best. At 0.3 pF and tt the NCMOS cell takes 11 to 31 percent more energy a cycle than the twin, against a speed-up of 1 to 12 percent. A stronger pre-driver NMOS helped up to n/p 1.0 (17 of 18 comparisons) and hurt beyond it (n/p 1.5 against 1.0 in all 8 comparisons), and XMPU 2.5 um moved the product by 0.022 or less either way against 4 um. The row stays listed as miss:nand2_edp_0p3.
- The pull-up earns little in the NAND2. The chosen point is faster than its own control at every load and corner, by 2.4 percent at least (B, 0.3 pF, ss) and 12.2 percent at most (A, 1.0 pF, tt). But four of the six candidates whose controls ran were slower than their controls on B at 0.3 pF and ss, and the control of the XMPP 10 um point, which has no XMPU at all, is faster than every point with XMPU at 0.3 and 0.5 pF at both corners, and faster than the chosen point at every load. Only at 1.0 pF do points with XMPU pass it (36.7 against 34.4 percent at tt). We take the cause to be the load that XMPU's gate adds to G, which delays H and so the large MPP, and XMPU fighting the weaker series pull-down until G falls through the pre-driver's series NMOS, but neither was simulated on its own. Because the architecture asks for an NMOS pull-up in every NCMOS cell, the chosen point keeps it, and this finding is design review row P7.

### NAND2 in sign-off

sf_nand2_4 and sf_nand2_4_cmos pass DRC, LVS, extraction, LEF, original and logic in `signoff run signoff/sfcells.toml` on fb85f12, and so do their rows. The pull-up fault is caught by lvs of sf_nand2_4 as well. Every figure below is sign-off's own, from the worse input (B at every point).

| load (pF) | corner | td_avg sf_nand2_4 / twin (ps) | speed-up (%) | t90 ratio | EDP ratio | receiver delay sf_nand2_4 / twin (ps) |
|---|---|---|---|---|---|---|
| 0.3 | tt | 262.4 / 296.9 | 11.6 | 0.699 | 1.066 | 334 / 380 |
| 0.5 | tt | 350.0 / 453.6 | 22.8 | 0.639 | 0.857 | 437 / 554 |
| 1.0 | tt | 577.8 / 845.1 | 31.6 | 0.591 | 0.715 | 690 / 975 |
| 0.3 | ss | 424.5 / 475.7 | 10.8 | 0.702 | 1.085 | 547 / 618 |
| 0.5 | ss | 565.2 / 726.7 | 22.2 | 0.641 | 0.868 | 715 / 900 |
| 1.0 | ss | 931.6 / 1354.0 | 31.2 | 0.591 | 0.721 | 1127 / 1580 |

| figure | tt | ss | limit |
|---|---|---|---|
| Cin A, sf_nand2_4 / twin (fF) | 15.08 / 15.31 | 14.61 / 14.80 | |
| Cin B, sf_nand2_4 / twin (fF) | 15.48 / 15.06 | 15.00 / 14.56 | |
| Cin ratio, the input further from 1 | 1.028 | 1.031 | 0.95 to 1.05 |
| high level with 10 uA drawn, lowest of three states (VDD) | 0.9972 | 0.9955 | at least 0.95 |
| low level with 10 uA pushed in (VDD) | 0.0024 | 0.0040 | at most 0.05 |
| standby current, worst state A = B = 1, sf_nand2_4 / twin (nA) | 0.49 / 0.25 | 4.46 / 2.81 | |
| worst-state current over the twin's | 1.95 | 1.59 | at most 5 |
| energy per cycle at 1.0 pF, B switching, sf_nand2_4 / twin (pJ) | 1.558 / 1.489 | 1.265 / 1.207 | |

Every NAND2 row of the specification is met at both corners, and the 0.6 um paper's NAND2 figures (11.1, 19.3 and 31.1 percent, stretch rows) are reached at tt and at 0.5 and 1.0 pF at ss, but not at 0.3 pF and ss (10.8). The energy-delay rows hold at 0.5 and 1.0 pF and miss at 0.3 pF. The rows bench reads 1.45 nA for the sf_nand2_4 row and 0.74 nA for its twin's at tt, with the four input states held in turn.

The study and sign-off agree. tests/hand/test_study.py compares the chosen point's delays on both inputs with sign-off's delay bench, within 2 percent, and tests/hand/test_hand.py recomputes the NAND2 speed-up and t90 ratio at 1.0 pF and tt from the printed delays of the worse input.

## History

The first sizing point (XMPP on A, XMPU 16 um, XMPP 2.76 um, XMPD 2.64 um) was chosen by a schematic grid whose script, grid and note are in the history of the repository (study/first_point, removed after 50ab6c1). Extracted with wire resistance, it gained -0.2, 7.5 and 13.8 percent over the old twin at 0.3, 0.5 and 1.0 pF and tt, its t90 ratio at 0.3 pF was 1.31 and its ring was 12 percent slower than the twin's.

The first study of this note (commit 5433e29) ran 134 grid points on the first drawing of the output stage, with fingers near 1 or 2 um, over the first, tail, split, control and chain topologies. Its grid, its results and its table of the best point of each topology are in the history of this file and of study/output_stage. It found that the first topology loses against the twin at every load (-15 to -23 percent), and that the three-stage chain is the fastest (23 to 54 percent over the twin) but leaks 7.9 times the twin's current, over the limit of 5. It chose the tail point XMPU 4, XMPP 6, share 0.70, n/p 0.35, which gained 6.8, 17.7 and 26.3 percent at tt and missed the energy-delay row at 0.3 pF (1.113 at tt, 1.124 at ss). Those are the "before" figures above.

## Not covered here

Only the tt and ss corners were simulated. The re-pick ran the tail, split and control topologies only, and ran the controls for the six best candidates only. The first and chain topologies were not run again on the redrawn stage. The NAND2 study ran the tail topology only, with XMPU at 4 um in all but eight points, and no series device in more than one finger. The registers will call the same output-stage module, but their sizes are not studied yet.
