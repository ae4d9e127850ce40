# Output-stage studies of sf_inv_4 and sf_nand2_4

sf_inv_4 drives Y through an NCMOS stage in which MPP is driven from inside the cell. A pre-driver (XMPRE, XNPRE) turns A into G. G drives the gate of the NMOS pull-up XMPU and an inverter (XMPH, XNH) that makes H, and H drives the PMOS XMPP that finishes the rising edge. The pull-down XMPD stays on A. A therefore sees only XMPD and the pre-driver, and XMPP can be as large as the tail of the edge needs. Its twin sf_inv_4_cmos is a plain inverter of XMPP and XMPD on A, with the split and the finger counts of least average delay at the same input capacitance.

This note records how the stage was drawn and chosen, first for the inverter and then for the NAND2 (see The NAND2). Every figure comes from layouts drawn by our generator and extracted with wire resistance by `signoff extract`, unless it says otherwise.

## Chosen sizes

Every device has L = 0.13 um. Widths are totals, split into ng fingers of equal width.

| cell | device | model | gate | W (um) | ng |
|---|---|---|---|---|---|
| sf_inv_4 | XMPRE | sg13_lv_pmos | A | 1.90 | 2 |
| sf_inv_4 | XNPRE | sg13_lv_nmos | A | 0.95 | 1 |
| sf_inv_4 | XMPH | sg13_lv_pmos | G | 2.00 | 2 |
| sf_inv_4 | XNH | sg13_lv_nmos | G | 1.00 | 1 |
| sf_inv_4 | XMPU | sg13_lv_nmos | G | 4.00 | 1 |
| sf_inv_4 | XMPP | sg13_lv_pmos | H | 8.00 | 2 |
| sf_inv_4 | XMPD | sg13_lv_nmos | A | 3.48 | 1 |
| sf_inv_4_cmos | XMPP | sg13_lv_pmos | A | 4.48 | 2 |
| sf_inv_4_cmos | XMPD | sg13_lv_nmos | A | 2.88 | 1 |

## Drawing the output path

The output devices are drawn for a 1 pF load by the rules of "Drawing the output path" in the architecture. Each is drawn in one or two fingers, as its schematic asks, or in the fewest fingers that its row allows (4.40 um NMOS, 5.00 um PMOS) where that is more than two. The generator refuses any other count and a finger too narrow for two contacts (0.66 um). The study chooses the count for the cell and for its twin alike (see Finger count). The pre-driver and the H inverter keep fingers near 1 um.

- XMPD sits right of the A riser with XMPP above it, then comes the Y column, then XMPU, so that XMPU and XMPD share one Metal2 strap. XMPPA of the split topology sits right of XMPP.
- A device in one finger has Y on its left column and its rail on the right. A device in two fingers has Y on both end columns and its rail in the middle. An end column of Y holds a second column of contacts on active drawn further out, and a 0.70 um strip with two columns of Via1 cuts along its whole length. The rail columns have one contact column each.
- The Y strips of each row land on a Metal2 strap over the row. The straps join the Y column, 3.16 um of Metal1 and Metal2 joined by an array of Via1 cuts, which carries Y across the VDD band on Metal1 through a gap in the ntap strip. A row of eight Via1 cuts joins the column to a 3.16 um Metal2 pin on the slot above it.
- Rail columns run on Metal1 straight to their tap strips, XMPD down to the ptap strip and XMPP up to the ntap strip. XMPU's drains rise past the empty PMOS row to the ntap strip, widened to 0.60 um above the active.
- A reaches the stage on a Metal1 trunk, G runs over Metal3 to a contact at the left end of XMPU's own poly bar, and H runs over Metal3 to a landing left of the PMOS strap. XMPU's bar touches no other device and joins G only through that one contact, so the pullup_gate_contact_cut fault leaves its gate open.

`benches/paths.py` solves, from the RC netlist that sign-off extracts, the series resistance from the Y port to each output device (its fingers joined) and from each output device to its supply port. tests/hand/test_output_paths.py binds the rule's limits after `signoff run` in `make check`.

| cell | device | Y path first / redrawn / now (ohm) | supply path first / redrawn / now (ohm) |
|---|---|---|---|
| sf_inv_4 | XMPU | 32.9 / 2.89 / 2.89 | 14.2 / 4.27 / 4.27 |
| sf_inv_4 | XMPP | 28.2 / 2.22 / 2.22 | 3.22 / 3.57 / 3.57 |
| sf_inv_4 | XMPD | 32.6 / 3.19 / 3.19 | 4.01 / 3.84 / 3.84 |
| sf_inv_4_cmos | XMPP | 33.3 / 2.74 / 2.80 | 3.37 / 3.32 / 5.33 |
| sf_inv_4_cmos | XMPD | 34.9 / 3.42 / 3.44 | 4.51 / 4.22 / 4.22 |
| limit | | 5 | 10 |

"First" is `signoff run` on 507ef22, the cells of the first study. "Redrawn" is `signoff run` on f2e23db, with every output device in its fewest fingers. "Now" is `signoff run` on 234a3bb. The twin's XMPP in two fingers has its VDD column in the middle, with one contact column, so its supply path rose by 2.0 ohm and stays under its limit. Most of what is left is cuts. On the twin's XMPD, the 16 contacts on its Y column give 1.06 ohm, its 14 Via1 cuts 0.64 ohm and the eight cuts under the pin 1.13 ohm, against 0.50 ohm for the strap and the column together.

The same test sums these parts from the drawn GDS and the kit's sheet and cut resistances (the plain style of the kit's Magic extraction rules, 17 ohm a contact, 9 ohm a Via1 cut, 0.110 and 0.088 ohm per square on Metal1 and Metal2), for one Y path and one supply path of each cell that holds a pull-down. The supply estimate adds the tap's contacts and cuts, because the kit's rules give the tap diffusion no resistance and join the pieces of Metal1 over it. On 234a3bb:

| cell | path | solved (ohm) | hand (ohm) | difference |
|---|---|---|---|---|
| sf_inv_4_cmos | XMPD, Y | 3.44 | 3.34 | +3.3 % |
| sf_inv_4 | XMPD, Y | 3.19 | 3.10 | +3.0 % |
| sf_inv_4 | XMPD, VSS | 3.84 | 3.87 | -0.8 % |
| sf_nand2_4 | stack, Y | 3.04 | 2.94 | +3.3 % |
| sf_nand2_4 | stack, VSS | 3.54 | 3.61 | -1.9 % |

The test allows 20 percent.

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

study/output_stage/grid.toml holds the objective, the constraints, the axes and the probes. A point is a pair of schematics (the candidate and the twin). For each point, run.py writes a folder under build/study/output_stage/points with both schematics, a copy of the benches, the limits file and a sign-off configuration (`point.toml`, both cells with `parasitics = "rc"`). In that folder it draws both cells with `sfcells draw`, extracts them with `signoff extract` and runs the delay, ring, levels and leakage benches with `signoff sim ... -j 1`. Each worker runs one point at a time and each run uses one ngspice thread. Points with the same schematics share one folder and one run. A folder whose inputs (schematics, decks, post script, limits file and generator binary) are unchanged and whose last run passed is not run again. A point fails when it cannot be drawn or extracted, or when a run printed no figures. A failed point is never counted as a pass or as a zero, and it runs again on the next call.

The figures of a point are those that `benches/figures.py` prints for each run. The picker (study/output_stage/picker.py) reads every row it needs from the limits file and from our own rows in signoff/sfcells.toml, so the study and sign-off use the same limits.

The objective was fixed in grid.toml before the grid was run. The study maximises the worst value of the three speed-up rows over the three loads and both corners. A point must also meet these rows at every load and corner: the t90 ratio, the input capacitance ratio, the gain over sg13g2_inv_4, the ring, the long net, our three energy-delay rows, both output levels and the leakage row (so leakage at ss is a constraint). It must also be faster than its own control, the same schematic without XMPU, at every load and corner. The controls are run for the six best candidates and for every point of a block that asks for them. When no point meets every constraint, the point that misses the fewest row values wins, and a control that was not run or is not slower counts as one more miss. Only the first, tail and split topologies are candidates.

### Finger count

The kit's model gives a device a current per um that depends on the width of each finger, in opposite senses for the two types. `study/output_stage/fingers_dc.sp` runs each type alone at tt with full gate drive and its drain swept over the first half of the output swing. Two PMOS fingers of 2.24 um give 1.4 percent more current than one of 4.48 um, and two NMOS fingers of 1.44 um give 5.6 percent less than one of 2.88 um. A finger count also moves the input charge and the rail path, so it is a study axis for every output device of the cell and of its twin.

The twin is swept over every split of 7.36 um on A (the first twin's total) in every finger count of XMPP and XMPD that the rows allow. The twin is the split and count with the least average delay at 1.0 pF and tt.

| XMPP W (um) | XMPD W (um) | XMPP ng | XMPD ng | Cin tt (fF) | td_avg 1.0 pF tt (ps) | td_avg 1.0 pF ss (ps) |
|---|---|---|---|---|---|---|
| 3.36 | 4.00 | 1 | 1 | 15.51 | 705.6 | 1128 |
| 3.92 | 3.44 | 1 | 1 | 15.24 | 669.0 | 1073 |
| 4.48 | 2.88 | 1 | 1 | 14.97 | 662.5 | 1066 |
| 3.36 | 4.00 | 1 | 2 | 15.64 | 717.9 | 1149 |
| 3.92 | 3.44 | 1 | 2 | 15.37 | 683.8 | 1098 |
| 4.48 | 2.88 | 1 | 2 | 15.12 | 680.0 | 1097 |
| 3.36 | 4.00 | 2 | 1 | 15.64 | 700.8 | 1112 |
| 3.92 | 3.44 | 2 | 1 | 15.35 | 665.0 | 1060 |
| 4.48 (twin) | 2.88 | 2 | 1 | 15.07 | 658.9 | 1055 |
| 5.04 | 2.32 | 2 | 1 | 14.78 | 687.1 | 1106 |
| 5.60 | 1.76 | 2 | 1 | 14.50 | 769.0 | 1245 |
| 6.16 | 1.20 | 2 | 1 | 14.22 | 970.6 | 1584 |
| 3.36 | 4.00 | 2 | 2 | 15.63 | 713.0 | 1133 |
| 3.92 | 3.44 | 2 | 2 | 15.35 | 679.6 | 1085 |
| 4.48 | 2.88 | 2 | 2 | 15.08 | 676.3 | 1085 |
| 5.04 | 2.32 | 2 | 2 | 14.82 | 709.8 | 1146 |
| 5.60 | 1.76 | 2 | 2 | 14.55 | 801.4 | 1302 |

XMPP of 5.04 um and more needs two fingers, and 6.16 um over an XMPD in two fingers of 0.60 um is refused, so those seven options were not drawn. The twin stays at XMPP 4.48 um and XMPD 2.88 um, now with XMPP in two fingers. It is the fastest option at both corners, 0.5 percent faster than the one-finger twin at 1.0 pF and tt (658.9 against 662.5 ps) and 1.0 percent at ss. XMPD in two fingers is slower at every split, by 2.6 percent at the chosen one, as the DC run predicts. The balanced twin, whose rise and fall are closest (XMPP 5.04 um, two fingers), is 4.3 percent slower at 1.0 pF and tt.

The same axis was run for XMPU, XMPP and XMPD of sf_inv_4 at its chosen sizes, each point with its control. XMPP of 8 um needs two fingers, so its count was compared at 4 um, the widest step of its axis that one finger holds.

| XMPU ng | XMPP ng | XMPD ng | td_avg 1.0 pF tt / ss (ps) | speed-up tt at 0.3, 0.5, 1.0 pF (%) | worst speed-up (%) | EDP at 0.3 pF tt / ss | gain over control (%) | misses |
|---|---|---|---|---|---|---|---|---|
| 1 (chosen) | 2 | 1 | 438.7 / 709.8 | 15.7, 25.4, 33.4 | 15.06 | 0.994 / 1.005 | 5.4 | 1 |
| 1 | 2 | 2 | 453.4 / 735.1 | 13.5, 23.2, 31.2 | 12.66 | 1.017 / 1.029 | 5.0 | 2 |
| 2 | 2 | 1 | 442.5 / 716.2 | 15.0, 24.8, 32.8 | 14.30 | 1.004 / 1.015 | 4.5 | 2 |
| 2 | 2 | 2 | 456.9 / 741.0 | 12.9, 22.7, 30.7 | 12.03 | 1.023 / 1.036 | 4.3 | 2 |
| 1 | 1 (XMPP 4 um) | 1 | 522.7 / 849.3 | 7.8, 14.9, 20.7 | 6.63 | 1.018 / 1.033 | 19.1 | 3 |
| 1 | 2 (XMPP 4 um) | 1 | 521.3 / 844.5 | 7.9, 15.1, 20.9 | 6.92 | 1.017 / 1.031 | 18.7 | 3 |

Both NMOS of the cell are fastest in one finger. XMPD in two fingers costs 2.4 points of speed-up at 0.3 pF, as in the twin, and XMPU in two fingers 0.7 points. At 4 um, XMPP in two fingers is 0.3 percent faster than in one, the sense of the DC run. The chosen point keeps every output device at the count that the fewest-finger rule gave it, so its layout is unchanged and only its pre-driver moved with the twin's input charge.

### Input charge

The input charge of the twin's splits in its finger count and of two calibration splits of other totals is fitted as 4.01 fF plus 1.813 fF per um of NMOS and 1.304 fF per um of PMOS on A. One probe of each topology then measures what its pre-driver adds on top (0.54 fF for tail, 1.22 fF for split and 0.45 fF for control), and every grid point is solved from that model. Every grid point that ran lands at 0.99 to 1.01 of the twin's input capacitance at both corners.

### Grid

The grid keeps the blocks of the re-pick on the redrawn output path, centred on the point that the first study chose (tail, XMPU 4, XMPP 6, MPD share 0.70, pre-driver n/p 0.35), and adds the finger axis and the pre-driver past its top edge at the re-pick's point (XMPU 4, XMPP 8, share 0.60, n/p 0.50).

| block | points | axes |
|---|---|---|
| tail | 54 | XMPU 2.5, 4, 6; XMPP 4, 6, 8; MPD share 0.60, 0.70, 0.80; pre-driver n/p 0.25, 0.35 |
| tail_np | 27 | XMPU 2.5, 4, 6; XMPP 6, 8, 10; MPD share 0.50, 0.60, 0.70; pre-driver n/p 0.50 |
| tail_fingers | 16 | XMPU 4 in 1 or 2 fingers; XMPP 8; MPD share 0.60 with XMPD in 1 or 2 fingers; pre-driver n/p 0.50, 0.60, 0.70, 0.85; each with its control |
| tail_mpp_fingers | 2 | XMPU 4; XMPP 4 in 1 or 2 fingers; MPD share 0.60; pre-driver n/p 0.50; each with its control |
| split | 4 | XMPU 4; XMPP 6, 8; XMPPA 0.8, 1.2; MPD share 0.70; pre-driver n/p 0.35 |
| control | 18 | the tail block's axes without XMPU |

The H inverter is 0.25 of XMPP (XMPH) and half that (XNH). MPD share is the share of the twin's gate charge on A taken by XMPD. A block without a finger count gives each output device its fewest fingers.

Of the 121 grid points, 107 ran in full. 11 (MPD share 0.80 with n/p 0.25 in the tail block, and split with XMPPA 1.2) would have had a pre-driver under the least width and were not drawn. Three points of the control block (MPD share 0.80, n/p 0.25) failed to draw, because the pre-driver's 0.30 um NMOS strip is too short for the Via1 of the G track. They are no candidates, and their rows of results.csv name the reason.

## Results

study/output_stage/results.csv has one row for every point, probe, twin split and control, with every figure of the picker at both corners. It was written by `python3 study/output_stage/run.py` in three calls, with seven, seven and three workers, on a worktree of 8991887 holding the study files of 234a3bb. The second call added the input capacitance columns, and the third the tail_mpp_fingers block. The generator of 8991887 draws the inverter's cells as the generator of 234a3bb does. Its later changes touch only rows of two devices and series stacks, and the GDS of twelve cells of every topology and of both chosen cells compare equal with their date records masked. The twin table above and every study figure below come from it. frontier.svg plots the worst speed-up of each grid point against its worst t90 ratio, with one colour a topology and the chosen point circled.

Best point of each topology, speed-up in percent at 0.3, 0.5 and 1.0 pF:

| topology | sizes | speed-up tt | speed-up ss | t90 ratio | ring tt / ss (%) | leakage ratio tt / ss | EDP at 0.3 pF tt / ss | misses |
|---|---|---|---|---|---|---|---|---|
| tail (chosen) | XMPU 4, XMPP 8, share 0.60, n/p 0.50 | 15.7, 25.4, 33.4 | 15.1, 24.8, 32.7 | 0.67 | 27.1 / 26.5 | 3.43 / 2.97 | 0.994 / 1.005 | 1 |
| split | XMPU 4, XMPP 6, XMPPA 0.8, share 0.70, n/p 0.35 | 8.7, 21.5, 31.7 | 7.7, 20.7, 31.1 | 0.77 | 18.8 / 17.9 | 2.94 / 2.48 | 1.120 / 1.145 | 2 |
| control | XMPP 8, share 0.70, n/p 0.35 | 14.1, 22.9, 30.3 | 13.8, 22.7, 30.1 | 0.72 | 29.1 / 28.8 | 2.61 / 2.23 | 0.998 / 1.004 | 1 (no candidate) |

No point meets every row against the faster twin. Every tail point misses the energy-delay row at 0.3 pF and ss, and the picker chose the best objective among the points with one miss, the point that the re-pick chose. It reads 1.005 at ss, where it read 0.995 against the one-finger twin, and the three points that met every row on f2e23db now read 1.003 to 1.005. The row is printed as a stretch row in `signoff run` and bound by tests/hand/test_edp.py, listed as miss:inv_edp_0p3. We take the cause to be the faster twin, because the chosen point's own delay at 0.3 pF and ss moved by 0.2 percent and the twin's by 1.0 percent, but the energies were not compared point by point. The chosen point is faster than its own control at every load and corner, by 5.4 percent at least.

The pre-driver's axis was run past its top edge at the chosen XMPU, XMPP and MPD share, with controls:

| n/p | speed-up tt (%) | speed-up ss (%) | worst speed-up (%) | EDP at 0.3 pF tt / ss | leakage ratio tt / ss | gain over control (%) | misses |
|---|---|---|---|---|---|---|---|
| 0.50 (chosen) | 15.7, 25.4, 33.4 | 15.1, 24.8, 32.7 | 15.06 | 0.994 / 1.005 | 3.44 / 2.97 | 5.4 | 1 |
| 0.60 | 15.3, 25.1, 33.2 | 14.7, 24.5, 32.5 | 14.69 | 0.994 / 1.003 | 3.40 / 2.94 | 5.3 | 1 |
| 0.70 | 14.8, 24.7, 33.0 | 14.2, 24.1, 32.3 | 14.20 | 0.996 / 1.005 | 3.38 / 2.91 | 5.1 | 1 |
| 0.85 | 13.5, 23.8, 32.5 | 12.9, 23.3, 31.8 | 12.95 | 1.008 / 1.016 | 3.29 / 2.87 | 4.7 | 2 |

The objective falls at every step above 0.50, so the optimum of this axis lies inside it. The energy-delay product at 0.3 pF and ss is flat to 0.70 and worse at 0.85, so no step of the axis meets that row either. The pull-up still earns its place against the control block: the chosen point is faster than the best control point of the grid at every load. Against the balanced twin (XMPP 5.04 um in two fingers), the chosen point gains 18.7, 28.3 and 36.2 percent at tt (18.4, 28.0 and 35.8 at ss), the comparison of the paper's Table I.

## Before and after in sign-off

sf_inv_4 and sf_inv_4_cmos were redrawn at the new pick and pass DRC, LVS and logic in `signoff run signoff/sfcells.toml` on 234a3bb, with every fault caught. "Before" is `signoff run` on f2e23db, whose twin had XMPP in one finger and whose sf_inv_4 had a pre-driver of 1.86 and 0.93 um. Every figure below is sign-off's own, read from build/signoff/sfcells/spec/.

| load (pF) | corner | td_avg sf_inv_4 before / after (ps) | td_avg twin before / after (ps) | sg13g2_inv_4 (ps) | speed-up before / after (%) | t90 ratio before / after | EDP ratio before / after |
|---|---|---|---|---|---|---|---|
| 0.3 | tt | 196.8 / 196.5 | 234.4 / 233.1 | 224.1 | 16.1 / 15.7 | 0.653 / 0.660 | 0.989 / 0.994 |
| 0.5 | tt | 264.8 / 264.6 | 356.9 / 354.9 | 347.9 | 25.8 / 25.4 | 0.594 / 0.600 | 0.816 / 0.820 |
| 1.0 | tt | 439.0 / 438.7 | 662.5 / 658.9 | 657.0 | 33.7 / 33.4 | 0.547 / 0.552 | 0.693 / 0.696 |
| 0.3 | ss | 317.1 / 316.6 | 376.5 / 372.8 | 360.4 | 15.8 / 15.1 | 0.656 / 0.667 | 0.995 / 1.005 |
| 0.5 | ss | 427.5 / 427.1 | 573.7 / 567.9 | 560.1 | 25.5 / 24.8 | 0.596 / 0.606 | 0.821 / 0.829 |
| 1.0 | ss | 710.1 / 709.8 | 1066.2 / 1055.0 | 1058.9 | 33.4 / 32.7 | 0.547 / 0.557 | 0.697 / 0.704 |

| figure | before tt / ss | after tt / ss | limit |
|---|---|---|---|
| gain over sg13g2_inv_4 at 1.0 pF (%) | 33.2 / 32.9 | 33.2 / 33.0 | at least 15 |
| receiver delay at 1.0 pF, sf_inv_4 / twin (ps) | 539 / 781, 885 / 1272 | 539 / 777, 884 / 1260 | |
| energy per cycle at 1.0 pF, sf_inv_4 / twin (pJ) | 1.542 / 1.475, 1.250 / 1.195 | 1.542 / 1.474, 1.250 / 1.195 | |
| Cin sf_inv_4 / twin (fF) | 15.00 / 14.97, 14.53 / 14.48 | 15.09 / 15.07, 14.62 / 14.58 | |
| Cin ratio | 1.002 / 1.004 | 1.001 / 1.003 | 0.95 to 1.05 |
| ring period sf_inv_4 / twin (ps) | 1607 / 2213, 2617 / 3585 | 1603 / 2199, 2610 / 3549 | |
| ring speed-up (%) | 27.4 / 27.0 | 27.1 / 26.5 | at least 0 |
| long net, far-end speed-up (%) | 11.3 / 13.7 | 10.9 / 13.0 | at least 0 (our own row) |
| long net, far-end t90 ratio | 0.743 / 0.706 | 0.749 / 0.716 | |
| high level with 10 uA drawn (VDD) | 0.9979 / 0.9966 | 0.9979 / 0.9966 | at least 0.95 |
| low level with 10 uA pushed in (VDD) | 0.0016 / 0.0026 | 0.0016 / 0.0026 | at most 0.05 |
| standby current sf_inv_4, A low / A high (nA) | 0.40 / 0.55, 1.94 / 5.04 | 0.40 / 0.55, 1.95 / 5.06 | |
| worst-state current over the twin's | 3.41 / 3.03 | 3.43 / 2.97 | at most 5 |

The twin got 0.5 to 1.1 percent faster at every load, and sf_inv_4 moved by 0.2 percent or less. The speed-ups therefore fell by 0.3 to 0.7 points, less than the 1 to 3 points that were expected, because only XMPP gains from a second finger and XMPD is 2.6 percent slower in two (see Finger count). Every speed-up row of the specification, the t90 ratio at every load, the input capacitance ratio, the gain over sg13g2_inv_4, the ring, both levels, the leakage row, the long net and the energy-delay rows at 0.5 and 1.0 pF are met. The energy-delay row at 0.3 pF, which was met on f2e23db, is missed at ss (1.005) and listed as miss:inv_edp_0p3. The paper's figures (25.2, 34.4 and 43.3 percent, and 37.7 percent for the ring) remain stretch rows and are not reached.

## Second simulation

tests/hand/test_study.py compares the study's figures of the chosen point (its own extraction and `signoff sim` runs) with the delay bench of `signoff run`. On 234a3bb the average delays of sf_inv_4 and of the twin agree within 0.02 percent at every load and corner, well inside the 2 percent that the test allows.

## Hand checks of the benches

Each bench is checked at 1.0 pF (0.3 pF for the ring) and tt against a hand calculation or a second simulation, by tests/hand/test_hand.py on the runs that sign-off leaves. The device figures come from DC runs of the schematic's device alone with the kit's models. The output levels add the drop of the load current across the extracted wiring of Y and of the supply between the ports and the output devices, which is 7.0 ohm on the NMOS side and 5.8 ohm on the PMOS side of sf_inv_4 in `signoff run` on 234a3bb, as on f2e23db (36.6 and 31.4 ohm on the first study's cells). Both levels agree with the hand values within 0.2 percent at tt.

The ring misses its hand check of six stage delays of the delay bench, by a factor of 1.36 (sf_inv_4) and 1.57 (twin) on 234a3bb, because each ring stage is driven by the slow edge of the stage before it while the delay bench drives the cell from an sg13g2_inv_1. It stays listed as miss:ring_period_hand. An open chain of the same stages agrees within 10 percent.

## The NAND2

sf_nand2_4 takes the tail topology that the inverter's study chose. A pre-driver NAND2 turns A and B into G, with XMPREA and XMPREB in parallel and XNPREA (A, at G) over XNPREB (B, at VSS) in series. G drives XMPU and the H inverter, and H drives XMPP. The pull-down is XMPDA (A, at Y) over XMPDB (B, at VSS), as in the kit's sg13g2_nand2_1. The twin sf_nand2_4_cmos is a plain NAND2 of XMPPA and XMPPB in parallel over the same kind of series pull-down, with the split and finger counts of least delay at the input capacitance of the inverter's twin on each input.

### Chosen sizes

| cell | device | model | gate | W (um) | ng |
|---|---|---|---|---|---|
| sf_nand2_4 | XMPREA, XMPREB | sg13_lv_pmos | A, B | 1.20 each | 1 |
| sf_nand2_4 | XNPREA, XNPREB (series) | sg13_lv_nmos | A, B | 1.20 each | 1 |
| sf_nand2_4 | XMPH | sg13_lv_pmos | G | 2.00 | 2 |
| sf_nand2_4 | XNH | sg13_lv_nmos | G | 1.00 | 1 |
| sf_nand2_4 | XMPU | sg13_lv_nmos | G | 4.00 | 1 |
| sf_nand2_4 | XMPP | sg13_lv_pmos | H | 8.00 | 2 |
| sf_nand2_4 | XMPDA, XMPDB (series) | sg13_lv_nmos | A, B | 3.84 each | 1 |
| sf_nand2_4_cmos | XMPPA, XMPPB | sg13_lv_pmos | A, B | 3.76 each | 2 |
| sf_nand2_4_cmos | XMPDA, XMPDB (series) | sg13_lv_nmos | A, B | 3.60 each | 1 |

### Drawing

The NAND2 is drawn by the same output-stage module and rules as the inverter.

- The two devices of a series stack share one active. In one finger a device, A's finger is left of B's, with Y on the left column, VSS on the right and the stack net YN in the diffusion between them. In two fingers a device, the stack is mirrored (A B B A), with Y on both end columns, VSS in the middle and YN on the second and fourth columns. Those two YN columns run down on Metal1 to two Via1 cuts each on a Metal2 link under the row, which passes over the VSS column and keeps a wide space to the stack's own Y strap. The generator refuses a stack whose fingers leave no room for that link above the VSS band.
- The parallel PMOS of the twin and of the pre-driver share one active, A's fingers first (A A B B in two fingers), so that each input keeps an end column of Y.
- A's fingers join on the A bar between the rows, as in the inverter. B's fingers join on a second bar just above the NMOS row, so that the two gate nets never share poly. Where a finger of the other net runs through a bar's height between the fingers that it joins (the B fingers of a mirrored stack under the A bar), the bar is drawn as contacted pads joined on Metal1. The generator refuses an NMOS and a PMOS finger of different nets in line whose poly would meet, which is the case of a PMOS pair in two fingers over a stack in two fingers.
- B has one pin, on the core side at x = 56.000 in both cells (doc/frame.md). It runs down on Metal1 across the VDD band and on Metal3 under the A trunk, and drops to the B finger of the pull-down and of the pre-driver.
- The pre-driver's series NMOS keeps one finger a device.

`benches/paths.py` takes the series stack as one pull-down, from the Y terminals of XMPDA to the VSS terminals of XMPDB. Its supply path runs through the wiring of YN from XMPDA's YN terminals to XMPDB's, which it prints on its own line, and then through XMPDB's VSS wiring. The check refuses a YN whose pieces meet only through a device, and extracted output devices that differ from the schematic's in role, gate, supply or stack net. Solved from the RC netlists of `signoff run` on 234a3bb:

| cell | device | Y path (ohm) | supply path (ohm) | of which YN (ohm) |
|---|---|---|---|---|
| sf_nand2_4 | XMPU | 2.89 | 4.53 | |
| sf_nand2_4 | XMPP | 2.22 | 3.57 | |
| sf_nand2_4 | stack | 3.04 | 3.54 | 0 |
| sf_nand2_4_cmos | XMPPA | 3.60 | 5.99 | |
| sf_nand2_4_cmos | XMPPB | 3.49 | 5.98 | |
| sf_nand2_4_cmos | stack | 3.15 | 3.59 | 0 |

A stack in one finger has YN in its diffusion alone, which the kit's rules give no resistance. In two fingers, the Metal2 link between the two YN columns carries almost no current, because each half of the stack runs from its own Y column to the shared VSS column.

### How the NAND2 study runs

`python3 study/output_stage/nand2.py` runs the inverter's method on the NAND2 from `study/output_stage/nand2.toml`, with the delay, levels and leakage benches (the ring bench holds inverters only). Every point draws and extracts all four logic cells, because the benches instance them all, and takes the committed schematics for the cells it does not study. The objective is the worst NAND2 speed-up row over the loads and corners, each row already the worse of the two inputs. The constraints are the NAND2 rows of t90 ratio, input capacitance, levels and leakage, and our own energy-delay rows nand2_edp_0p3, nand2_edp_0p5 and nand2_edp_1p0. They were fixed in the grid file before the grid ran. The chosen point must be faster than its own control without XMPU on both inputs at every load and corner.

Fewer axes than the inverter's were run, where the inverter's results bound them. The H inverter stays at a quarter of XMPP, and XMPU at 4 um except in the tail_np and edge blocks.

The twin splits keep 7.36 um on each input, the inverter twin's total, so that the NAND2 loads its driver as sf_inv_4 does, in every finger count of the pair and of the stack that the generator draws. The twin is the option with the least delay at 1.0 pF and tt averaged over both inputs.

| XMPPA, XMPPB (um) | XMPDA, XMPDB (um) | pair ng | stack ng | td A / B at 1.0 pF tt (ps) | at ss (ps) | Cin A / B tt (fF) |
|---|---|---|---|---|---|---|
| 2.96 | 4.40 | 1 | 1 | 882.8 / 890.0 | 1408 / 1420 | 15.70 / 15.40 |
| 3.36 | 4.00 | 1 | 1 | 850.6 / 856.9 | 1359 / 1370 | 15.51 / 15.23 |
| 3.76 | 3.60 | 1 | 1 | 839.7 / 845.1 | 1345 / 1354 | 15.31 / 15.06 |
| 4.16 | 3.20 | 1 | 1 | 849.2 / 854.3 | 1363 / 1372 | 15.12 / 15.10 |
| 4.56 | 2.80 | 1 | 1 | 881.3 / 885.7 | 1417 / 1425 | 14.93 / 14.92 |
| 2.96 | 4.40 | 1 | 2 | 904.3 / 912.2 | 1445 / 1458 | 16.06 / 15.65 |
| 3.36 | 4.00 | 1 | 2 | 875.2 / 882.2 | 1402 / 1414 | 15.88 / 15.60 |
| 3.76 | 3.60 | 1 | 2 | 867.0 / 873.0 | 1393 / 1403 | 15.69 / 15.31 |
| 4.16 | 3.20 | 1 | 2 | 881.1 / 886.5 | 1419 / 1428 | 15.51 / 15.25 |
| 4.56 | 2.80 | 1 | 2 | 917.8 / 922.3 | 1483 / 1491 | 15.33 / 14.96 |
| 2.96 | 4.40 | 2 | 1 | 875.8 / 883.6 | 1387 / 1400 | 15.83 / 15.88 |
| 3.36 | 4.00 | 2 | 1 | 844.8 / 851.7 | 1342 / 1353 | 15.63 / 15.72 |
| 3.76 (twin) | 3.60 | 2 | 1 | 834.0 / 840.0 | 1328 / 1339 | 15.42 / 15.55 |
| 4.16 | 3.20 | 2 | 1 | 844.2 / 849.9 | 1348 / 1358 | 15.23 / 15.60 |
| 4.56 | 2.80 | 2 | 1 | 876.2 / 881.4 | 1403 / 1413 | 15.02 / 15.42 |

The pair in two fingers over the stack in two fingers is not drawn (see Drawing). The twin stays at 3.76 um over 3.60 um, now with its PMOS pair in two fingers, 0.7 percent faster at 1.0 pF and tt and 1.2 percent at ss than in one. The stack in two fingers is 3.3 percent slower, for the NMOS reason of the inverter. The fit of Cin on A over the twin's option and its two calibration splits gives 4.00 fF of wiring, 1.811 fF/um of NMOS and 1.305 fF/um of PMOS gate, and the probe put the NCMOS cell 0.73 fF over the fit. The grid solves every point for the twin's Cin on A.

### NAND2 results

study/output_stage/nand2_results.csv has one row for every point, written by `python3 study/output_stage/nand2.py` on a worktree of f3eab78 holding the grid of 234a3bb, in two calls, the second adding the mpp_fingers_2 block. The generator of f3eab78 is that of 234a3bb.

The grid holds the blocks of the first NAND2 study (tail and tail_np), the blocks that take the finger axis and one step past each edge of that study's pick (XMPU 4, XMPP 6, share 0.75, n/p 0.50), and the same for the new pick. Two earlier calls on 3c7b99d, whose generator drew the PMOS pair in two fingers mirrored (A B B A), moved the pick to XMPU 4, XMPP 8, share 0.65, n/p 1.0, which led to the blocks fingers_2, edge_mpu_2 and edge_share_2. That drawing left B of the twin's pair on the middle column alone, 7.37 ohm from the Y pin in `signoff run`, over the 5 ohm limit, so the generator went back to A A B B for a parallel pair (design review row P9) and the whole study was run again. Their table was replaced.

Against the twin with its pair in two fingers, whose input takes 0.11 fF more, every share 0.75 point puts the series MPD 0.03 um over one finger of the NMOS row, so only its stack in two fingers was drawn. 21 grid points were not drawn for that reason. Every point that ran misses the energy-delay row at 0.3 pF at both corners. The picker chose the best objective among the points with two misses that beat their control.

| sizes | speed-up tt (%) | worst speed-up (%) | Cin ratio tt | EDP at 0.3 pF tt / ss | gain over control (%) | misses |
|---|---|---|---|---|---|---|
| XMPU 4, XMPP 8, share 0.65, n/p 1.0 (chosen) | 10.0, 20.7, 29.3 | 9.23 | 0.986 | 1.059 / 1.072 | 0.2 | 2 |
| the same with XMPU 6 | 9.3, 20.9, 30.4 | 8.45 | 0.986 | 1.085 / 1.099 | -0.6 | 2 |
| the same with share 0.75, stack in two fingers | 7.3, 20.3, 30.9 | 6.46 | 1.018 | 1.116 / 1.132 | -3.1 | 2 |
| the same with XMPP 10 | 10.2, 21.9, 31.4 | 9.51 | 0.990 | 1.089 / 1.101 | -2.6 | 2 |
| the same with XMPP 6 | 8.6, 18.2, 25.9 | 7.79 | 0.984 | 1.043 / 1.056 | 4.8 | 2 |
| the same with n/p 0.50 | 11.1, 21.8, 30.2 | 9.82 | 1.048 | 1.080 / 1.101 | not run | 3 |
| the same with n/p 1.5 | 6.7, 18.4, 28.0 | 6.17 | 0.987 | 1.088 / 1.097 | not run | 2 |

Finger counts at the chosen sizes, each with its control (XMPP of 8 um needs two fingers, so its count was compared at 4 um):

| XMPU ng | XMPP ng | stack ng | td B at 1.0 pF tt / ss (ps) | speed-up tt (%) | worst speed-up (%) | EDP at 0.3 pF tt / ss | gain over control (%) | misses |
|---|---|---|---|---|---|---|---|---|
| 1 (chosen) | 2 | 1 | 593.7 / 956.1 | 10.0, 20.7, 29.3 | 9.23 | 1.059 / 1.072 | 0.2 | 2 |
| 1 | 2 | 2 | 620.1 / 1002 | 7.0, 17.6, 26.2 | 5.92 | 1.090 / 1.104 | 0.1 | 2 |
| 2 | 2 | 1 | 598.3 / 963.7 | 9.2, 20.0, 28.8 | 8.38 | 1.071 / 1.084 | -0.7 | 2 |
| 2 | 2 | 2 | 624.0 / 1009 | 6.3, 17.0, 25.7 | 5.26 | 1.097 / 1.113 | -0.6 | 2 |
| 1 | 1 (XMPP 4 um) | 1 | 674.8 / 1091 | 5.1, 13.2, 19.7 | 3.89 | 1.049 / 1.064 | 13.3 | 2 |
| 1 | 2 (XMPP 4 um) | 1 | 673.5 / 1086 | 5.1, 13.2, 19.8 | 4.06 | 1.049 / 1.063 | 12.9 | 2 |

- The pick sits inside every axis that it can be moved along. XMPU 6 and share 0.75 (the step past the two edges on which it sits) are worse in objective and slower than their controls. XMPP and n/p have drawn points on both sides. As in the inverter, both NMOS are fastest in one finger and XMPP gains 0.2 points of worst speed-up in two.
- B is the worse input of every row figure at every load and corner of the chosen point, by 1.6 points of speed-up at 0.3 pF and 0.6 to 0.7 at 1.0 pF in `signoff run`.
- The energy-delay product at 0.3 pF is 1.043 at best (XMPP 6) and 1.059 and 1.072 at the chosen point. The row stays listed as miss:nand2_edp_0p3.
- The pull-up now earns almost nothing in the NAND2. The chosen point is faster than its own control at every load and corner, but by only 0.24 percent at the worst (B, 0.3 pF, ss). Its control, with the same widths and no XMPU, gains 9.5 (tt) and 9.0 (ss) percent at 0.3 pF and 24.1 percent at 1.0 pF and tt, with an energy-delay product of 1.019 and 1.025 at 0.3 pF. This is design review rows P7 and F3, and no change of the topology is made without a change to the architecture and its review.

### NAND2 in sign-off

sf_nand2_4 and sf_nand2_4_cmos pass DRC, LVS, extraction, LEF, original and logic in `signoff run signoff/sfcells.toml` on 234a3bb, and so do their rows. The pull-up fault is caught by lvs of sf_nand2_4 as well. Every figure below is sign-off's own, from the worse input (B at every point). "Before" is `signoff run` on fb85f12, the first NAND2 study's pick against the twin with its pair in one finger.

| load (pF) | corner | td_avg sf_nand2_4 / twin (ps) | speed-up before / after (%) | t90 ratio | EDP ratio before / after | receiver delay sf_nand2_4 / twin (ps) |
|---|---|---|---|---|---|---|
| 0.3 | tt | 265.3 / 294.8 | 11.6 / 10.0 | 0.612 | 1.066 / 1.059 | 335 / 377 |
| 0.5 | tt | 357.5 / 450.6 | 22.8 / 20.7 | 0.542 | 0.857 / 0.873 | 442 / 550 |
| 1.0 | tt | 593.7 / 840.0 | 31.6 / 29.3 | 0.485 | 0.715 / 0.740 | 702 / 969 |
| 0.3 | ss | 426.6 / 469.9 | 10.8 / 9.2 | 0.619 | 1.085 / 1.072 | 546 / 611 |
| 0.5 | ss | 575.1 / 718.2 | 22.2 / 19.9 | 0.547 | 0.868 / 0.883 | 721 / 891 |
| 1.0 | ss | 956.1 / 1338.6 | 31.2 / 28.6 | 0.489 | 0.721 / 0.748 | 1145 / 1563 |

| figure | tt | ss | limit |
|---|---|---|---|
| Cin A, sf_nand2_4 / twin (fF) | 15.22 / 15.42 | 14.73 / 14.92 | |
| Cin B, sf_nand2_4 / twin (fF) | 15.65 / 15.55 | 15.17 / 15.04 | |
| Cin ratio, the input further from 1 | 0.986 | 0.988 | 0.95 to 1.05 |
| high level with 10 uA drawn, lowest of three states (VDD) | 0.9979 | 0.9966 | at least 0.95 |
| low level with 10 uA pushed in (VDD) | 0.0028 | 0.0046 | at most 0.05 |
| standby current, worst state A = B = 1, sf_nand2_4 / twin (nA) | 0.56 / 0.27 | 5.25 / 2.88 | |
| worst-state current over the twin's | 2.05 | 1.82 | at most 5 |
| energy per cycle at 1.0 pF, B switching, sf_nand2_4 / twin (pJ) | 1.555 / 1.486 | 1.261 / 1.205 | |

The twin got 0.6 to 1.2 percent faster. sf_nand2_4 moved to MPD share 0.65 and a stronger pre-driver, because share 0.75 no longer fits one finger, and got 0.5 to 2.8 percent slower, so the speed-ups fell by 1.6 to 2.6 points. Every NAND2 row of the specification is met at both corners. Of the 0.6 um paper's NAND2 figures (11.1, 19.3 and 31.1 percent, stretch rows), only the one at 0.5 pF is reached now, at both corners. The energy-delay rows hold at 0.5 and 1.0 pF and miss at 0.3 pF.

The study and sign-off agree. tests/hand/test_study.py compares the chosen point's delays on both inputs with sign-off's delay bench on 234a3bb, within 0.03 percent against the 2 percent that it allows, and tests/hand/test_hand.py recomputes the NAND2 speed-up and t90 ratio at 1.0 pF and tt from the printed delays of the worse input.

## The registers

sf_dfrbp_4 and sf_dfrbp_4_cmos share one core. CLK is buffered twice (cn, cp). The master takes NAND2(D, RESET_B) through a transmission gate into m1, its forward gate drives m2, and its keeper is a clocked NAND2 of m2 and RESET_B that holds while CLK is high. The slave's transmission gate reads m2 into sb, its forward gate is sl = NAND(sb, RESET_B), and its keeper is a clocked inverter from sl to sb that holds while CLK is low. S and Q_N are both inverters on sb. Reset therefore holds the master and the slave at 0 in either clock phase. The lead-gate stage of sf_dfrbp_4 takes X = NAND3(cp, m2, RESET_B) and G = inv(X). Every size below is from the schematics of 24bfddb:

| device | sf_dfrbp_4 | sf_dfrbp_4_cmos |
|---|---|---|
| clock buffers XCN, XCP (NMOS / PMOS) | 2.96 / 4.44 um in 2 fingers | the same |
| transmission gates XTM, XTS | 1.86 / 2.79 um in 2 fingers | the same |
| master forward gate XIM | 2.96 / 4.44 um in 2 fingers | the same |
| S inverter XSS | 3.72 / 5.58 um in 3 fingers | the same |
| Q_N inverter XQN | 0.74 / 1.12 um | the same |
| input NAND2 XDI, NMOS / PMOS | 0.74 / 0.64 um | the same |
| keepers and slave NAND | 0.42 um | the same |
| XMPU (gate G) | 90.30 um in 21 fingers | none |
| XMPP (gate S) | 16.74 um in 4 fingers | 32.41 um in 7 fingers |
| XMPD (gate S) | 25.08 um in 6 fingers | 18.00 um in 5 fingers |
| NAND3 X of cp, m2, RESET_B | NMOS 3.00, 3.00, 6.00 um, PMOS 0.60, 0.60, 0.42 um | none |
| G inverter on X | NMOS 2.50 um, PMOS 10.00 um in 4 fingers | none |

The core is drawn left of the axis, ending just left of the D riser, and the output stage right of it, with Q on the slot at 52.00 in both cells.

### Redrawing the core

The first release's core read the slave from the storage node m1 through 0.42 um gates, took S two inverters behind the slave node, and drew every device on its own active. Its twin took 570 ps at 1.0 pF and tt on the schematic and 818 ps extracted. Before the redraw the extraction cost was broken down by net with `study/register_core/breakdown.py`, which adds one net's wiring at a time to the extracted devices without wiring and runs the clk2q stimulus at 1.0 pF and tt (`breakdown_first_release.csv`). Nearly all of the cost was capacitance: all capacitors alone added 327 ps, all resistors alone 8 ps. The largest single nets were sb (+112 ps), cn (+55 ps), D (+35 ps, from its coupling into cn, S and sb), sd (+25 ps) and S (+16 ps), and cp's wiring alone stopped the twin from capturing D at all, because cp coupled 3.25 fF into m1, the node that the slave read.

The redrawn generator shares diffusion between neighbouring devices of one row, places the core so that it ends at the axis, moves Q_N's slot beside its inverter, and fills every other Metal2 track first. Each step was measured on the twin at tt and 1.0 pF with the breakdown script while the sizes were still the first probe's:

| step | twin extracted (ps) |
|---|---|
| shared diffusion, core beside the axis | 557 |
| every other track first | 516 |
| Q_N beside its inverter | 507 |

The same figures on the chosen sizes (`breakdown_redrawn.csv`, 24bfddb):

| figure | first release (13d7241) | redrawn (24bfddb) |
|---|---|---|
| core width of the twin, sf_dfrbp_4 (um) | 24.9, 34.5 | 19.5, 26.1 |
| twin at 1.0 pF, tt: schematic, extracted (ps) | 570.0, 817.9 | 302.0, 330.2 |
| extraction cost (ps) | 247.8 | 28.2 |
| largest single nets (ps) | sb 112, cn 55, D 35, sd 25, S 16 | sb 15, cn 9, S 8, CLK 7, cp 4 |
| worst path resistance cn / cp / m1 / m2 / sb / S (ohm) | 66 / 66 / 73 / 69 / 72 / 53 | 60 / 60 / 55 / 57 / 63 / 48 |
| wiring capacitance cn / cp / m1 / m2 / sb / S (fF) | 14.5 / 14.6 / 8.5 / 2.4 / 7.4 / 9.7 | 9.7 / 7.1 / 6.9 / 4.7 / 7.2 / 6.8 |

About 25 ohm of each path sits at the device terminals, and 60 ohm into 10 fF is under 1 ps, so the resistance is not where the delay went.

### Sizing the core

The transmission gates (both at one size), the master's forward gate and the S inverter were swept on the schematics with the twin's first stage (XMPP 21.6, XMPD 14.4 um) by `study/register_core/sweep.py` over `sweep.toml`, whose objective is the least average CLK to Q of the twin at 1.0 pF and tt, and in a flat optimum (within 1 percent) the smallest core. The planned grid had three widths an axis from 0.42 um. Its pick sat on the upper edge of three axes, so three blocks extended them, 360 points in all, every one clean at tt (`sweep_results.csv`, base 1d353c7):

| point | twin at 0.3 / 0.5 / 1.0 pF, tt (ps) | twin at 1.0 pF, ss (ps) |
|---|---|---|
| gates 0.74 / 1.12, master 0.74 / 1.12, S 1.48 / 2.24 (the first probe's) | 346.0 / 375.2 / 439.7 | 684.0 |
| pick: gates 1.86 / 2.79, master 2.96 / 4.44, S 3.72 / 5.58 | 248.4 / 274.0 / 335.8 | 525.6 |
| gates 1.48 / 2.22 | 255.0 / 280.7 / 342.4 | 535.8 |
| gate PMOS ratio 2.0 | 248.6 / 274.2 / 336.1 | 526.7 |
| master 2.22 / 3.33 | 254.7 / 280.4 / 342.3 | 535.1 |
| S 2.96 / 4.44 | 253.4 / 279.4 / 341.7 | 533.8 |
| S 4.44 / 6.66 | 247.0 / 272.5 / 334.1 | 523.0 |

The pick still sits on the upper edge of the gate and master axes, where the last steps gained about 1.9 percent each, so the grid does not bracket the optimum. On the layout the larger gates cost diffusion and the clock buffers, which the grid held at 0.74 / 1.12 um, became the limit. The clock buffers were then run as one more axis on the extracted layouts of the pick, each point with `sfcells draw`, `signoff extract` and `signoff sim signoff/sfcells.toml clk2q --corner tt` in its own copy of the project (outside the sweep script):

| clock buffers (NMOS / PMOS, um) | twin at 1.0 pF, tt (ps) | sf_dfrbp_4 (ps) | twin's CLK pin charge (fF) |
|---|---|---|---|
| 0.74 / 1.12 | 392 | 384 | |
| 1.48 / 2.22 | 358 | 325 | |
| 2.22 / 3.33 | 352 | 308 | 13.1 |
| 2.96 / 4.44 (chosen) | 348 | 300 | 15.9 |
| 3.72 / 5.58 | 348 | 297 | 18.9 |

2.96 / 4.44 um is within 1 percent of the least and the smaller of the two. The CLK pin now carries 15.9 fF against the first release's 7.9 fF and sg13g2_dfrbp_1's 3.6 fF, which a clock tree must drive.

### The twin's stage and the matched lead-gate stage

On the new core the twin's XMPP and XMPD were swept on extracted layouts by `study/register_core/stage.py` over `stage.toml` (nine points, `stage_results.csv`). The pick, XMPD 18.0 um with XMPP 1.8 times it, reads 329.7 ps at 1.0 pF and tt (515.0 ps at ss), 1.2 percent ahead of the next point. It also sits on the upper edge of both axes, so a larger twin may be faster still.

The stage input charge is measured on the schematics by charge over swing, with S, m2 and cp split from the core by 0 V sources: the twin's stage draws 83.0 fF from S. With the NAND3, the G inverter and XMPU unchanged, the lead-gate stage's XMPP and XMPD were scaled together, and a factor of 1.45 gives 70.5 fF at S, 6.1 fF at m2 and 7.5 fF at cp, 84.2 fF in all, 1.014 of the twin's. This is a schematic measurement, not one on a drawn study cell, so `miss:register_stage_cin` stays open.

### The redrawn registers in sign-off

`signoff run` on 24bfddb (a clean clone, eight cores) passes drc, lvs, pex, lef, original, rebuilt, logic and all six faults, and leaves spec open only on the pending rows. CLK to Q in ps, CLK and D through two sg13g2_inv_1:

| figure | tt 0.3 pF | tt 0.5 pF | tt 1.0 pF | ss 0.3 pF | ss 0.5 pF | ss 1.0 pF |
|---|---|---|---|---|---|---|
| sf_dfrbp_4 rise / fall, extracted | 247 / 256 | 259 / 271 | 284 / 304 | 385 / 398 | 404 / 421 | 444 / 472 |
| sf_dfrbp_4_cmos rise / fall, extracted | 263 / 262 | 284 / 282 | 334 / 325 | 410 / 407 | 444 / 437 | 523 / 506 |
| average: sf_dfrbp_4, twin, extracted | 251.6, 262.2 | 264.8, 282.8 | 293.8, 329.8 | 391.6, 408.5 | 412.3, 440.5 | 457.7, 514.9 |
| average: sf_dfrbp_4, twin, schematic | 215.1, 235.0 | 227.8, 254.7 | 254.2, 300.3 | 333.3, 362.2 | 353.1, 393.5 | 396.2, 466.7 |
| CLK to S, sf_dfrbp_4 and twin, extracted | 187.0, 186.8 | 186.8, 186.8 | 186.6, 186.8 | 290.6, 290.9 | 290.5, 290.9 | 290.3, 291.0 |
| CLK to S, schematic | 163.9, 166.5 | 163.6, 166.5 | 163.3, 166.5 | 249.8, 254.0 | 249.5, 254.1 | 249.2, 254.1 |
| sg13g2_dfrbp_1 + sg13g2_buf_8, kit schematics | 370.5 | 432.7 | 587.3 | 580.7 | 680.7 | 930.0 |
| sg13g2_dfrbp_2 + sg13g2_buf_16, kit schematics | 361.1 | 392.5 | 470.0 | 562.0 | 612.6 | 737.8 |
| sg13g2_dfrbp_1 alone | 917.7 | 1411.9 | 2647.4 | 1474.2 | 2271.9 | 4259.3 |
| speedup_pct (rows 5, 10 and 15) | 4.06 | 6.35 | 10.91 | 4.15 | 6.40 | 11.11 |
| over the buf_8 pair (dff_pair_1p0, at most 1.0) | 0.679 | 0.612 | 0.500 | 0.674 | 0.606 | 0.492 |
| over the buf_16 pair | 0.697 | 0.675 | 0.625 | 0.697 | 0.673 | 0.620 |
| t90_ratio (row 1.25 at 1.0 pF) | 1.108 | 1.127 | 1.158 | 1.120 | 1.138 | 1.167 |
| energy per output cycle: sf_dfrbp_4, twin, sg13g2_dfrbp_1 (pJ) | 1.22, 0.94, 0.54 | 1.50, 1.23, 0.83 | 2.22, 1.96, 1.55 | 0.99, 0.75, 0.44 | 1.22, 0.99, 0.67 | 1.80, 1.58, 1.25 |

The kit pairs are simulated from the kit's schematic netlists, which carry no wiring, while our registers are extracted with wire resistance, so the comparison favours the kit. The twin meets dff_twin_clk2q_1p0 at 329.8 ps (tt, limit 500 ps); at ss it reads 514.9 ps, beside a row that the architecture states at tt only. sf_dfrbp_4 meets dff_pair_1p0 at 0.500 (tt) and 0.492 (ss). The extraction now costs the twin 30 ps and sf_dfrbp_4 40 ps at 1.0 pF and tt, against 250 and 267 ps on the first core.

The three speed-up rows are still missed (4.1, 6.3 and 10.9 percent at tt). Both registers gained from the core, but the twin gained more: CLK to S fell from 615 to 187 ps, while the lead-gate path through cp, the NAND3 and G was sized for the first core. The register stage study starts from this core.

Beside the values before the change (`signoff run` on 3c479db; the reset-hold case on 13d7241 with the new clk2q deck):

| figure | before, tt / ss | redrawn, tt / ss |
|---|---|---|
| setup time of sf_dfrbp_4, twin (ps) | 331, 261 / 531, 415 | 207, 189 / 333, 306 |
| setup ratio (stretch row, probe 1.10) | 1.27 / 1.28 | 1.095 / 1.088 |
| hazard excursion of sf_dfrbp_4, twin, 0.01 pF (of VDD) | 0.363, 0.0013 / 0.354, 0.0010 | 0.033, 0.0004 / 0.030, 0.0003 |
| hazard excursion, 1.0 pF | 0.363, 0.0003 / 0.356, 0.0003 | 0.019, 0.0002 / 0.018, 0.0002 |
| falling-edge excursion, 0.01 pF | 0.038, 0.0003 / 0.034, 0.0002 | 0.033, 0.0002 / 0.030, 0.0002 |
| reset held across CLK, worst move of Q or Q_N, sf_dfrbp_4, twin (of VDD) | 0.0024, 0.0007 / 0.0020, 0.0007 | 0.0080, 0.0037 / 0.0080, 0.0041 |
| clear delay at 1.0 pF, CLK high and low, sf_dfrbp_4 (ps) | 1252, 838 / 2014, 1333 | 825, 691 / 1315, 1122 |
| lag of G after RESET_B, CLK high (ps) | 564 / 894 | 549 / 868 |
| CLK pin, sf_dfrbp_4 and twin (fF) | 7.91, 7.91 / 7.93, 7.93 | 15.2, 15.9 / 14.7, 15.4 |
| RESET_B pin, sf_dfrbp_4 and twin (fF) | 20.6, 8.1 / 19.7, 7.9 | 25.1, 14.4 / 24.2, 13.9 |
| idle clock, Q = 1, sf_dfrbp_4 and twin (fJ) | 314, 99 / 251, 80 | 327, 115 / 260, 91 |
| worst-state leakage over the twin's (limit 5) | 3.37 / 3.72 | 2.39 / 2.41 |
| Q high and low of sf_dfrbp_4, 10 uA (of VDD) | 0.99851, 0.00034 / 0.99762, 0.00054 | 0.99897, 0.00024 / 0.99835, 0.00038 |

The hazard row of sf_dfrbp_4, a listed miss on the first core, is met at every point and is now binding. We take the cause to be m2, now driven by the sized forward gate, which keeps a late value under the NAND3's load; this is reasoned, not simulated apart. With reset held low across a rising and a falling CLK, Q and Q_N stay within 0.008 of VDD of their reset levels in both cells (rows dfrbp_4_reset_hold and dfrbp_4_cmos_reset_hold), and Q_N accounts for the larger move.

### The first core

The first core's sf_dfrbp_4 and twin had the first probe's output stages (XMPP 11.55 and XMPD 17.30 um, and XMPP 21.60 and XMPD 14.40 um). Sign-off on 255c6c7 read these figures at tt and ss:

| figure | tt | ss |
|---|---|---|
| Q high of sf_dfrbp_4, 10 uA drawn (of VDD) | 0.99851 | 0.99762 |
| Q low of sf_dfrbp_4, 10 uA pushed in (of VDD) | 0.00034 | 0.00054 |
| Q high and low of sf_dfrbp_4_cmos (of VDD) | 0.99919, 0.00040 | 0.99871, 0.00065 |
| worst-state current of sf_dfrbp_4, Q = 0 and CLK high (nA) | 5.32 | 37.6 |
| worst-state current of sf_dfrbp_4_cmos, Q = 0 and CLK low (nA) | 1.58 | 10.1 |
| worst-state current of sg13g2_dfrbp_1, Q = 1 (nA) | 0.44 | 2.76 |
| dfrbp_4_ratio (limit 5, goal 1.5) | 3.37 | 3.72 |
| sf_row_dfrbp_4 and sf_row_dfrbp_4_cmos standby current (nA) | 14.4, 5.7 | 97.1, 34.3 |

The Q levels are those of the inverter (0.9979 and 0.0016 of VDD at tt). The leakage ratio is above the probe's 2.9 and 3.1. We take the cause to be that Q low leaves XMPU, XMPP and the 10 um PMOS of the G inverter leaking together, but this is reasoned and was not simulated device by device. With XMPP deleted (the pmos_deleted fault) Q high reads -0.206 of VDD at tt and -0.201 at ss. With CLK low G is low, so nothing holds Q up against the 10 uA.

The output paths of both registers meet their limits (``benches/paths.py`` on the netlists of the same run):

| device | Q path (ohm, limit 5) | supply path (ohm, limit 10) |
|---|---|---|
| XMPU of sf_dfrbp_4 | 1.82 | 0.71 |
| XMPP of sf_dfrbp_4 | 2.57 | 2.01 |
| XMPD of sf_dfrbp_4 | 2.13 | 1.68 |
| XMPP of sf_dfrbp_4_cmos | 2.21 | 1.34 |
| XMPD of sf_dfrbp_4_cmos | 2.27 | 1.92 |

#### CLK to Q, reset and hazards on the first core

`signoff run` on 3c479db runs the clk2q, hazard, falling and setup benches (README, "Benches") on the extracted registers. CLK to Q, in ps, with CLK and D through two sg13g2_inv_1:

| figure | tt 0.3 pF | tt 0.5 pF | tt 1.0 pF | ss 0.3 pF | ss 0.5 pF | ss 1.0 pF |
|---|---|---|---|---|---|---|
| sf_dfrbp_4 rise / fall | 800 / 591 | 809 / 613 | 829 / 661 | 1325 / 955 | 1340 / 989 | 1374 / 1063 |
| sf_dfrbp_4_cmos rise / fall | 859 / 588 | 891 / 615 | 967 / 672 | 1404 / 945 | 1454 / 986 | 1574 / 1077 |
| average: sf_dfrbp_4, twin, sg13g2_dfrbp_1 | 696, 723, 918 | 711, 753, 1412 | 745, 819, 2648 | 1140, 1174, 1474 | 1164, 1220, 2272 | 1219, 1326, 4260 |
| speedup_pct (rows 5, 10 and 15) | 3.83 | 5.56 | 9.09 | 2.93 | 4.59 | 8.06 |
| stock_ratio (row 0.35 at 1.0 pF) | 0.758 | 0.503 | 0.281 | 0.773 | 0.512 | 0.286 |
| t90_ratio (row 1.25 at 1.0 pF) | 1.056 | 1.053 | 1.052 | 1.062 | 1.058 | 1.056 |
| energy per output cycle: sf_dfrbp_4, twin, sg13g2_dfrbp_1 (pJ) | 4.15, 0.83, 0.54 | 4.41, 1.12, 0.83 | 5.07, 1.85, 1.55 | 3.52, 0.67, 0.44 | 3.73, 0.90, 0.67 | 4.27, 1.49, 1.25 |

All three speed-up rows are missed at both corners and stay pending with these values; dff_stock_1p0 and dff_t90_1p0 are met. The probe's schematic expected 15.3 to 21.4 percent. Two causes are measured:

- The core is slow. At 1.0 pF and tt the twin averages 819 ps against the probe's 430 ps, while sg13g2_dfrbp_1 agrees with the probe (2648 ps against 2649 ps). Our own schematics, run with `signoff sim signoff/sfcells.toml clk2q --corner tt --schematic` while the bench was written (cells of 8af51c7), give 568 ps for the twin and 476 ps for sf_dfrbp_4 at 1.0 pF (16.1 percent), and 475 and 430 ps at 0.3 pF (9.5 percent). So of the twin's 389 ps over the probe, 138 ps are our core and 251 ps the drawn wiring. The core's devices are mostly 0.42 um wide, and the probe had another buffer on S.
- XMPU fights XMPD. The lead-gate stage fires G from the master about four gate delays after CLK, but XMPD on S stays on until the slave and the S buffer have switched. In a second run of the deck that `signoff sim` wrote for tt and 1.0 pF on the cells of 8af51c7 (outside CI, with waveforms written), cp rises at 5.27 ns, G at 5.40 ns and S falls only at 5.87 ns, so the 90 um XMPU drives against the 17.3 um XMPD for about 470 ps and Q crosses 50 percent at 5.90 ns, 0.14 ns before the twin's. The fight costs the energy per cycle: 5.07 pJ against the twin's 1.85 pJ at 1.0 pF, and 4.15 against 0.83 pJ at 0.3 pF. The schematic run above gave 2.20 pJ at 0.3 pF, against the probe's 0.51 pJ.

So the register stage study must either keep XMPD off while G is high or take S earlier; a stage that only resizes XMPU cannot reach the rows.

Idle clock, pins and reset, the same run:

| figure | sf_dfrbp_4 tt / ss | sf_dfrbp_4_cmos tt / ss | sg13g2_dfrbp_1 tt / ss |
|---|---|---|---|
| energy per idle clock cycle, Q = 1 (fJ) | 314 / 251 | 99 / 80 | 37 / 33 |
| energy per idle clock cycle, Q = 0 (fJ) | 88 / 72 | 63 / 51 | 37 / 30 |
| CLK pin capacitance (fF) | 7.91 / 7.93 | 7.91 / 7.93 | 3.56 / 3.55 |
| RESET_B pin capacitance (fF) | 20.6 / 19.7 | 8.06 / 7.85 | 6.71 / 6.55 |
| clear delay, CLK high, at 0.3 / 1.0 pF (ps) | 1122, 1252 / 1811, 2014 | 1048, 1205 / 1678, 1928 | |
| clear delay, CLK low, at 0.3 / 1.0 pF (ps) | 708, 838 / 1128, 1333 | 703, 859 / 1111, 1361 | |
| G falls after RESET_B, CLK high (ps) | 564 / 894 | | |
| setup time at 1.0 pF, the worse of Q rising and falling (ps) | 331 / 531 | 261 / 415 | |

The idle clock with Q = 1 costs 3.2 times the twin's energy, not the probe's eight (both cells' cores draw more than the probe's). The RESET_B pin is 2.6 times the twin's, because the NAND3's 6 um RESET_B NMOS hangs on it. Setup is 1.27 (tt) and 1.28 (ss) times the twin's, against the probe's 1.10; its Q-falling edge grows most (321 against 193 ps at tt). In both CLK phases and at every load Q is low at the release and stays below 0.0004 of VDD until the next rising CLK, and G stays below 0.0004 of VDD from 2 ns into the reset (dfrbp_4_reset and dfrbp_4_cmos_reset, met). With CLK high the clear of sf_dfrbp_4 is 4 to 8 percent slower than the twin's, because G falls 0.56 ns (tt) to 0.89 ns (ss) after RESET_B; with CLK low it is within 3 percent of the twin's.

Hazards, the largest excursion of Q over VDD where Q did not take the new value:

| case | sf_dfrbp_4 tt | sf_dfrbp_4 ss | sf_dfrbp_4_cmos tt | sf_dfrbp_4_cmos ss |
|---|---|---|---|---|
| D and RESET_B sweeps, 0.01 pF | 0.363 (RESET_B released 178 ps after CLK) | 0.354 (D leaving 3 ps before CLK) | 0.0013 | 0.0010 |
| D and RESET_B sweeps, 1.0 pF | 0.363 (the same point) | 0.356 (D leaving 33 ps before CLK) | 0.0003 | 0.0003 |
| falling CLK edge, 0.0186 and 2.5074 ns, 0.01 pF | 0.038 (Q = 1, fast edge) | 0.034 | 0.0003 | 0.0002 |

The falling-edge rows are met at both slews, so the NAND3 keeps cp and Liberty needs no cap on CLK's slew for this case. The sweep row of sf_dfrbp_4 is missed (miss:dfrbp_4_hazard). At tt, D rising 268 ps before CLK and D falling 24 ps before it lift Q to 0.36 and 0.32 to 0.33 of VDD, and so does RESET_B released 178 ps after CLK (0.36). A second run of the first of these points, with waveforms, on the hazard deck that `signoff sim` wrote for tt and 1.0 pF on the cells of 8af51c7 (outside CI, an earlier timing of the same deck with the edge under test at 11 ns), shows what happens. m2 reaches 1.0 V before cp rises, but the master does not keep it: with cp high, m2 falls back to 0 within 0.6 ns. G follows cp and m2 and is high for about 600 ps meanwhile, and XMPU holds Q at 0.43 V against XMPD. Inside its setup window the twin's master loses a value in the same way, but with no G its Q does not move. sf_dfrbp_4 still takes D with RESET_B released 113 ps (tt) and 199 ps (ss) after CLK, where the twin holds from 14 ps (tt) and 87 ps (ss). We take the NAND3's load on m2 to be what lengthens the setup and moves this removal edge, but that is reasoned, not simulated apart. Q of sf_dfrbp_4 held at 1 dips by 2 to 4 percent of VDD at the falling CLK, when G falls, which is within the limit.

The sweeps use a fixed list of 16 offsets. They can step over a narrow window, as at ss, where no point fell inside the removal window that gave 0.363 at tt.

## History

The first sizing point (XMPP on A, XMPU 16 um, XMPP 2.76 um, XMPD 2.64 um) was chosen by a schematic grid whose script, grid and note are in the history of the repository (study/first_point, removed after 50ab6c1). Extracted with wire resistance, it gained -0.2, 7.5 and 13.8 percent over the old twin at 0.3, 0.5 and 1.0 pF and tt, its t90 ratio at 0.3 pF was 1.31 and its ring was 12 percent slower than the twin's.

The first study of this note (commit 5433e29) ran 134 grid points on the first drawing of the output stage, with fingers near 1 or 2 um, over the first, tail, split, control and chain topologies. Its grid, its results and its table of the best point of each topology are in the history of this file and of study/output_stage. It found that the first topology loses against the twin at every load (-15 to -23 percent), and that the three-stage chain is the fastest (23 to 54 percent over the twin) but leaks 7.9 times the twin's current, over the limit of 5. It chose the tail point XMPU 4, XMPP 6, share 0.70, n/p 0.35, which gained 6.8, 17.7 and 26.3 percent at tt and missed the energy-delay row at 0.3 pF (1.113 at tt, 1.124 at ss).

The re-pick on the redrawn output path (f2e23db) ran the tail, split and control blocks with every output device in its fewest fingers, and chose XMPU 4, XMPP 8, share 0.60, n/p 0.50 against a twin with XMPP in one finger. Its figures are the "before" columns of the inverter's sign-off tables above.

## Not covered here

Only the tt and ss corners were simulated. The inverter study ran the tail, split and control topologies only, and ran the controls for the six best candidates and for the finger blocks only. The first and chain topologies were not run again on the redrawn stage. The finger axis was run at the chosen sizes only, not over the whole grid. The NAND2 study ran the tail topology only. The lead-gate stage is the schematic probe's, scaled in XMPP and XMPD to the twin's input charge, and its stage study is not run yet. The core sweep and the twin's stage sweep both pick on the upper edge of some axes, and the clock-buffer axis ran outside the sweep script. The hazard sweeps ran with CLK through two sg13g2_inv_1 only, not at the ends of the slew index, and on a fixed list of offsets. Q_N is no output path in the rule's sense and reads 26 ohm from its pin to its inverter.
