# First sizing point of sf_inv_4

sf_inv_4 drives its output through an NCMOS stage. A pre-driver inverter (XMPRE, XNPRE) turns A into G, G drives the gate of the NMOS pull-up XMPU, the PMOS XMPP finishes the rising edge and the NMOS XMPD pulls down. Its twin sf_inv_4_cmos is a plain inverter of XMPP and XMPD with the same input capacitance on A. This note records the first sizing point of both schematics and the listed sweep that chose it. The full output-stage study, with the ring and the NAND2, comes later.

## Chosen sizes

Every device has L = 0.13 um. Widths are totals, split into ng fingers of equal width.

| cell | device | model | W (um) | ng | finger (um) |
|---|---|---|---|---|---|
| sf_inv_4 | XMPRE | sg13_lv_pmos | 1.37 | 1 | 1.37 |
| sf_inv_4 | XNPRE | sg13_lv_nmos | 0.34 | 1 | 0.34 |
| sf_inv_4 | XMPU | sg13_lv_nmos | 16.00 | 16 | 1.00 |
| sf_inv_4 | XMPP | sg13_lv_pmos | 2.76 | 3 | 0.92 |
| sf_inv_4 | XMPD | sg13_lv_nmos | 2.64 | 3 | 0.88 |
| sf_inv_4_cmos | XMPP | sg13_lv_pmos | 4.48 | 4 | 1.12 |
| sf_inv_4_cmos | XMPD | sg13_lv_nmos | 2.88 | 3 | 0.96 |

The schematics are cells/sf_inv_4/sf_inv_4.spice and cells/sf_inv_4_cmos/sf_inv_4_cmos.spice. Every finger is within the layout limits (NMOS at most 4.40 um, PMOS at most 5.00 um, at least 0.30 um, on the 0.01 um grid).

## How the numbers were made

Every figure in this note comes from one command, run in the repository root:

```
python3 study/first_point/run.py
```

It reads study/first_point/grid.toml, writes one ngspice deck per point and corner under build/study/first_point/, runs at most three single-threaded ngspice processes at a time and writes study/first_point/results.csv with one row per point and corner. A folder whose deck is unchanged and whose log is complete is not run again. The last stage simulates the two committed schematics from cells/ and prints a warning if they differ from the chosen grid point. They do not, and their rows (kind `committed`) are the figures below.

What was simulated:

- schematic netlists only, without layout parasitics, with the kit's cornerMOSlv.lib
- corners tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)
- input from a pulse source through two sg13g2_inv_1, one driver chain per load, loads of 0.3, 0.5 and 1.0 pF
- an sg13g2_inv_1 receiver on Y, itself loaded with a second sg13g2_inv_1
- a separate supply source for the cell under test, so that its energy and standby current exclude the driver and the receiver
- static copies of the cell with A held low and 10 uA drawn from Y, with A held high and 10 uA pushed into Y, and with A held in each state and Y open

Delays run from A at 50 percent to Y at 50 percent. The time to 90 percent (t90) runs from A falling through 50 percent to Y rising through 90 percent of VDD. The input capacitance is the charge delivered into A over a full rising and a full falling edge, averaged and divided by VDD, on the 1.0 pF copy. The energy per output cycle is the charge drawn from the cell's own VDD over one fall and one rise, times VDD. The receiver delay runs from A at 50 percent to the receiver output at 50 percent, averaged over both edges.

## Finger rule and input charge

The kit's models give a gate charge per um that falls as fingers get narrower. Two plain inverters of 4.48 um PMOS and 2.96 um NMOS (2.97 um when drawn as three fingers) read 15.15 fF at tt with one finger each and 12.92 fF with fingers near 1 um, while their delay at 1.0 pF moves by less than 2 percent. The finger count is therefore part of the split, and the twin sweep tries three rules: the widest legal finger, fingers near 2 um and fingers near 1 um. The NCMOS grid is drawn with the rule of the winning twin, so both cells are compared like for like.

Before the grid, the study fits the input charge of the twin and calibration inverters of that rule as a charge per um and per finger for each type, and measures one NCMOS probe point for the charge that the pre-driver adds beyond its gate widths (0.73 fF at tt). The grid widths are solved from this model, and every grid point lands within 1.5 percent of the twin's input capacitance at both corners.

## Twin split sweep

The target input capacitance is that of sg13g2_inv_4, 12.77 fF at tt. For each finger rule and each listed PMOS width, the NMOS width is set by the linear charge per um of that rule. The twin is the split with the least average delay at 1.0 pF and tt.

| fingers | MPP W (um, ng) | MPD W (um, ng) | Cin tt (fF) | td_avg 1.0 pF tt (ps) | td_avg 1.0 pF ss (ps) |
|---|---|---|---|---|---|
| widest | 2.80 (1) | 3.62 (1) | 13.48 | 800 | 1280 |
| widest | 3.36 (1) | 2.98 (1) | 13.09 | 752 | 1209 |
| widest | 3.92 (1) | 2.33 (1) | 12.67 | 759 | 1226 |
| widest | 4.48 (1) | 1.68 (1) | 12.26 | 844 | 1372 |
| widest | 5.04 (2) | 1.04 (1) | 11.10 | 1109 | 1817 |
| widest | 5.60 (2) | 0.39 (1) | 10.60 | 2486 | 4158 |
| widest | 6.16 (2) | 0.30 (1) | 11.35 | 3070 | 5127 |
| near 2 um | 2.80 (1) | 3.92 (2) | 12.98 | 793 | 1270 |
| near 2 um | 3.36 (2) | 3.30 (2) | 12.30 | 730 | 1168 |
| near 2 um | 3.92 (2) | 2.66 (1) | 12.80 | 710 | 1140 |
| near 2 um | 4.48 (2) | 2.03 (1) | 12.35 | 754 | 1218 |
| near 2 um | 5.04 (3) | 1.40 (1) | 11.63 | 895 | 1456 |
| near 2 um | 5.61 (3) | 0.77 (1) | 11.17 | 1373 | 2264 |
| near 2 um | 6.15 (3) | 0.30 (1) | 11.01 | 3067 | 5122 |
| near 1 um | 2.79 (3) | 4.48 (4) | 12.80 | 766 | 1215 |
| near 1 um | 3.36 (3) | 3.96 (4) | 12.82 | 698 | 1113 |
| near 1 um | 3.92 (4) | 3.42 (3) | 12.82 | 660 | 1054 |
| near 1 um | 4.48 (4) | 2.88 (3) | 12.75 | 658 | 1058 |
| near 1 um | 5.05 (5) | 2.34 (2) | 12.82 | 677 | 1091 |
| near 1 um | 5.58 (6) | 1.80 (2) | 12.55 | 758 | 1231 |
| near 1 um | 6.18 (6) | 1.27 (1) | 12.86 | 901 | 1467 |

The twin is 4.48 um PMOS and 2.88 um NMOS with fingers near 1 um, which is within 0.08 um of sg13g2_inv_4 itself and matches its delay within 2 ps. The choice does not hold exactly at ss. There the next split (3.92 um PMOS, 3.42 um NMOS) is faster by 4 ps (0.4 percent), which is below the step of the sweep. The widest-finger rule makes the best twin 14 percent slower at 1.0 pF, so an NCMOS cell compared against it would show a speed-up that comes from the finger rule and not from the output stage.

## NCMOS grid

The grid has four axes, listed in grid.toml:

| axis | values |
|---|---|
| XMPU width (um) | 6, 8, 12, 16 |
| XMPP width (um) | 2.75, 3.00, 3.25 |
| XMPD share of the input charge | 0.36, 0.39, 0.42 |
| XNPRE over XMPRE width | 0.25, 0.35 |

The pre-driver takes the input charge that XMPD and XMPP leave. Drawn widths are rounded to equal fingers on the 0.01 um grid, so 2.75 um becomes three fingers of 0.92 um (2.76 um). Of the 72 combinations, 28 leave a pre-driver of at least 0.30 um on both devices and were simulated. The objective is fixed: maximise the worst speed-up over the three loads and both corners, subject to a t90 ratio of at most 1.25 at every load and corner and an input capacitance ratio to the twin between 0.95 and 1.05 at both corners. 16 points meet the constraints. The best, XMPU 16 um, XMPP 2.75 um, XMPD share 0.36 and pre-driver ratio 0.25, has a worst-load speed-up of 6.3 percent. The next (XMPU 12 um, XMPP 3.00 um, share 0.39, ratio 0.35) has 6.2 percent. With XMPP at 2.75 um, a larger XMPD share (0.39 or 0.42) gives up to 8.0 percent, but its t90 ratio is 1.26 to 1.31.

grid.toml is the third grid of this step. The axis bounds of the first two were moved after their results were seen (the first had only a widest-finger twin, the second landed 4 to 9 percent over the twin's input capacitance), while the objective stayed as stated. Their results are not kept.

Note that the chosen point sits on the low edge of three axes (XMPP, XMPD share and pre-driver ratio). The grid was bounded by the 0.30 um minimum pre-driver width and by t90, and the full study should extend it below these edges.

## Results at the chosen point

Figures are those of the committed schematics. Speed-up is (td_avg of the twin - td_avg) / td_avg of the twin.

Delay, t90 and receiver at tt:

| load (pF) | td_avg sf_inv_4 (ps) | td_avg twin (ps) | speed-up (%) | t90 sf_inv_4 (ps) | t90 twin (ps) | t90 ratio | receiver sf_inv_4 (ps) | receiver twin (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.3 | 207 | 225 | 8.0 | 644 | 526 | 1.23 | 292 | 302 |
| 0.5 | 298 | 349 | 14.6 | 993 | 845 | 1.17 | 402 | 443 |
| 1.0 | 528 | 658 | 19.7 | 1872 | 1645 | 1.14 | 664 | 783 |

Delay, t90 and receiver at ss:

| load (pF) | td_avg sf_inv_4 (ps) | td_avg twin (ps) | speed-up (%) | t90 sf_inv_4 (ps) | t90 twin (ps) | t90 ratio | receiver sf_inv_4 (ps) | receiver twin (ps) |
|---|---|---|---|---|---|---|---|---|
| 0.3 | 337 | 359 | 6.3 | 1002 | 810 | 1.24 | 485 | 491 |
| 0.5 | 491 | 559 | 12.2 | 1547 | 1303 | 1.19 | 672 | 721 |
| 1.0 | 879 | 1058 | 16.9 | 2916 | 2533 | 1.15 | 1115 | 1272 |

sg13g2_inv_4 has td_avg of 224, 348 and 657 ps at tt and 359, 559 and 1058 ps at ss, so sf_inv_4 gains 19.6 percent (tt) and 16.9 percent (ss) over it at 1.0 pF.

Supply energy per output cycle (pJ):

| load (pF) | sf_inv_4 tt | twin tt | sg13g2_inv_4 tt | sf_inv_4 ss | twin ss | sg13g2_inv_4 ss |
|---|---|---|---|---|---|---|
| 0.3 | 0.466 | 0.450 | 0.450 | 0.377 | 0.364 | 0.364 |
| 0.5 | 0.754 | 0.738 | 0.738 | 0.611 | 0.598 | 0.597 |
| 1.0 | 1.474 | 1.458 | 1.458 | 1.194 | 1.181 | 1.181 |

The pre-driver and G cost about 0.016 pJ per cycle at tt, independent of the load.

Input capacitance, DC levels and standby current:

| cell | corner | Cin (fF) | Cin ratio to twin | high level (VDD) | low level (VDD) | IDD, A low (nA) | IDD, A high (nA) |
|---|---|---|---|---|---|---|---|
| sf_inv_4 | tt | 12.89 | 1.011 | 0.9942 | 0.0022 | 0.13 | 0.55 |
| sf_inv_4_cmos | tt | 12.75 | | 0.9964 | 0.0020 | 0.14 | 0.18 |
| sg13g2_inv_4 | tt | 12.77 | | 0.9964 | 0.0020 | 0.13 | 0.18 |
| sf_inv_4 | ss | 12.07 | 1.013 | 0.9906 | 0.0038 | 0.52 | 4.43 |
| sf_inv_4_cmos | ss | 11.91 | | 0.9942 | 0.0035 | 0.52 | 1.74 |
| sg13g2_inv_4 | ss | 11.91 | | 0.9942 | 0.0035 | 0.49 | 1.74 |

The levels are taken with 10 uA drawn from Y when high and pushed into Y when low. With A high, XMPU, XMPP and XMPRE all leak, so the worst-state standby current is 3.1 times the twin's at tt and 2.5 times at ss.

## Targets in schematic simulation

In schematic simulation the first point meets the input capacitance ratio, the t90 ratio at every load and corner, the output levels, the 15 percent gain over sg13g2_inv_4 at 1.0 pF and the 0.3 pF speed-up limit. The following are missed:

| figure | limit | tt | ss |
|---|---|---|---|
| speed-up at 0.5 pF | at least 15 percent | 14.6 percent | 12.2 percent |
| speed-up at 1.0 pF | at least 25 percent | 19.7 percent | 16.9 percent |
| worst-state standby current over the twin's (stretch goal) | at most 1.5 | 3.1 | 2.5 |

The speed-up is also below the schematic estimate of about 8, 18 and 26 percent at 0.3, 0.5 and 1.0 pF. Most of the gap is the twin. Against the best widest-finger twin (752 ps at 1.0 pF and tt) the same 528 ps would be a 30 percent gain, but that twin is not the fastest split at this input capacitance.

## After extraction

Since the benches were built, sign-off measures the committed cells itself. `signoff run signoff/sfcells.toml` extracts sf_inv_4 and sf_inv_4_cmos from their layouts with wire resistance (`parasitics = "rc"`) and runs the delay, ring, levels and leakage benches (`benches/*.sp`) on those netlists at tt and ss. The post script `benches/figures.py` turns each run's measures into the figures of the specification. The figures below come from that run on commit 80daa78, read from build/signoff/sfcells/spec/. The C-only column comes from the same delay bench on the same layouts extracted without resistance, with the configuration study/parasitics/sfcells_c.toml:

```
signoff run signoff/sfcells.toml
signoff sim study/parasitics/sfcells_c.toml delay
```

The delay bench drives each cell from one pulse source through its own two sg13g2_inv_1, loads it with the load capacitor and an sg13g2_inv_1 receiver that drives a second sg13g2_inv_1, and feeds it from its own supply source. The kit cells in the deck (the drivers, the receivers and sg13g2_inv_4) are netlists that sign-off extracts from the kit's own layouts, with wiring capacitance and no wire resistance.

Wire resistance costs the NCMOS cell more than its twin, because G runs on a poly bar across the 16 pull-up fingers and Y and G are long:

| load (pF) | corner | td_avg sf_inv_4, RC (ps) | td_avg twin, RC (ps) | speed-up, RC (%) | speed-up, C only (%) | t90 ratio, RC | t90 ratio, C only |
|---|---|---|---|---|---|---|---|
| 0.3 | tt | 237.4 | 237.0 | -0.2 | 1.7 | 1.307 | 1.291 |
| 0.5 | tt | 336.2 | 363.7 | 7.5 | 10.3 | 1.239 | 1.216 |
| 1.0 | tt | 586.0 | 680.1 | 13.8 | 17.5 | 1.187 | 1.159 |
| 0.3 | ss | 382.1 | 377.9 | -1.1 | 0.1 | 1.312 | 1.302 |
| 0.5 | ss | 543.8 | 580.4 | 6.3 | 8.1 | 1.243 | 1.229 |
| 1.0 | ss | 951.4 | 1086.2 | 12.4 | 14.7 | 1.190 | 1.172 |

The C-only figures agree with those of `python3 study/first_point/run.py --netlists build/extracted` on the layout of e2d5baf within a picosecond, so the bench and the study measure the same thing.

More figures of the RC run:

| figure | corner | 0.3 pF | 0.5 pF | 1.0 pF |
|---|---|---|---|---|
| t90 sf_inv_4 / twin (ps) | tt | 719 / 550 | 1091 / 880 | 2026 / 1707 |
| receiver delay sf_inv_4 / twin (ps) | tt | 321 / 312 | 438 / 455 | 718 / 800 |
| energy per cycle sf_inv_4 / twin / sg13g2_inv_4 (pJ) | tt | 0.482 / 0.453 / 0.450 | 0.770 / 0.741 / 0.739 | 1.490 / 1.461 / 1.459 |
| energy-delay ratio to the twin | tt | 1.065 | 0.960 | 0.878 |
| t90 sf_inv_4 / twin (ps) | ss | 1104 / 841 | 1671 / 1344 | 3095 / 2600 |
| receiver delay sf_inv_4 / twin (ps) | ss | 528 / 507 | 721 / 739 | 1182 / 1294 |
| energy per cycle sf_inv_4 / twin / sg13g2_inv_4 (pJ) | ss | 0.391 / 0.367 / 0.365 | 0.624 / 0.600 / 0.598 | 1.207 / 1.184 / 1.181 |
| energy-delay ratio to the twin | ss | 1.077 | 0.974 | 0.893 |

| figure | tt | ss |
|---|---|---|
| Cin sf_inv_4 / twin / sg13g2_inv_4 (fF) | 15.71 / 15.40 / 12.25 | 15.22 / 14.91 / 11.74 |
| gain over sg13g2_inv_4 at 1.0 pF (%) | 10.8 | 10.2 |
| high level with 10 uA drawn (VDD) | 0.9939 | 0.9902 |
| low level with 10 uA pushed in (VDD) | 0.0026 | 0.0042 |
| standby current sf_inv_4, A low / A high (nA) | 0.12 / 0.55 | 0.52 / 4.43 |
| standby current twin, A low / A high (nA) | 0.13 / 0.18 | 0.52 / 1.74 |
| worst-state current over the twin's | 3.03 | 2.54 |
| ring period sf_inv_4 / twin (ps) | 2557 / 2277 | 4200 / 3663 |
| ring speed-up (%) | -12.3 | -14.6 |
| ring high level sf_inv_4 / twin (VDD) | 0.959 / 0.988 | 0.969 / 0.992 |

sg13g2_inv_4 has the devices of the twin, but its input carries 3.2 fF less, because our cells bring A from the pad-side pin to the core-side pin under both bands. Its netlist also has no wire resistance, so the gain over it is not a like-for-like figure.

Against the limits, the first point meets the input capacitance ratio, the t90 ratio at 0.5 and 1.0 pF, both output levels and the leakage row at both corners. It misses every speed-up row, the t90 ratio at 0.3 pF, the 15 percent gain over sg13g2_inv_4 and the ring row. Each miss stands in signoff/pending with the values above. Our own energy-delay rows (at most the twin's at every load) hold at 0.5 and 1.0 pF, where sign-off binds them, and miss at 0.3 pF, where only tests/hand/test_edp.py can bind the row and lists it as miss:inv_edp_0p3. At 0.3 pF the pre-driver's energy outweighs a gain that is no longer there.

## Hand checks of the benches

Each bench is checked at 1.0 pF (0.3 pF for the ring) and tt against a hand calculation or a second simulation, by tests/hand/test_hand.py on the runs that sign-off leaves. The device figures come from DC runs of the schematic's device alone with the kit's models.

| figure | bench | hand value | tolerance |
|---|---|---|---|
| speed-up, t90 ratio, gain over the stock cell | 13.84 %, 1.187, 10.81 % | recomputed from the printed rise, fall and t90 | 0.01 % |
| rise / fall delay of the twin | 741 / 620 ps | (CL + Y wiring) x VDD/2 over the mean current of MPP / MPD over the first half of the swing: 688 / 551 ps | 20 % each, 10 % on their ratio |
| energy per cycle of the twin | 1.461 pJ | (CL + Y wiring + receiver gate) x VDD^2: 1.451 pJ | 10 % |
| Cin of sf_inv_4 / twin | 15.71 / 15.40 fF | gate area on A x 3.9 eps0 / toxo of the kit's models: 15.38 / 15.98 fF | 25 % |
| drop of the high level of sf_inv_4 | 7.30 mV | 10 uA through MPP alone: 6.92 mV | 20 % |
| low level of sf_inv_4 | 3.07 mV | 10 uA through MPD alone: 2.68 mV | 20 % |
| standby current of the twin, A low / A high | 0.128 / 0.180 nA | MPD off plus MPP's gate leakage / MPP off: 0.137 / 0.184 nA | 20 % |
| ring period sf_inv_4 / twin | 2557 / 2277 ps | six stage delays of the delay bench at 0.3 pF: 1424 / 1422 ps | 30 %, missed |
| ring period sf_inv_4 / twin | 2557 / 2277 ps | six delays of the third stage of an open chain of the same stages: 2608 / 2293 ps | 10 % |

The ring misses its hand check by a factor of 1.8 (sf_inv_4) and 1.6 (twin), because each ring stage is driven by the slow edge of the stage before it (480 to 630 ps from 10 to 90 percent at 0.3 pF) while the delay bench drives the cell from an sg13g2_inv_1. The test stays in as miss:ring_period_hand. The open chain, whose third stage sees the same edge as a ring stage, agrees within 10 percent. A swapped rise and fall in the delay bench is caught by the ratio of the two edges, which the hand values put at 1.25 against 1.20 measured and 0.84 swapped.

## Not covered here

The NAND2 and any corner other than tt and ss were not simulated for this point. Only the ring uses an NCMOS stage to drive an NCMOS stage.
