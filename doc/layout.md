# Layout

Every leaf cell of the macro is drawn in Magic by a short Tcl script of its own in `layout/`, from the kit's device generators, and every macro testbench simulates its extraction (capacitance only). The scripts share the small drawing procedures of `layout/draw.tcl` (rectangles, vias, taps and the closing DRC count and GDS write), and the ladder, buffer and common-mode reference share the tile procedures of `layout/tiles.tcl`. `make layout` draws every cell into `build/layout/`. The top level is still SPICE (`spice/hogpass.spice`), so the wiring between cells keeps its estimated loads there until the macro is assembled. The ladder comes first below, then the other leaf cells.

## Ladder

The filter core is drawn as one leaf cell, `ladder`, by the Magic Tcl script `layout/ladder.tcl`. It holds the eight transconductors, the eight node_load units and the sixteen MIM units of `spice/ladder.spice`, abutted in one cell so that DRC and LVS see every seam between the integrators. The script places the kit's own device generators (`magic::gencell_makecell sky130::sky130_fd_pr__...`), draws its own taps, straps and bus, and writes `build/layout/ladder.gds`. The signal ports are labelled on metal 3 at the top ends of their bus lines, and the supply ports vf, vq and vss on metal 5 at the middle of their straps. The cell is 86.5 um wide and 249.3 um high (21,556 um2).

![The drawn ladder, turned on its side: node 3 on the left, node 1 on the right, the supply straps along the top (outlined), MIM arrays below the bus](ladder_layout.png)

### Floorplan

The cell is a column of tiles beside a bus of vertical metal 3 lines, with the MIM arrays on the far side of the bus and three supply straps on metal 5 on the near side of the tiles. Node 1's tiles and MIM units are at the top, node 2's in the middle and node 3's at the bottom, each node in a band of its own.

| Band | Tiles, from the top | MIM units |
|---|---|---|
| node 1 | input pair (two tiles), termination, from node 2, two load tiles | 2 x 2, 6.06 um square |
| node 2 | from node 1 (crossed), from node 3, one load tile | 4 x 2, 9.43 um square |
| node 3 | from node 2 (crossed), termination, one load tile | 2 x 2, 7.71 um square |

A gm tile is one transconductor and a load tile is the two node_load units of one node. Every tile has a ptap at its foot and an ntap at its head, the nfet row above the ptap and the pfet row under the ntap. The gate rails lie between each row and its tap, and the source and drain rails lie between the two rows. Every rail is metal 2. A supply rail runs between every p and n rail. The c pfets of a load tile sit in an nwell of their own on vq, apart from the vf nwell of the b pfets. Each row is strapped to its supply rail at both ends.

The two signal rails of a pair start together at the first contact of either and run out to their bus lines, where a via drops each onto its line. The supply rails run between them up to the bus but stop short of it, because the straps feed them.

The bus carries, from the tiles outwards, inp, inn, vss, n1p, n1n, vss, n2p, n2n, vss, n3p, n3n and vss. The vss lines are shields that run the full height of the cell, so the p and n lines of every node have the same neighbours over the same length. They are joined on metal 4 above the tiles to the vss strap. The last one takes the metal 3 bottom plates of the MIM arrays. Each MIM top plate reaches its node line on metal 4, through the channel under its row where the unit is in the far column.

### Matching

Every pair is common-centroid along its row, with a dummy at each row end. Dummies have gate, source and drain on their own supply, so LVS drops them.

| Devices | Unit | Row |
|---|---|---|
| transconductor pfets | half device, 3 fingers of 2 um | D A B B A D |
| transconductor nfets | one 3 um finger at 0.45 um | D A B B D A A B D |
| node_load b pfets | one unit's device, 2 fingers | D A B B A D |
| node_load c pfets (vq nwell) | one unit's device, 4 fingers | D A B B A D |
| node_load b and c nfets | one unit's device | D bA bB bB bA D cA cB cB cA D |

A is the half that is drawn at the outer places of the rows and whose rails lie nearest the devices, and B the other half. A transconductor's nfet has three fingers a side, which cannot share one centroid in a single row, so a dummy stands at the row's centre. A node_load's devices are single, so the two units on a node are drawn together. The MIM units are p/n pairs: nodes 1 and 3 as p n / n p, and node 2 as a common-centroid array of two columns, p n n p and n p p n.

The A half sees more wiring than the B half, because its rails lie next to the rows and its devices next to the dummies. Each tile in the script's table lists its A half first, and the tiles that carry a node take turns in making its p or its n side the A half, so both sides of every node carry the same wiring. The orders were settled from the extraction's p and n totals of each node. A pair of tiles of the same kind cancels its own share exactly, and the remaining tiles (the terminations, the tiles between two nodes and the single load tiles of nodes 2 and 3) were set so that the remainders cancel within 1.4 fF a node.

| Tile | Half drawn as A | Tile | Half drawn as A |
|---|---|---|---|
| input pair, upper | inn to n1p | node 2 from node 1 | n1p to n2n |
| input pair, lower | inp to n1n | node 2 from node 3 | n3p to n2p |
| node 1 termination | n1n | node 2 load | n2n |
| node 1 from node 2 | n2p to n1p | node 3 from node 2 | n2p to n3n |
| node 1 loads | n1n, then n1p | node 3 termination | n3p |
| | | node 3 load | n3n |

Note that a listed order is part of the balance. Redraw with any other order and check the node balance with the core testbench.

### Node capacitance

The core testbench (`hogpass/benches/core.py`) gives each node's capacitance from the imaginary part of its admittance at 100 MHz, with its neighbours held at the operating level, in the middle of the cutoff and Q windows. The node total a side drives both sides in antiphase. The p and n sides are then driven one at a time with the other held, and their worst relative difference over the three nodes, 100 |Cp - Cn| / ((Cp + Cn) / 2), is the figure `balance_pct`. The drawn wiring first added about 140 fF a side to nodes 1 and 2 and 100 fF to node 3, so the MIM units were cut from 8.4, 10.3 and 9.1 um to the sizes above. The NMOS of every inverter were later lengthened from 0.15 to 0.45 um for matching, which added about 170, 115 and 105 fF a side to nodes 1, 2 and 3.

| Corner | Node 1 (fF) | Node 2 (fF) | Node 3 (fF) | Node 2 / node 1 | Node 3 / node 1 |
|---|---|---|---|---|---|
| tt | 644.7 | 1117.2 | 570.8 | 1.733 | 0.885 |
| ss_cold | 653.0 | 1206.7 | 596.2 | 1.848 | 0.913 |
| ff_hot | 644.3 | 1037.3 | 550.7 | 1.610 | 0.855 |

| Corner | Node 1 p / n (fF) | Node 2 p / n (fF) | Node 3 p / n (fF) | Balance (%) |
|---|---|---|---|---|
| tt | 588.5 / 589.5 | 1079.3 / 1078.8 | 536.0 / 537.4 | 0.26 |
| ss_cold | 600.6 / 601.6 | 1170.8 / 1170.3 | 563.3 / 564.7 | 0.25 |
| ff_hot | 582.0 / 583.0 | 996.5 / 995.9 | 512.9 / 514.3 | 0.27 |

The figures are from `signoff run signoff/hogpass_core.toml` on 2026-12-22 at commit 9adfffc. The extracted wiring couples p to n by 23.3, 21.4 and 18.4 fF on nodes 1, 2 and 3, and the testbench reads 56.2, 37.8 and 34.8 fF between the sides at tt with the devices included. Within each transconductor the wiring couples the A input to the A output 0.15 to 1.13 fF more than the B input to the B output.

The straps, the vss shields and the equal rail starts moved the node totals from 630.8, 1107.3 and 555.9 fF a side at tt (commit 48a80af) up by 13.9, 9.9 and 14.9 fF, or 2.2, 0.9 and 2.7 %. Most of it is the shields' coupling to the node lines and the straps' coupling to the load tiles' rails. The cutoff trim absorbs the common part, and node 2 falls from 1.755 to 1.733 times node 1.

Nodes 1 and 3 each carry a buffer input of about 70 fF a side outside the ladder, so the totals are about 1 : 1.56 : 0.90 with the buffers rather than the prototype's 1 : 2 : 1. With MIM sized for exactly 1 : 2 : 1 including those inputs (3.0, 9.77 and 6.83 um), the trimmed response was as flat but the DC gain rose by about 1 dB at every corner, because the trim chose Q codes four codes higher, so the MIM sides above were kept (see the design failures, node balance against DC gain). The wiring capacitance does not follow the MIM's cap corners, so node 2 gains on nodes 1 and 3 at ss_cold and loses at ff_hot. The netlist `spice/ladder.spice` alone carries none of the wiring, so the macro must simulate the extraction.

### Supply straps

vf, vq and vss each have a strap on metal 5 that runs the full height of the cell, and its port label at the middle. The vf and vss straps lie left of the tiles' rails, where only empty space lies under them, and each tile's supply rail is fed from its left end by a pad with via2 and via3 arrays and a bar on metal 3 and metal 4 out to a via4 array under the strap. The vq strap lies over the load tiles' vq rails and drops onto each by a via stack. No rail of a tile runs to the bus.

| Strap | x (um) | Width (um) | Feeds |
|---|---|---|---|
| vf | -11.2 to -2.4 | 8.8 | a bar at every tile, 15.8 um long from a gm tile, none from a load tile |
| vss | -0.8 to 9.6 | 10.4 | a bar at every tile, 4.0 um long from a gm tile, none from a load tile |
| vq | 11.2 to 16.6 | 5.4 | a stack on each load tile's vq rail |

The drop is calculated for the largest currents of the ladder, which the core testbench reads from its closed copy at the ends of the windows (`vf_ma`, `vq_ma`). In the run above at ff_hot the ladder draws 4.773 mA from vf at fc code 31 and q code 0, and 4.158 mA from vf with 1.892 mA from vq at fc code 31 and q code 31, so vss carries up to 6.05 mA. Each tile draws in proportion to its pfet width on that supply, because every inverter of the closed copy sits at the same levels. A gm tile takes 24/256 of vf (0.447 mA) and a load tile 16/256 (0.298 mA) and a quarter of vq (0.473 mA). A tile's vss current is the sum of its vf and vq currents (0.733 mA in a load tile at both codes 31).

The resistances are the kit's typical values at 85 C. The sheet resistances and via resistances are from the kit's ngspice parameters (`libs.tech/ngspice/r+c/res_typical__cap_typical.spice`, the same as the resist and contact values in the extract section of Magic's `libs.tech/magic/sky130A.tech`, where metal 5 reads 29 mohm). Their temperature coefficients are tc1 and tc2 of the metal and via models in `libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice`, with tnom = 30 C. The current-density limits are the DCCURRENTDENSITY values of the kit's technology LEF (`libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`), given at Tj = 90 C.

| Layer | At 27 C | tc1 (1/C) | At 85 C | DC limit |
|---|---|---|---|---|
| metal 5 | 28.5 mohm/sq | 3.50e-3 | 33.9 mohm/sq | 10.17 mA/um |
| metal 3, metal 4 | 47 mohm/sq | 3.42e-3 | 55.7 mohm/sq | 6.8 mA/um |
| metal 2 | 125 mohm/sq | 3.16e-3 | 146.5 mohm/sq | 2.8 mA/um |
| via2, via3 | 3.41 ohm a cut | 2.37e-3 | 3.75 ohm a cut | 0.48 mA a cut |
| via4 | 0.38 ohm a cut | 1.77e-3 | 0.417 ohm a cut | 2.49 mA a cut |

A strap of width W fed at the middle carries the current of every tile between the port and the point, so the drop at tile j is the sum over the tiles k on the same side of I_k (33.9 mohm / W) min(d_k, d_j), where d is the distance from the port. The feed adds I_j times the resistance of its via arrays and bar. A pad holds 35 via2 and 35 via3 cuts. The via4 arrays hold 10 cuts for vf, 12 for a gm tile's vss and 8 for a load tile's vss, and the vq stack holds 16 via2, 24 via3 and 2 via4 cuts. The bars are 3 um wide on metal 3 and metal 4 together (27.9 mohm/sq).

| Supply | Worst tile | Current (mA) | Strap (mV) | Feed (mV) | Drop (mV) | Strap density (mA/um) |
|---|---|---|---|---|---|---|
| vf | top input pair, 115.8 um from the port | 0.447 | 0.652 | 0.179 | 0.83 | 2.39 / 8.8 = 0.27 |
| vq | node 3 load, 110.6 um from the port | 0.473 | 0.473 | 0.283 | 0.76 | 0.95 / 5.4 = 0.18 |
| vss | node 3 load, 113.9 um from the port | 0.733 | 0.662 | 0.195 | 0.86 | 3.03 / 10.4 = 0.29 |

Every tile is therefore within 0.86 mV of the ports on every supply. Every strap runs below 3 % of its limit, every via below 10 % of its limit, and the bars at 0.15 mA/um or less. The tightest line is a load tile's vss rail (0.3 um of metal 2), which takes its tile's 0.733 mA at its fed end, 2.44 mA/um against 2.8. At the kit's high resistance corner (`res_high__cap_high.spice`) the same currents give up to about 1.2 mV, and the calculation leaves out the rails' own spread along a row. Along a load tile's nfet row the vss rail alone would put up to about 3 mV between the first and last devices at those currents, before the parallel paths through the gate-row vss rail and the ptap, as it did when the rails were fed from the bus. The common-centroid rows see it as a gradient.

### Checks

`signoff run signoff/hogpass_core.toml` ends in SIGNOFF PASS with these results (2026-12-22, commit 9adfffc, 55 s).

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 112 devices and 11 ports match, after parallel devices are merged and the dummies dropped |
| pex | 1194 fF of wiring capacitance, capacitance only, the straps' capacitance between supplies included |
| core_cm_gain | 0.697 at tt, 0.707 at ss_cold, 0.671 at ff_hot (at most 0.8); 0.696, 0.707 and 0.665 after the window ends were read again for the bias change (CI run at commit 4c06400) |
| core_balance | 0.26 % at tt, 0.25 % at ss_cold, 0.27 % at ff_hot (at most 0.5 %, the project's own row) |
| faults | gyrator_uncrossed (layout) and c_pair_uncrossed (node_load schematic) are caught by lvs |

The common-mode gain is the worst of five open-loop paths (node 1 from the input pair and from node 2, node 2 from nodes 1 and 3, node 3 from node 2) over the four pairings of fc and q codes 0 and 31, with vf and vq from sources. The window ends are tabled in `hogpass/benches/core.py` for each corner, read from the macro's schematic at those codes, and must be read again after any change to the strings, the bias or the regulators. Node 2 from node 1 at fc code 31 and q code 0 is the worst path at every corner.

The planted fault `tests/cases/gyrator_uncrossed.patch` draws the transconductor from node 1 to node 2 with its inputs uncrossed, the slip that turns the gyrator's feedback around.

## Rebuilding

| Command | What it does |
|---|---|
| `make layout` | runs the script in Magic and writes `build/layout/ladder.gds`, with Magic's DRC count |
| `signoff extract signoff/hogpass_core.toml ladder` | matches the layout to the schematic in seconds and writes `build/extracted/ladder.spice` |
| `signoff sim signoff/hogpass_core.toml core --corner tt` | runs the core testbench on the extraction |
| `make doc/ladder_layout.png` | redraws the picture above from the GDS |

Device sizes, MIM sides, the tile orders and the strap positions are variables at the top of the script. Magic prints every feed with its length and distance from the ports. After a change, rerun the extraction, which reports any difference from `spice/ladder.spice`, and check the node totals and the balance with the core testbench.
