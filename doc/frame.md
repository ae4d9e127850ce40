# The cell frame

Every sfcells cell is a block of one pad pitch by six core rows. The cells are placed in a row along the inner edge of the sg13g2_io pad ring, with the pad side (y = 0) facing the pads. Within a row a cell may be mirrored about its vertical axis (FN), never about the horizontal one, and a row on another side of the die is the same row turned (see Orientations). Every number that the frame fixes is listed once below, in micrometres, and the generator takes them from `crates/sfcells/src/frame.rs`. Rule values come from the kit's rule file by name and are never typed in.

## Numbers

| quantity | value | source or reason |
|---|---|---|
| width | 80.000 | SIZE of every sg13g2_io macro of CLASS PAD INPUT, OUTPUT, INOUT and POWER, read from the kit's LEF at build time (all must agree) |
| height | 22.680 | six core rows of 3.78 |
| VSS band, Metal2 and Metal3 | y = 1.200 to 4.200, x = 0 to 80 | pad side, joins the neighbour's band |
| VDD band, Metal2 and Metal3 | y = 18.480 to 21.480, x = 0 to 80 | core side |
| band stitching | Via2 rows at twice the Via2 pitch (Vn_a plus Vn_b1) | |
| pad-side pin strip | y = 0 to 1.200 | only pins reach y = 0 |
| core-side pin strip | y = 21.480 to 22.680 | only pins reach the top edge |
| pad-side pin rectangles | y = 0 to 0.900 | one Mn_e space short of the VSS band |
| core-side pin rectangles | y = 21.720 to 22.680 | one Mn_e space clear of the VDD band |
| pad-side data pin | x = 39.660 to 40.340, Metal2 | symmetric about x = 40.000 and covering the Metal2 p2c of sg13g2_IOPadIn (39.830 to 40.120, read from the kit's LEF) in N and FN |
| core-side pin slots | centre at x = 4.000 k, Metal2, at least 0.680 wide | a 0.20 wire on a 0.48 pitch Metal2 track always lies on the pin (see Routing in a block) |
| core-side output pin | Metal2, as wide as the Y column below it (3.160 for eight Via1 cuts in one row), centred on a slot | the Y path's resistance (see doc/sizing.md) |
| NWell | y = 11.340 to 21.300, x = 0 to 80 | top edge kept 1.38 under the core edge (see below) |
| pSD over the ptap strip | y = 1.200 to 4.200, x = 0 to 80 | |
| pSD over the PMOS row | y = 11.340 to 18.180, x = 0 to 80 | |
| ptap1 strip (Activ) | y = 1.500 to 3.900 | under the VSS band |
| ntap1 strip (Activ) | y = 18.780 to 21.060 | under the VDD band, NWell enclosure 0.24 (NW_e) |
| tap strip ends | 0.240 from each side | largest of NW_e and pSD_c1, and at least half of Act_b |
| tap Metal1 | y = 1.550 to 3.850 and 18.830 to 21.010 | gapped 0.455 clear of every signal that crosses the band on Metal1 |
| NMOS row | active y = 5.200 to 9.600, gate side up | NMOS fingers up to 4.40 |
| PMOS row | active y = 12.700 to 17.700, gate side down | PMOS fingers up to 5.00 |
| register core rows | NMOS gate edge at y = 8.600, PMOS gate edge at y = 13.200 | eight rows of gate pads between them; core NMOS fingers up to 3.40, core PMOS fingers up to 4.50 |
| register core tracks | Metal2 at y = 4.600 + 0.500 k, k = 0 to 26 | k = 0 to 8 reached from NMOS strips, 9 to 16 from gate pads, 17 to 26 from PMOS strips |
| poly finger pitch | 0.600 | a Via1 with its end enclosure fits every source and drain strip |

The tap strips are not drawn across the sides. A strip that reaches a side leaves a lone cell, or the end of a row, with no NWell enclosure of the ntap (NW.e) and no pSD enclosure of the ptap (pSD.c1). Each strip therefore stops 0.24 short of both sides, and two neighbours leave 0.48 of field between their strips, above Act_b.

## Pins of each cell

Pins sit on the same slots in an NCMOS cell and its twin, so that one can replace the other without a change to the routing. The pad-side A covers p2c as in the table above. The rows below give the centre of each core-side pin (x, in micrometres), measured in N.

| cell | A | Y | B |
|---|---|---|---|
| sf_inv_4, sf_inv_4_cmos | 40.000, and the pad side | 48.000, 3.160 wide | |
| sf_nand2_4, sf_nand2_4_cmos | 40.000, and the pad side | 48.000, 3.160 wide | 56.000 |

Registers take the pad-side D in the same place as A, and their other pins on the core side:

| cell | CLK | RESET_B | Q_N | D | Q |
|---|---|---|---|---|---|
| sf_dfrbp_4, sf_dfrbp_4_cmos | 8.000 | 4.000 | 36.000 | 40.000, and the pad side | 52.000, 3.160 wide |

Q sits one slot further right than Y of the logic cells, because the twin's parallel PMOS needs the room, and the NCMOS register keeps the same slot. The core ends just left of the D riser on the axis, so that S and the stage's inputs stay short. RESET_B and CLK sit left of the core, CLK nearer, because the clock buffer is the core's first stage. Q_N sits beside its inverter at the core's right end, because a Q_N wire along the core coupled into sb and S. CLK, RESET_B, Q_N and D each run down on Metal1 from the pin to every core track of their net, so no core device is placed within 0.60 of these slots.

B is taken two slots right of the Y column. It runs down on Metal1 across the VDD band to a Metal3 wire under the A trunk, which drops to the B finger of the pull-down stack and of the pre-driver. A slot further right is taken only when the pull-up would leave no room there, and the generator refuses a B riser that reaches the cell's side.

## Abutment rule

The geometry core refuses a cell that breaks this rule, before any GDS is written.

- On each fixed y range (both bands on Metal2 and Metal3, the NWell and both pSD ranges) the cell draws the layer from side to side. There is no choice, because a cell that stops short beside one that crosses leaves half a spacing (pSD.b fails at 0.155).
- Every other shape keeps half of its layer's spacing from both sides, rounded up to the grid. For a metal the spacing is the largest of the layer's rules, wide-metal rules included (M1_f and Mn_f, 0.60), so every metal shape keeps 0.30. A neighbour's wide line can then never meet a narrow one closer than the wide-metal space.
- No shape reaches past the cell.

## Core edge

The NWell ends at y = 21.30, not at 22.08 as first planned. On the left and right sides of the die the row is rotated and the core rows end against our core edge, each bringing its NWell up to that edge, and a core row with its VDD rail on the edge does the same on the top and bottom sides. The kit's standard cells draw their NWell 0.39 past the cell edge (4.17 on a 3.78 row, read from the kit's GDS), so a NWell top of 21.72 would leave 0.57, under NW_b (0.62). At 21.30 the gap is 0.99. The ntap strip was lowered with it and keeps NW_e.

This holds because our NWell and the core's NWell are both on VDD, so NW_b applies and not NW_b1 (1.8, different nets). `tests/edge/core_edge.py` proves it with the kit's DRC on two assemblies of sf_inv_4 and kit cells against the core edge, one with a mirrored core row and one with rotated rows, and on a control with the NWell top back at 22.08, which must fail. The assemblies sit inside a prBoundary frame so that the kit's deck sees one substrate and traces the wells as one net, as on a die. A core row's VDD rail also reaches 0.22 across the edge, so our Metal1 under the core-side pins ends at 22.045.

## Signals across the bands

Signals cross a band on Metal1, under the Metal2 and Metal3 band, through a gap in the tap strip's Metal1. Metal4 and above are free, so the core's straps can drop vias onto the Metal3 bands and the core router can pass over the row.

## Orientations

The pad side must face the pads, so on each side of the die two of the eight orientations are legal: the one that turns the pad side outwards and its mirror along the row.

| side of the die | LEF/DEF | OpenROAD |
|---|---|---|
| south | N, FN | R0, MY |
| north | S, FS | R180, MX |
| west | E, FW | R270, MXR90 |
| east | W, FE | R90, MYR90 |

Every orientation is legal on one side, so the LEF declares `SYMMETRY X Y R90`, as the kit's pad macros do. The placer cannot tell the sides apart, so the cells are placed FIRM beside their pads, as the pads themselves are. In the kit's own orientations a pad on the south side is R0 and one on the west side is R270, and a cell takes the same orientation as its pad (or its mirror), which puts the pad-side A on the pad's p2c.

## Routing in a block

`examples/padring` is an OpenROAD script in the style of the ORFS scripts. It reads the kit's technology, stdcell and io LEFs and our abstracts, places sg13g2_IOPadIn pads with sf_inv_4, sf_inv_4_cmos, sf_nand2_4 and sf_nand2_4_cmos on their core side on all four sides of the die, in all eight orientations of the table above, joins the bands to a core grid, places seven kit cells that drive and receive the core-side pins (B of both NAND2 cells among them), and routes with the global and detailed routers. `make example` runs it, and `make test` runs it too. It fails on an error, a routing violation, a DRT-6000 warning, a PDN warning, a via that pdngen could not place, a cell band without a via from its supply, a pin without access, a pad-side A that does not meet its pad's p2c, an antenna violation, an antenna report it cannot read, or a missing `openroad`.

The core is 1.2 mm wide so that one Y route is long enough to test the antenna areas of our abstracts. Y of cell_w1 (sf_inv_4 on the west side) also drives core_far, an sg13g2_inv_1 placed 1.1 mm away near the east side, and the runner fails unless the routed net has at least 1 mm on Metal3 and above. `check_antennas` runs twice:

- on the global route of that net alone, before any repair, so that no jumper can hide a missing area;
- on the whole routed block, after `repair_antennas -jumper_only` and detailed routing.

Each input pin carries the gate area on its net (ANTENNAGATEAREA) and each output pin the drain diffusion on its net (ANTENNADIFFAREA), both traced by the geometry core through the shapes it drew. They are written on Metal1, as in the kit's stdcell LEF, because every gate and diffusion is reached through Metal1. The script of 49d1fe8, run with `--lef` pointing at the abstracts of 50ab6c1, which have no areas, failed the first check on the long net with a cumulative ratio of 461 on Metal3 against 200. With the areas, sf_inv_4's Y has 11.53 um2 of drain, for which the technology LEF's table allows a cumulative ratio of about 230000, and in the CI run of a4d61c7 both checks are clean with the net routed 1096.2 um on Metal3 and above. The jumpers are needed for the kit's own gates. A run of the same script without `repair_antennas`, made while it was written, ended with one violation, on y_e1: the net reaches the nand4 at (600, 600) over Metal3, and the router ended it with a long Metal2 run that is joined to the gate alone until Metal3 is made (a partial ratio of 244 on Metal2 against 200).

Each separate piece of a pin is a PORT of its own. A pin whose pieces shared one PORT gave TritonRoute's DRT-6000 warning again and again (404 times in the example with the abstracts of 90e68f4).

OpenROAD lays the core rows on a 3.78 grid from the die origin. Our six-row cells line up with the core rows only when the pads' inner edge lies on that grid, so the example moves the ring 1.44 in from the die edge, which puts the inner edge at 181.44 (row 48), and makes the core a whole number of rows high (148) and of sites wide. The core area starts at the pads' inner edges, and `cut_rows` removes the six rows under each cell. The first core row above a south-side cell, and the last one below a north-side cell, then meet our core edge exactly.

The bands are joined to the core grid by the straps that cross them. A south or north row runs its bands along x on Metal3 and takes vias from TopMetal1 straps, and an east or west row takes them from TopMetal2 straps. A macro grid that connects Metal3 to TopMetal2 makes pdngen cut the core's TopMetal1 straps over the cell to leave room for the via stacks, and with one grid for both layers the south cells got no via at all. Each pair of sides therefore gets a macro grid of its own that connects Metal3 to one strap layer only:

```
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch $pad_pitch -offset 18.9
add_pdn_stripe -grid core -layer TopMetal2 -width 2.2 -pitch $pad_pitch -offset 18.9

set sfcells $::env(SFCELLS_CELLS)   ;# every library cell of signoff/cells.toml
define_pdn_grid -name bands_ns -macro -cells $sfcells -orient {R0 MY R180 MX}
add_pdn_connect -grid bands_ns -layers {Metal3 TopMetal1}
define_pdn_grid -name bands_ew -macro -cells $sfcells -orient {R90 R270 MXR90 MYR90}
add_pdn_connect -grid bands_ew -layers {Metal3 TopMetal2}
```

The straps repeat at the 80 um pad pitch with a VSS strap 20 um and a VDD strap 60 um into every cell, counted from the ring's inner corner. A strap that lands on the boundary of two cells leaves its via stack split between two instances, and pdngen refuses it.

The core-side pin width is chosen for the technology LEF's Metal2 pitch of 0.48. A 0.20 wire centred on a track lies wholly on a 0.68 pin wherever the cell is placed, because 0.68 - 0.20 = 0.48. ORFS sets a Metal2 pitch of 0.42 in its `make_tracks.tcl` for this kit, which is finer and leaves 0.06 to spare. The example's runner prints this check for every core-side pin against both pitches before it starts OpenROAD.
