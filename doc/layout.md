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

The common-mode gain is the worst of five open-loop paths (node 1 from the input pair and from node 2, node 2 from nodes 1 and 3, node 3 from node 2) over the four pairings of fc and q codes 0 and 31, with vf and vq from sources. The window ends are tabled in `hogpass/benches/core.py` for each corner, read from the macro with its drawn cells extracted at those codes, and must be read again after any change to the strings, the bias or the regulators. Read again once every cell was drawn (commit 30dc910), they moved by at most 2.7 mV, and the core testbench then read a common-mode gain of 0.696, 0.707 and 0.665 (`signoff sim signoff/hogpass_core.toml core --corner tt,ss_cold,ff_hot`). Node 2 from node 1 at fc code 31 and q code 0 is the worst path at every corner.

The planted fault `tests/cases/gyrator_uncrossed.patch` draws the transconductor from node 1 to node 2 with its inputs uncrossed, the slip that turns the gyrator's feedback around.

## Leaf cells

Each of the eight leaf cells below has a script of its own, `layout/CELL.tcl`, and is judged alone in `signoff/hogpass_blocks.toml`: DRC in KLayout and in Magic's full rules, LVS against its schematic netlist, and one testbench in `benches/blocks/` that instantiates only that cell's extraction, with the loads that its neighbours present. The ports are labelled on metal at the cell's edge or on its bus lines, with the names and order of the schematic.

![The drawn leaf cells side by side, at one scale](cells_layout.png)

| Cell | Size (um) | Area (um2) | Matching and placement |
|---|---|---|---|
| bias | 124.19 x 106.12 | 13,179 | M1 and M2 in one row of four-finger units, B B A B B B B A B B (common-centroid), with end dummies. M3, M4 and M5 interdigitated as 3 4 5 5 4 3 three times, M3C and M5C as 3C 5C 5C 3C three times, each row with end dummies. RN and RP side by side with a dummy each side. R1 as two res_high_po segments and R1B as three res_generic_nd segments, each set with dummies and the n diffusion beside a substrate tap. The start-up devices in a well of their own. |
| reference | 17.01 x 20.17 | 343 | the nfet diode (five 6 um fingers) under the pfet diode (five two-finger units), each row with end dummies |
| vf_string | 151.99 x 30.96 | 4,706 | RS0 to RS30 (W 2.85, L 3.87 to 13.17) side by side as a serpentine at a pitch of 3.45 um, each bar centred so that the joints stay level, with a shorted dummy of the end segment's length at each end. RL (W 1.41, L 71.53) lies flat under the serpentine, MS beside it, MFC over MF in one well with well taps under MF and over MFC. |
| vq_string | 52.05 x 15.01 | 781 | 34 equal bars (RB0 and RB1 at L 8.6, RS0 to RS31 at L 8.4) as a serpentine at a pitch of 1.4 um, shorted dummies at both ends, substrate taps above and below |
| tap_tree | 46.4 x 210.8 | 9,783 | two decoded levels of lvt gates: a column of the 32 tap gates at a 4.0 um pitch, eight to a group, each nfet beside its own substrate tap and each pfet on the shared well tap, with the decoder tracks on metal 3 beside them; a second column of the four group gates, each at the middle of its group; the bit inverters and the NAND decoders at the foot of each column |
| regulator | 115.67 x 103.27 | 11,945 | input pair as four units of 8/0.5 each, A B B A A B B A. Mirror as four units of 10/1 each, A B A B B A B A. Pass device as two arrays of 20 fingers of 10 um, sources and drains strapped on metal 2 over the fingers. Decoupling as nine nfet_01v8_lvt capacitors of 31.2/20, one under each MIM unit, with six MIM units for the Miller capacitor and three more for decoupling (see the regulator note). |
| buffer | 50.60 x 26.27 | 1,329 | input and load inverters common-centroid (A B LP LN LN LP B A) with end dummies, the p and n rails mirrored about the supplies, the cross pair beside them in a vq well of its own |
| cm_reference | 25.44 x 17.57 | 447 | as a ladder load tile: a and b devices on vf, c devices in a vq well, with dummies |

The sizes are the GDS bounding boxes, and the areas are signoff's CELL.area_um2 from the run below. The eight cells take 42,513 um2, of which the two regulators and the two tap trees, each drawn once and used twice in the macro, count once.

### Rows on each cell alone

`signoff run signoff/hogpass_blocks.toml` at commit 411e3c4 read SIGNOFF OPEN: DRC, LVS and the planted fault passed for all eight cells, and 13 of the 14 rows were met at every corner. The buffer's gain row is open and listed in `signoff/pending`.

| Cell | Row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias | bias current against its design value at the corner (at most 10 %) | 0.10 % | 0.90 % | 0.69 % |
| bias | slow supply ramp over enable edge (0.9 to 1.1) | 1.000 | 1.000 | 1.000 |
| reference | vt against the unit inverter's Vtn + abs(Vtp) at the same current density (at most 20 mV) | 6.98 mV | 10.52 mV | 0.37 mV |
| vf_string | smallest and largest code step, as a share of the overdrive (above 0, at most 4.5 %) | 3.84, 3.88 % | 3.86, 3.96 % | 3.78, 3.83 % |
| vq_string | smallest step (above 0) and largest difference from the mean step (at most 10 %) | 13.67 mV, 0.00 % | 8.62 mV, 0.00 % | 20.25 mV, 0.00 % |
| tap_tree | wrong codes of 32 (none), settling to within 1 mV (at most 20 ns) | 0, 8.9 ns | 0, 19.0 ns | 0, 7.5 ns |
| regulator | phase margin, worst of floor load and 5 mA at ref 0.9 and 1.4 V (at least 45 deg) | 58.4 deg | 51.6 deg | 60.8 deg |
| regulator | drawn area (at most 12,000 um2) | 11,945 um2 | | |
| buffer | gain with 100 fF a side, from 0 dB (at most 0.5 dB) | 1.047 dB | 1.224 dB | 0.684 dB (open) |
| cm_reference | vcm against a loaded ladder node (at most 10 mV) | 0.21 mV | 0.98 mV | 1.12 mV |

Each testbench feeds its cell as the macro does. The bias cell runs the macro's start-up testbench, with a post-script that compares I_b with the schematic's value at the corner (12.14, 9.82 and 16.30 uA). The strings and the tap tree take their bias from the corner's design current and vt from a kit copy of the threshold replica. The tap tree's taps come from a copy of the cutoff string at code 0 (its lowest range at every corner), its output drives the regulator's input pair, and a walk of all 32 codes (including 0 to 31 and back) holds each code 100 ns. The regulator runs alone, tied as the Q regulator, and the loop is broken at its output as in the macro's loops testbench. The buffer and cm_reference sit on vf and vq at the trimmed levels of the corner, with a loaded node built from kit devices at the ladder's unit sizes. The Q string's steps are equal to a few parts in 1e10, because the extraction is capacitance only and its segments are identical, so gradients and mismatch are not in that figure.

The buffer's gain row is missed because the buffer's cross pair was sized so that its gain, about 1 dB, makes up the ladder's DC loss, and the macro's DC gain row holds with it. Three attempts are recorded (`signoff sim` of the buffer and of the macro's tune, on the working tree between commits 235c096 and 72a6b7b):

| Attempt | Buffer gain, tt, ss_cold, ff_hot (dB) | Macro DC gain, tt, ss_cold, ff_hot (dB) | Outcome |
|---|---|---|---|
| drawn buffer as the schematic | 1.047, 1.224, 0.684 | +0.15, +0.51, -0.37 | the committed design |
| 1. cross pair narrowed (PMOS 4.8 um, NMOS 2.6 um) | 0.26, 0.45, -0.11 | -0.64, -0.48, -1.17 | DC gain missed at ff_hot |
| 2. load re-ratioed (PMOS 24.8/0.35, NMOS 14.4/0.45) and cross NMOS 9.6/0.45, drawn, DRC and LVS clean | 0.41, 0.34, 0.30 | -0.22, -0.35, -0.46 (-0.59 to -0.46 in three mismatch samples at ff_hot) | meets both, but its noise, HD3, function, wake, drift, loop and mismatch rows were not run, so it is not committed |
| 3. attempt 1 with one twelfth more input transconductor on node 1 (scratch ladder) | 0.26, 0.45, -0.11 | +0.03, +0.12, -0.51 | needs the ladder redrawn with a node 1 input tile of its own sizes |


### Decisions in the drawing

R1 of the bias cell is split into two segments of 4.09 um (R1 and R1S in the schematic). Two segments of half its former 9.41 um would read about 280 ohm high, 7 % of the bias resistor, because each res_high_po device carries its own head resistance of about 220 ohm, so the split keeps the total resistance instead of the total length.

The regulator's decoupling is thin-oxide capacitance under the MIM units. The kit's KLayout deck (capm.10) refuses any edge of diffusion, tap, poly, li or metal 1 under a MIM plate, so each plate sits wholly inside one gate, and the kit's models bin nfet_01v8_lvt only up to L = 20.2 um, which sets the unit at 31.2 by 20 um under a plate of 30.6 by 19.5 um.

The tap tree is not the five-column binary tree of transmission gates that was first drawn. That tree, with standard-Vt gates, read the wrong tap at two codes at ss_cold, and with lvt gates it still took 25 to 32 ns to settle there, because all its inner nodes hang on the string's 36 kohm behind five gates in series. Two decoded levels put only two gates and five nodes between a tap and the output, and meet 20 ns (see the design failures). The cell is 2.6 times larger than the binary tree.

The strings' estimated tap wiring (2 fF on each tap) left their schematics, because the extraction carries the cells' own wiring. The wiring between a string and its tap tree is not drawn until the macro is assembled, and no estimate stands for it at the top level. The taps are DC nodes and the tree's settling row is taken on the tree alone.

## Rebuilding

| Command | What it does |
|---|---|
| `make layout` | runs every cell's script in Magic and writes `build/layout/CELL.gds`, with Magic's DRC count in `build/layout/CELL.log` |
| `make layout-CELL` | draws one cell |
| `signoff extract signoff/hogpass_core.toml ladder` | matches the ladder to its schematic in seconds and writes `build/extracted/ladder.spice` |
| `signoff extract signoff/hogpass_blocks.toml CELL` | the same for any other drawn cell |
| `signoff sim signoff/hogpass_core.toml core --corner tt` | runs the core testbench on the ladder's extraction |
| `signoff sim signoff/hogpass_blocks.toml CELL --corner tt` | runs a leaf cell's own testbench on its extraction |
| `make doc/ladder_layout.png` | redraws the ladder's picture from its GDS |
| `make doc/cells_layout.png` | redraws the picture of the other drawn cells side by side |

Device sizes, MIM sides, the tile orders and the strap positions are variables at the top of each script. Magic prints every feed of the ladder with its length and distance from the ports. After a change, rerun the extraction, which reports any difference from the schematic, and the cell's own testbench. A change to the strings, the bias or the regulators also moves the window ends tabled in `hogpass/benches/core.py`, which must then be read again.
