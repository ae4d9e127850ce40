# Output-stage study of sf_inv_4

sf_inv_4 drives Y through an NCMOS stage in which MPP is driven from inside the cell. A pre-driver (XMPRE, XNPRE) turns A into G. G drives the gate of the NMOS pull-up XMPU and an inverter (XMPH, XNH) that makes H, and H drives the PMOS XMPP that finishes the rising edge. The pull-down XMPD stays on A. A therefore sees only XMPD and the pre-driver, and XMPP can be as large as the tail of the edge needs. Its twin sf_inv_4_cmos is a plain inverter of XMPP and XMPD on A, with the split of least average delay at the same input capacitance.

This note records how the stage was chosen. Every figure comes from layouts drawn by our generator and extracted with wire resistance by `signoff extract`, unless it says otherwise.

## Chosen sizes

Every device has L = 0.13 um. Widths are totals, split into ng fingers of equal width.

| cell | device | model | gate | W (um) | ng |
|---|---|---|---|---|---|
| sf_inv_4 | XMPRE | sg13_lv_pmos | A | 1.54 | 2 |
| sf_inv_4 | XNPRE | sg13_lv_nmos | A | 0.54 | 1 |
| sf_inv_4 | XMPH | sg13_lv_pmos | G | 1.50 | 2 |
| sf_inv_4 | XNH | sg13_lv_nmos | G | 0.75 | 1 |
| sf_inv_4 | XMPU | sg13_lv_nmos | G | 4.00 | 4 |
| sf_inv_4 | XMPP | sg13_lv_pmos | H | 6.00 | 6 |
| sf_inv_4 | XMPD | sg13_lv_nmos | A | 4.04 | 4 |
| sf_inv_4_cmos | XMPP | sg13_lv_pmos | A | 4.48 | 2 |
| sf_inv_4_cmos | XMPD | sg13_lv_nmos | A | 2.88 | 1 |

In the layout, the output devices sit right of the A riser and the pre-driver, the H inverter and the pull-up left of it. A reaches the stage on a Metal1 trunk, G on Metal2 and H on Metal3. XMPU has a gate bar of its own, which touches no other device and joins G only through its contacts, Metal1 and a Via1, so that the pullup_gate_contact_cut fault (every contact on that bar removed) leaves its gate open. The same module draws every topology below, and the twin is that module with XMPP and XMPD alone.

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

The objective was fixed in grid.toml before the grid was run. The study maximises the worst value of the three speed-up rows over the three loads and both corners. A point must also meet these rows at every load and corner: the t90 ratio, the input capacitance ratio, the gain over sg13g2_inv_4, the ring, the long net, our three energy-delay rows, both output levels and the leakage row (so leakage at ss is a constraint). It must also be faster than its own control, the same schematic without XMPU, at every load and corner. The controls are run for the six best candidates. When no point meets every constraint, the point that misses the fewest row values wins, and a control that was not run or is not slower counts as one more miss. Only the first, tail and split topologies are candidates.

### Twin splits and input charge

The twin was swept again on extracted layouts, with the total gate width on A of the first twin (7.36 um) and two finger rules. The twin is the split with the least average delay at 1.0 pF and tt.

| fingers near | XMPP W (um) | Cin tt (fF) | td_avg 1.0 pF tt (ps) | td_avg 1.0 pF ss (ps) |
|---|---|---|---|---|
| 1 um | 3.36 | 15.95 | 719 | 1139 |
| 1 um | 3.92 | 15.69 | 679 | 1079 |
| 1 um | 4.48 | 15.40 | 680 | 1086 |
| 1 um | 5.04 | 15.25 | 701 | 1123 |
| 1 um | 5.60 | 15.15 | 791 | 1278 |
| 1 um | 6.16 | 14.84 | 961 | 1560 |
| 2 um | 3.36 | 15.47 | 708 | 1123 |
| 2 um | 3.92 | 15.20 | 675 | 1076 |
| 2 um | 4.48 | 14.84 | 657 | 1048 |
| 2 um | 5.04 | 14.77 | 684 | 1094 |
| 2 um | 5.60 | 14.52 | 764 | 1232 |
| 2 um | 6.16 | 14.22 | 966 | 1570 |

After extraction the finger rule turns over. In schematic simulation, fingers near 1 um gave the least gate charge, but on the drawn layouts the wider fingers carry less wiring and diffusion charge. Every split is lighter with the 2 um rule, and all but the widest PMOS are faster. The twin moved to XMPP 4.48 um in two fingers and XMPD 2.88 um in one (14.84 fF at tt). It is also the fastest split at ss. The balanced twin, whose rise and fall are closest (XMPP 5.04 um), is 4 percent slower at 1.0 pF.

The input charge of the twin splits and two calibration splits of other totals is fitted as 3.32 fF plus 1.834 fF per um of NMOS and 1.415 fF per um of PMOS on A. One probe of each topology then measures what its pre-driver adds on top (0.59 to 1.14 fF), and every grid point is solved from that model. Every grid point that ran lands at 0.99 to 1.03 of the twin's input capacitance at both corners.

### Grid

| block | points | axes |
|---|---|---|
| first | 36 | XMPU 12, 16, 24; XMPP 2.25, 2.50, 2.75; MPD share 0.30, 0.36; pre-driver n/p 0.15, 0.25 |
| first (wide) | 12 | XMPU 12, 24; XMPP 2.25, 2.75, 3.25; MPD share 0.45, 0.55; pre-driver n/p 0.25 |
| tail | 54 | XMPU 4, 8, 16; XMPP 6, 10, 14; MPD share 0.40, 0.55, 0.70; pre-driver n/p 0.35, 0.50 |
| split | 8 | XMPU 4, 8; XMPP 10, 14; XMPPA 0.6, 1.2; MPD share 0.55; pre-driver n/p 0.50 |
| control | 18 | the tail axes without XMPU |
| chain | 6 | XMPP 8, 12, 16; XMPD 0.6 of XMPP; H inverter 0.20 and 0.30 of XMPP |

The H inverter is 0.25 of XMPP (XMPH) and half that (XNH) in the tail, split and control blocks. MPD share is the share of the twin's gate charge on A taken by XMPD. The first topology's axes run past the three edges where the first grid stopped. The first (wide) block was added after the first run of the grid, with the objective unchanged, because the shares of the first block had left XMPD at 1.7 to 2.1 um, under the 2.64 um of the first point.

Of the 134 grid points, 98 ran in full. 16 first-topology points (ten of them in the wide block) would have had a pre-driver under the least width and were not drawn, and six could not be drawn because their narrow XNPRE finger holds no G track above the Y track. 14 first-topology points ran but failed at ss, because their ring is so slow that the ring bench's 40 ns window holds fewer than nine rising edges. Those rows of results.csv name the reason.

## Results

study/output_stage/results.csv has one row for every point, probe, twin split and control, with every figure of the picker at both corners. It was written by `python3 study/output_stage/run.py` on the tree of commit 5433e29, and a second call after the shared finger rule and the NumPy fit went in wrote the same file. The twin table above and every study figure below come from it. frontier.svg plots the worst speed-up of each grid point against its worst t90 ratio, with one colour a topology and the chosen point circled.

Best point of each topology, worst values over both corners (speed-up in percent at 0.3, 0.5 and 1.0 pF):

| topology | sizes | speed-up tt | speed-up ss | t90 ratio | ring (%) | leakage ratio tt / ss | EDP at 0.3 pF tt / ss | misses |
|---|---|---|---|---|---|---|---|---|
| first | XMPU 12, XMPP 2.75, share 0.30, n/p 0.25 | -20.1, -17.2, -14.9 | -22.6, -19.8, -17.6 | 1.24 | -42.2 | 3.0 / 2.3 | 1.26 / 1.28 | 12 |
| tail (chosen) | XMPU 4, XMPP 6, share 0.70, n/p 0.35 | 6.8, 17.7, 26.3 | 6.1, 17.2, 26.0 | 0.82 | 16.0 | 2.8 / 2.2 | 1.11 / 1.12 | 2 |
| tail, best objective | XMPU 4, XMPP 10, share 0.70, n/p 0.35 | 9.9, 23.6, 34.5 | 9.3, 23.2, 34.2 | 0.61 | 25.8 | 4.0 / 3.2 | 1.17 / 1.18 | 2 and its control |
| split | XMPU 4, XMPP 10, XMPPA 0.6 | 5.5, 17.5, 27.2 | 4.8, 16.9, 26.6 | 0.58 | 21.3 | 4.2 / 3.4 | 1.16 / 1.17 | 2 |
| control | XMPP 14, share 0.70, n/p 0.50 | 13.3, 26.5, 37.4 | 13.0, 26.3, 37.2 | 0.53 | 33.0 | 4.5 / 3.7 | 1.11 / 1.11 | 2 |
| chain | XMPP 16, H 0.30 | 22.8, 38.9, 53.1 | 23.3, 39.4, 53.5 | 0.49 | 48.1 | 7.9 / 5.0 | 1.00 / 0.99 | 2 (leakage) |

The first topology loses against the new twin at every load. With XMPP on A, the t90 limit and the twin's input charge leave it no sizing that beats a twin drawn with the 2 um finger rule. The second topology is what makes the cell faster than its twin at every load.

The pull-up is the hard part. At the same widths, a tail point with XMPU is faster than its control at 0.5 and 1.0 pF, but at 0.3 pF the gate load of XMPU on G delays H and so XMPP. Five of the six best candidates by objective (XMPP 10 um) are 0.1 to 3.2 percent slower than their controls at 0.3 pF and ss, so the picker passed over them. The chosen point is faster than its control at every load and corner, by at least 4.6 percent (at ss and 0.3 pF) and by up to 11.3 percent (at tt and 1.0 pF). The best point of the control topology, which is Cin-matched in its own right, is faster still at 0.3 pF, so the pull-up earns its place against its own control and not against every cell without one.

The three-stage chain is the fastest, as the architecture expected (23 to 54 percent over the twin), and meets the energy-delay rows. Its leakage is 7.9 times the twin's at tt (limit 5), and it has no pull-up, so it is a comparison only. Against the balanced twin (XMPP 5.04 um), the chosen point gains 10.1, 20.7 and 29.2 percent at tt (9.7, 20.5 and 29.1 at ss), the comparison of the paper's Table I.

## The chosen point in sign-off

sf_inv_4 and sf_inv_4_cmos were redrawn at the chosen point and pass DRC, LVS and logic in `signoff run signoff/sfcells.toml` on commit 5433e29. The figures below are sign-off's own, read from build/signoff/sfcells/spec/.

| load (pF) | corner | td_avg sf_inv_4 / twin / sg13g2_inv_4 (ps) | speed-up (%) | gain over sg13g2_inv_4 (%) | t90 ratio | receiver delay sf_inv_4 / twin (ps) | energy sf_inv_4 / twin (pJ) | EDP ratio |
|---|---|---|---|---|---|---|---|---|
| 0.3 | tt | 212.9 / 228.5 / 224.1 | 6.8 | 5.0 | 0.816 | 279 / 303 | 0.541 / 0.453 | 1.113 |
| 0.5 | tt | 289.0 / 351.0 / 347.9 | 17.7 | 16.9 | 0.755 | 370 / 442 | 0.819 / 0.741 | 0.910 |
| 1.0 | tt | 484.3 / 656.8 / 657.0 | 26.3 | 26.3 | 0.707 | 591 / 775 | 1.529 / 1.461 | 0.772 |
| 0.3 | ss | 341.7 / 364.0 / 360.4 | 6.1 | 5.2 | 0.818 | 455 / 491 | 0.439 / 0.367 | 1.124 |
| 0.5 | ss | 463.3 / 559.7 / 560.1 | 17.2 | 17.3 | 0.754 | 603 / 716 | 0.664 / 0.600 | 0.916 |
| 1.0 | ss | 776.1 / 1048 / 1059 | 26.0 | 26.7 | 0.704 | 960 / 1254 | 1.238 / 1.184 | 0.774 |

| figure | tt | ss | limit |
|---|---|---|---|
| Cin sf_inv_4 / twin (fF) | 15.15 / 14.84 | 14.68 / 14.35 | |
| Cin ratio | 1.021 | 1.023 | 0.95 to 1.05 |
| ring period sf_inv_4 / twin (ps) | 1809 / 2175 | 2926 / 3484 | |
| ring speed-up (%) | 16.8 | 16.0 | at least 0 |
| long net, far-end speed-up (%) | 3.2 | 5.0 | at least 0 (our own row) |
| long net, far-end t90 ratio | 0.871 | 0.848 | |
| high level with 10 uA drawn (VDD) | 0.9971 | 0.9954 | at least 0.95 |
| low level with 10 uA pushed in (VDD) | 0.0017 | 0.0028 | at most 0.05 |
| standby current sf_inv_4, A low / A high (nA) | 0.29 / 0.45 | 1.41 / 3.77 | |
| worst-state current over the twin's | 2.81 | 2.21 | at most 5 |

The chosen point meets every speed-up row, the t90 ratio at every load, the input capacitance ratio, the 15 percent gain over sg13g2_inv_4, the ring row, both levels, the leakage row, the long net and the energy-delay rows at 0.5 and 1.0 pF. Their pending rows were removed. The paper's figures (25.2, 34.4 and 43.3 percent, and 37.7 percent for the ring) remain stretch rows and are not reached.

The energy-delay product at 0.3 pF is 1.113 (tt) and 1.124 (ss) of the twin's, against our own limit of 1.0, and stays listed as miss:inv_edp_0p3. The pre-driver, the H inverter and the fight between XMPP and XMPD during the two gate delays before H rises cost 0.09 pJ a cycle at tt, which the 7 percent gain at 0.3 pF does not pay for. No candidate of the grid met this row. The three with the least product at 0.3 pF were all tail points with XMPU 4 um and XMPP 6 um:

| MPD share, pre-driver n/p | EDP at 0.3 pF tt / ss | speed-up at 0.3 and 1.0 pF, ss (%) | other misses |
|---|---|---|---|
| 0.55, 0.50 | 1.105 / 1.114 | 2.6, 18.6 | the long net at tt (-0.04 percent) |
| 0.70, 0.50 | 1.108 / 1.116 | 5.4, 25.5 | none |
| 0.55, 0.35 | 1.113 / 1.124 | 2.8, 18.9 | none |

Of all grid points only the chain comes under 1.0 (0.999 at tt, 0.989 at ss), and it is no candidate.

## Second simulation

tests/hand/test_study.py compares the study's figures of the chosen point (its own extraction and `signoff sim` runs) with the delay bench of `signoff run`. On commit 5433e29 the average delays of sf_inv_4 and of the twin agree within 0.1 percent at every load and corner, well inside the 2 percent that the test allows, and the speed-ups within 0.1 points.

## Hand checks of the benches

Each bench is checked at 1.0 pF (0.3 pF for the ring) and tt against a hand calculation or a second simulation, by tests/hand/test_hand.py on the runs that sign-off leaves. The device figures come from DC runs of the schematic's device alone with the kit's models. The output levels now add the drop of the load current across the extracted wiring of Y and of the supply between the ports and the output devices, which is 36.6 ohm on the NMOS side and 31.4 ohm on the PMOS side of the redrawn cell. Without it, the low level of the redrawn cell missed its 20 percent tolerance (2.10 mV against 1.73 mV for MPD alone), because its larger MPD drops less and the wiring more.

The ring misses its hand check of six stage delays of the delay bench, by a factor of 1.42 (sf_inv_4) and 1.59 (twin), because each ring stage is driven by the slow edge of the stage before it while the delay bench drives the cell from an sg13g2_inv_1. It stays listed as miss:ring_period_hand. An open chain of the same stages agrees within 10 percent.

## History

The first sizing point (XMPP on A, XMPU 16 um, XMPP 2.76 um, XMPD 2.64 um) was chosen by a schematic grid in study/first_point, whose note is in the history of this file. Extracted with wire resistance, it gained -0.2, 7.5 and 13.8 percent over the old twin at 0.3, 0.5 and 1.0 pF and tt, its t90 ratio at 0.3 pF was 1.31 and its ring was 12 percent slower than the twin's.

## Not covered here

Only the tt and ss corners were simulated. The study ran the controls for the six best candidates only. The ring bench cannot measure a period longer than about 4.5 ns, so the slowest first-topology points have no ring figure at ss. The NAND2 and the registers will call the same output-stage module, but their sizes are not studied yet.
