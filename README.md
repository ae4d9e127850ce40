# sfcells

sfcells is a library of I/O-side cells for IHP SG13G2. The cells are placed in a row along the core side of the sg13g2_io pad ring, one per pad pitch, and drive long nets of 0.3 to 1.0 pF. Each logic cell has an NCMOS output: a CMOS pre-driver drives the gate of an sg13_lv_nmos pull-up (a source follower), and an sg13_lv_pmos in parallel takes the output the rest of the way to VDD. Every NCMOS cell has a CMOS twin drawn and extracted the same way. The twins of sf_inv_4 and sf_nand2_4 are held to the input capacitance of A within 0.95 to 1.05 (rows inv_cin and nand2_cin). The twin of sf_dfrbp_4 has the same core, and the input capacitance of its output stage is to be within 0.95 to 1.05 of the lead-gate stage's (row register_stage_cin, still open in `signoff/pending`); the register pins are not held to a ratio. RESET_B of sf_dfrbp_4 also drives the lead-gate NAND3 and carries 25.1 fF against the twin's 14.4 fF at tt (24.2 and 13.9 fF at ss; `signoff run` on 24bfddb, in [Output-stage studies of sf_inv_4 and sf_nand2_4](doc/sizing.md), section The redrawn registers in sign-off). Each logic cell and its twin are compared with the kit's sg13g2_inv_4, and each register and its twin with sg13g2_dfrbp_1 alone and followed by sg13g2_buf_8.

Every cell is an 80 um by 22.68 um block with supply bands on Metal2 and Metal3 along both long sides, so that cells join their bands by abutment. The frame, the legal orientations on each side of the die and the way a block feeds the bands are described in [doc/frame.md](doc/frame.md), the output-stage study that sized sf_inv_4 and sf_nand2_4 in [doc/sizing.md](doc/sizing.md) and the review findings in [doc/design_review.rst](doc/design_review.rst).

## Cells

| cell | function | output | status |
|---|---|---|---|
| sf_inv_4 | Y = !A | NCMOS | drawn, DRC and LVS clean |
| sf_inv_4_cmos | Y = !A | CMOS twin | drawn, DRC and LVS clean |
| sf_nand2_4 | Y = !(A & B) | NCMOS | drawn, DRC and LVS clean |
| sf_nand2_4_cmos | Y = !(A & B) | CMOS twin | drawn, DRC and LVS clean |
| sf_dfrbp_4 | D flip-flop, rising CLK, active-low RESET_B, Q and Q_N | NCMOS on Q (lead-gate stage) | drawn, DRC and LVS clean |
| sf_dfrbp_4_cmos | as sf_dfrbp_4 | CMOS twin on Q | drawn, DRC and LVS clean |
| sf_tap | well and substrate ties | none | drawn, DRC and LVS clean |
| sf_fill | frame only | none | drawn, DRC and LVS clean |

Every other cell of the specification, with every unmet figure, is listed in `signoff/pending`.

| pin | side | layer | place |
|---|---|---|---|
| A | pad side | Metal2 | x = 39.66 to 40.34, covers the p2c pin of sg13g2_IOPadIn in N and FN |
| A, Y | core side | Metal2 | slots every 4.00 um (A at 40.00, 0.68 um wide; Y at 48.00, 3.16 um wide over eight Via1 cuts) |
| B | core side | Metal2 | at 56.00, 0.68 um wide, in sf_nand2_4 and its twin |
| D | pad side and core side | Metal2 | as A of the logic cells, in sf_dfrbp_4 and its twin |
| CLK, RESET_B, Q_N | core side | Metal2 | at 8.00, 4.00 and 36.00, 0.68 um wide |
| Q | core side | Metal2 | at 52.00, 3.16 um wide over eight Via1 cuts |
| VDD, VSS | both long sides | Metal3 | the bands, x = 0 to 80 |

## Benches

Sign-off runs every bench at tt (1.20 V, 25 C) and ss (1.08 V, 125 C) on the netlists that `signoff extract` writes. Our cells with transistors are extracted with wire resistance (`parasitics = "rc"`), and sf_tap, sf_fill and their rows, which hold no MOS, with capacitance only. The kit cells in a deck (sg13g2_inv_1, sg13g2_inv_4 and sg13g2_dfrbp_1) are extracted by sign-off from the kit's own layouts with wiring capacitance and no wire resistance, so the comparison with sg13g2_inv_4 has wiring on both sides but resistance on ours only. `benches/figures.py` is the post script that turns each run's measures into figures.

Every deck simulates once, except the hazard and setup decks, which run one transient for each pass of a loop with a fixed count (16 and 10) and none from their netlist. `ngspice -b` carries out the `.control` block and then the netlist's analyses, so a deck with a `.tran` line keeps only `set num_threads=1` in its block. `tests/test_decks.py` counts the analyses of every bench deck, and `tests/hand/test_hand.py` holds the log of every sign-off run to the count of its own deck.

`benches/timing.py` is the post script of the four register timing benches (clk2q, hazard, falling and setup). It takes every delay from the printed times of the edges and refuses edges out of their order, an idle cycle or a reset case whose Q is not in the state the bench set, a sweep point that did not start from its state or lacks a measure, a sweep whose points all took the new value or all held, and a setup search that never passed, never failed or whose reference delay is not that of its own edge. The clk2q, hazard, falling and setup decks use the KLU solver, with which the three clk2q runs at tt, side by side on eight cores, took 35 s instead of 63 s with Sparse 1.3 and gave the same delays to 0.01 ps (two `signoff sim signoff/sfcells.toml clk2q --corner tt` runs on the cells of 8af51c7, made while the deck was written), and Gear integration as the levels bench does.

| bench | deck | cells | figures |
|---|---|---|---|
| delay | benches/delay.sp, at 0.3, 0.5 and 1.0 pF | sf_inv_4, sf_inv_4_cmos, sg13g2_inv_4, each driven through two sg13g2_inv_1 and loaded by an sg13g2_inv_1 receiver; sf_inv_4 and sf_inv_4_cmos again on a 2.0 mm by 0.5 um Metal4 line (20 pi segments from the kit's tech LEF) with 0.2 pF and an sg13g2_inv_1 at the far end, whatever the load; sf_nand2_4 and sf_nand2_4_cmos twice each, driven and loaded as the inverters, once with A switching and B held high and once with B switching and A held high | inv_speedup_pct, inv_t90_ratio, inv_cin_ratio, inv_stock_speedup_pct, inv_edp_ratio, inv_long_speedup_pct, inv_long_t90_ratio; nand2_speedup_pct, nand2_t90_ratio, nand2_cin_ratio and nand2_edp_ratio, each the worse of the two inputs, with the per-input values and a flag naming the worse input; per cell (and input) the rise, fall and average delay, t90, slews, receiver delay, input capacitance and energy per cycle, and the far-end average delay and t90 on the line |
| ring | benches/ring.sp | three sf_inv_4 and three sf_inv_4_cmos, 0.3 pF a stage, both started with stage 1 held at 0 V for the operating point | speedup_pct, both periods and both swings |
| levels | benches/levels.sp | the three inverters with 10 uA drawn from Y high and pushed into Y low; both NAND2 cells in the three input states that give Y high and in A = B = 1; both registers with Q high and Q low, each with CLK held high and held low, 10 uA drawn or pushed in | inv_4_high_frac, inv_4_low_frac, the same for the twin and sg13g2_inv_4, nand2_4_high_frac (the lowest of the three high states), nand2_4_low_frac, the twin's, dfrbp_4_high_frac (the lower of the two CLK states), dfrbp_4_low_frac, the twin's, and each state's level |
| leakage | benches/leakage.sp | the three inverters with A held low and high, both NAND2 cells in all four input states, both registers and sg13g2_dfrbp_1 with Q = 0 and Q = 1, each with CLK held high and held low and D at the stored value, each on its own source | inv_4_ratio, nand2_4_ratio, dfrbp_4_ratio (worst state over the twin's worst state), dfrbp_4_stock_ratio and every state's current |
| clk2q | benches/clk2q.sp, at 0.3, 0.5 and 1.0 pF | sf_dfrbp_4, sf_dfrbp_4_cmos and sg13g2_dfrbp_1, each on its own source, with CLK, D and RESET_B each driven through two sg13g2_inv_1 and RESET_B high except in the reset cases, in one 240 ns transient: Q rising, falling, rising, held at 1 and held at 0 on five rising CLK edges, then RESET_B low for 4 ns with CLK high and again with CLK low, each followed by a rising CLK with D = 1, then RESET_B held low across a rising and a falling CLK with D = 1 and again with D = 0; a second run of the same deck from the schematic netlists over its first two rising CLK edges, with sg13g2_dfrbp_1 followed by sg13g2_buf_8 and sg13g2_dfrbp_2 followed by sg13g2_buf_16 added, each driven as sg13g2_dfrbp_1 with the load on the buffer | speedup_pct, stock_ratio, t90_ratio; per cell the rise, fall and average CLK to Q, t90, energy per output cycle (two clock cycles), energy per idle clock cycle with Q held at 1 and at 0, and the CLK and RESET_B pin capacitances (charge over swing); for both registers the clear delay (RESET_B at 50 percent to Q at 10 percent of VDD) in each CLK phase and dfrbp_4_reset_frac and dfrbp_4_cmos_reset_frac, the highest Q at the release and until the next rising CLK, and for sf_dfrbp_4 G from 2 ns into the reset, over VDD; the lag of G after RESET_B; dfrbp_4_reset_hold_frac and dfrbp_4_cmos_reset_hold_frac, the largest rise of Q and fall of Q_N from 4 ns after RESET_B falls to its release, over VDD, the worse of D = 1 and D = 0, with each case; CLK to the core's output S (dfrbp_4_clk2s_ps and the twin's, S falling as Q rises and rising as Q falls), extracted and schematic; per register the schematic CLK to Q beside the extracted and their difference; the rise, fall and average CLK to Q of both kit pairs, and dfrbp_4_pair8_ratio and dfrbp_4_pair16_ratio, the average CLK to Q of sf_dfrbp_4 over each pair's |
| hazard | benches/hazard.sp, at 0.01 and 1.0 pF | sf_dfrbp_4 and sf_dfrbp_4_cmos, each tried five ways in one transient for each of 16 listed offsets tau of D or RESET_B from the rising CLK (-1000 to +2000 ps at the sources): D arriving with Q = 0 and with Q = 1, D leaving again with Q = 0 and with Q = 1, and RESET_B released with D = 1 | dfrbp_4_excursion_frac and dfrbp_4_cmos_excursion_frac, the largest excursion of Q from its old rail, over VDD, at the points where Q did not take the new value cleanly, with the pin offset of that point; the same for each way, and how many points held |
| falling | benches/falling.sp, at 0.01 pF | sf_dfrbp_4 and sf_dfrbp_4_cmos with CLK straight from a ramp at the pin, 0.0186 and 2.5074 ns from 20 to 80 percent, and D changing while CLK is high, with Q = 0 and with Q = 1 | dfrbp_4_excursion_frac and dfrbp_4_cmos_excursion_frac, the largest excursion of Q from the D change to the next rising CLK, over VDD, and each case's |
| setup | benches/setup.sp, at 1.0 pF | sf_dfrbp_4 and sf_dfrbp_4_cmos, Q rising and Q falling, driven as in clk2q; ten halvings of D's offset from the rising CLK between 0.2 ns after it and 1.5 ns before it | dfrbp_4_setup_ps and dfrbp_4_cmos_setup_ps, the worse of Q rising and Q falling, the offset at the pins at which Q still crosses 50 percent no later than 1.1 times its delay far from the edge and settles; dfrbp_4_setup_ratio; each edge's setup and reference delay, and the step |
| frame | benches/frame.sp with benches/frame.py | sf_tap, sf_fill | band resistance from the drawn GDS |
| rows | benches/rows.sp | the eight abutment rows | standby current with held inputs, the register rows storing 0, 1, 0 and 1 with CLK held high in the first two and low in the others |

The kit pairs of the clk2q bench are simulated from the kit's schematic netlists (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` in `$PDK_ROOT`, read at run time), which carry diffusion but no wiring, while sf_dfrbp_4 is extracted with wire resistance, so dff_pair_1p0 and the pair ratios favour the kit. Sign-off runs a deck only on the netlists that it extracts, so the post script writes the schematic deck from the run's own `run.sp` into `schematic/` of the run folder, runs ngspice on it once, and voids the run if ngspice fails or a measure is missing.

Every register state is set in a transient, never left to an operating point: RESET_B is pulsed low from 1 to 2 ns, CLK rises at 4 ns with D held, and in the CLK-low states falls again at 7 ns. The levels are read at 20 ns and the currents averaged from 180 to 200 us, because the stack nodes between off devices take tens of microseconds to settle at 25 C. A run is void unless every latch node (m1, m2, sl and sb of our registers, net2, net4, net5 and net6 of sg13g2_dfrbp_1) lies within 0.1 VDD of the rail that its state gives it. The post script checks this for levels and leakage, and the rows deck itself stops with an error before it prints a current. The levels, leakage and rows decks therefore run one transient each, and the gates in them are read at its end, where their values agree with an operating point to 5e-7 V and 2e-4 of the current. The decks use Gear integration, because the trapezoidal rule keeps ringing from the CLK edges in the latch nodes.

`make check` runs tests/hand after sign-off. These tests check each bench at one point against a hand calculation or a second simulation, and bind our own energy-delay rows and output-path rows. For the register timing benches (`tests/hand/test_clk2q.py`, tt and 1.0 pF) they recompute the locked ratios from the printed delays, read the delays, t90, energies, clear delays and the lag of G again from the waveforms of a second run of the clk2q deck, hold the CLK and RESET_B capacitances to gate area plus the pin's extracted wiring, hold CLK to S and the delays of both kit pairs within 2 percent to decks of their own (the same extracted netlist, and the kit's schematic netlists), hold the twin's setup time to a finer bisection of the same deck and the worst hazard point to a second run of it, and bind the hazard rows of both registers. The output-path rows hold the series resistance from the Y pin to every output device at 5 ohm or less and from every output device to its supply port at 10 ohm or less (through the stack net YN for the NAND2's series pull-down), solved by `benches/paths.py` from the netlists that sign-off extracts. doc/sizing.md lists the figures and the hand values.

## Building and testing

On a fresh machine with the kit in `$PDK_ROOT` (the default is /opt/pdk):

```
make          # builds the library: GDS, LEF and the abutment rows under build/
make check    # runs the unit tests, sign-off and the hand checks of the benches
```

`make example` places and routes the committed LEF abstracts beside sg13g2_IOPadIn pads in OpenROAD (`examples/padring`), with a power grid joined to the bands and a Y route of more than 1 mm on Metal3 from sf_inv_4 to an sg13g2_inv_1, and fails on any routing violation, DRT-6000 or PDN warning, or antenna violation. `make test` runs it too.

`.ci/run` installs what the tests need and runs `make` and `make check`. After a change to a generator or a schematic, `make views` copies the rebuilt LEF and row netlists to `lef/` and `cells/`, where sign-off compares them with every fresh build.

## Tools

- Rust (cargo) for the geometry core in `crates/sfgeom` and the cell generators in `crates/sfcells`. GDS is written through the gds21 crate.
- Python 3 with the klayout module, NumPy and pytest, for the post scripts of the benches, the kit reader `sfkit` that every Python file uses, and the tests.
- ngspice, Magic, netgen, KLayout, Icarus Verilog and Verilator, as installed on the machine. `tests/test_models.py` compiles the cell models with iverilog and lints them with `verilator --lint-only`, with the frame cells read first.
- OpenROAD and the ihp-sg13g2 platform of OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow), for the placement example.
- `signoff`, the project's sign-off command. It runs the kit's DRC and LVS, extraction, the benches and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Layout

The layout comes from our own code. Rule values are read from the kit's `sg13g2_tech_default.json` by their names (Mn_b, Cnt_a, pSD_b and so on) and layer numbers from the kit's `sg13g2.lyp`. The cell width and the pad-side pin span are read from the kit's sg13g2_io LEF. Device sizes are read from the hand-written schematics in `cells/NAME/NAME.spice`. No kit cell or PCell is used in a library cell.

`signoff/cells.toml` is the one list of library cells and abutment rows. `sfcells build`, the Makefile, the pad-ring example and sign-off all read it, so a new cell is added there once. The NCMOS output stage is one module, `crates/sfcells/src/cells/output_stage/`, which draws the pre-driver, the H inverter, the pull-up, MPP and MPD of every topology of the study and reads which topology a cell has from its schematic. The twin is the same module with MPP and MPD alone. For the NAND2 the same module draws the series pull-down (A at Y, B at VSS) and the pre-driver's series NMOS on one active each, and the twin's two PMOS side by side, and takes B from its core-side pin to both B fingers on Metal3. The registers are drawn by `crates/sfcells/src/cells/register/`. Their core is every device of the schematic that is not an output device, placed left to right in schematic order, NMOS under the channel and PMOS over it, with the devices of a stage (the name up to its first underscore) starting together. A device whose source or drain is the net of the last column on its row shares that column on the same active, turned so that the shared net faces left; otherwise it starts on an active of its own one column on, turned so that its right end carries a net of the next device on its row. A device moves one column right where its gate would fall in line with a gate of another net on the other row. The core is placed so that it ends just left of the D riser on the axis. Every core net is routed on one Metal2 track in each region that it has pins in (27 tracks at 0.50 um pitch: under the NMOS, in the channel of gate pads, over the PMOS), every other track first so that neighbouring tracks couple only where a region is full, and the tracks of a net are joined by its pin's Metal1 riser or by a Metal3 riser. The output stage is the same module as the logic cells', with its input S arriving on Metal1 right of the core and G brought on a 0.60 um Metal3 wire from its inverter to the pull-up. The generator knows its core by the pins: RESET_B draws a reset core and SET_B a set core, and any other set of pins is refused. Inner nets carry text labels, so that a bench can probe them after a layout fault.

Every output device is drawn in one or two fingers, as its schematic asks, or in the fewest that its row allows where that is more, and the module refuses any other count and a finger too narrow for two contacts. Two output devices of two fingers on one active are mirrored (A B B A): a series pull-down in two fingers has Y at both ends and VSS in the middle, and its two middle columns are joined on Metal2 under the row. The pre-driver's series NMOS keeps one finger a device.

The output-stage study (`python3 study/output_stage/run.py`, about 30 minutes with seven workers) draws every point with `sfcells draw`, extracts it with `signoff extract` and runs the committed benches on it with `signoff sim`, one folder a point under `build/study/output_stage/points`. It writes `study/output_stage/results.csv`, and `python3 study/output_stage/plot.py` draws `frontier.svg` from it. `python3 study/output_stage/nand2.py` runs the same method on the NAND2 from `study/output_stage/nand2.toml` and writes `study/output_stage/nand2_results.csv`.

The LEF abstracts give every input pin the gate area on its net (ANTENNAGATEAREA) and every output pin the drain diffusion on its net (ANTENNADIFFAREA), in the form of the kit's stdcell LEF. The geometry core traces each pin's net through the shapes it drew (`crates/sfgeom/src/antenna.rs`), and the build stops on an input that reaches no gate or an output that reaches no diffusion. `tests/test_lef_antennas.py` compares each gate area with W x L from the schematic and `tests/hand/test_antenna.py` each drain area with the areas that Magic extracts.

The geometry core refuses a cell that breaks the abutment rule of `doc/frame.md`. Each cell is also proven in an abutment row (sf_fill N, X N, X N, X FN, X N, sf_fill FN), which sign-off treats as a cell of its own. The row netlists in `cells/sf_row_*` are written by `sfcells build`.

## Step times

The times below come from `.ci/run` on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, on d3e9284 (with the register timing benches), on 255c6c7 (with both registers and their rows) and on fda90f6, each while the other six cores of the machine were idle. The column for fb85f12 is the same kind of run before the bench decks were made to simulate once, taken while other jobs used the remaining six cores. Sign-off runs its checks in parallel, so its per-check times overlap and add up to more than its total.

| step | d3e9284 | 255c6c7 | fda90f6 | fb85f12 |
|---|---|---|---|---|
| tool and package check | 2 s | 3 s | 4 s | 3 s |
| `make`: `cargo build --release` from scratch with crates fetched, then `sfcells build` | 28 s | 42 s | 69 s | 57 s |
| unit tests: cargo, with its test build | 7 s | 10 s | 16 s | 10 s |
| unit tests: pytest | 12 s | 18 s | 26 s | 13 s |
| pad-ring example (`make example`) | 7 s | 7 s | 19 s | 7 s |
| core-edge assemblies: three kit DRC runs side by side (`tests/edge/core_edge.py`) | 145 s | 220 s | 349 s | 286 s |
| `signoff run`, kit DRC of 16 cells (12 before the registers) | 15 s | 18 s | 30 s | 23 s |
| `signoff run`, LVS and extraction, RC for the cells with transistors and their rows | 113 s | 89 s | 80 s | 104 s |
| `signoff run`, logic of every cell against its model at tt and ss | 86 s | 132 s | | |
| `signoff run`, benches: delay (3 loads, with the long net and both NAND2 inputs), ring, levels, leakage, frame and rows at tt and ss, 16 ngspice runs, and on d3e9284 also clk2q (3 loads), hazard (2 loads), falling and setup, 14 more | 750 s | 154 s | 103 s | 144 s |
| `signoff run`, planted faults (6 on d3e9284, 4 on 255c6c7, 3 before) | 213 s | 66 s | 52 s | 48 s |
| `signoff run` in all | 964 s | 221 s | 156 s | 194 s |
| hand checks of the benches, the output-path rows, the antenna areas and the studies' second simulation (`tests/hand`) | 101 s | 11 s | 14 s | 7 s |
| `.ci/run` in all | 1265 s | 532 s | 654 s | 578 s |

On d3e9284 each hazard run simulates 16 transients of ten extracted registers and each setup run ten of four, so the benches took 750 s against 154 s; the sixth fault simulates the clk2q bench at both corners and three loads (213 s against 66 s for the faults); and the hand checks run the clk2q deck again with waveforms, a finer bisection of the setup deck and one hazard point again (101 s against 11 s). On 255c6c7 the levels run simulates a transient of 20 ns and the leakage and rows runs one of 200 us, which set the registers' states, in place of an operating point, and the benches took 154 s against 103 s. The logic time was not given on its own before 255c6c7.

The 16 ngspice runs of the benches made 24 analyses at fb85f12, because each of the eight delay and ring runs simulated its transient twice, and make 16 now. The load on the other cores differed between the two CI runs, so the saving is better read from two runs of `signoff run` on the tree of 50ab6c1 and two on the same tree with the new decks, on eight cores: the benches took 37.8 and 44.6 s before and 26.5 and 28.3 s after, and the ngspice time summed over the 16 runs fell from 240 and 260 s to 169 and 186 s. Every figure of `report.json` was the same in all four runs. Since fb85f12 the pad-ring example routes a core 1.2 mm wide and checks antennas, and pytest also compiles and lints the models and runs the deck variants in ngspice. The step times were not broken down further.

`sfcells build` alone (0.05 s) and `signoff extract` (4 s for the 8 cells) were timed on eight cores at 8688bec. On eight cores, one delay run takes about 10 s and one ring run about 15 s. The output-stage study is not part of `.ci/run`; its picker and plot have unit tests there, and its chosen point is compared with sign-off by `tests/hand/test_study.py`. With the finger axis it ran 153 points with the twin options, probes and controls in one call of 30 minutes (seven workers, beside the NAND2 study on three, and points with the same schematics share one run), and two more points with their controls in a later call. The NAND2 study (`study/output_stage/nand2.py`) ran 29 grid points with 15 twin options, 6 calibration splits, a probe and 12 controls in one call of 9 minutes (eight workers), and two more points with their controls in a second call.
