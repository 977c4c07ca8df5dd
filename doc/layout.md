# Ladder layout

The filter core is drawn as one leaf cell, `ladder`, by the Magic Tcl script `layout/ladder.tcl`. It holds the eight transconductors, the eight node_load units and the sixteen MIM units of `spice/ladder.spice`, abutted in one cell so that DRC and LVS see every seam between the integrators. The script places the kit's own device generators (`magic::gencell_makecell sky130::sky130_fd_pr__...`), draws its own taps, straps and bus, labels every port on metal 3 in the top cell, and writes `build/layout/ladder.gds`. The cell is 74.1 um wide and 247.0 um high (18,301 um2).

![The drawn ladder, turned on its side: node 3 on the left, node 1 on the right, MIM arrays below the bus](ladder_layout.png)

## Floorplan

The cell is a column of tiles beside a bus of vertical metal 3 lines, with the MIM arrays on the far side of the bus. Node 1's tiles and MIM units are at the top, node 2's in the middle and node 3's at the bottom, each node in a band of its own.

| Band | Tiles, from the top | MIM units |
|---|---|---|
| node 1 | input pair (two tiles), termination, from node 2, two load tiles | 2 x 2, 6.06 um square |
| node 2 | from node 1 (crossed), from node 3, one load tile | 4 x 2, 9.43 um square |
| node 3 | from node 2 (crossed), termination, one load tile | 2 x 2, 7.71 um square |

A gm tile is one transconductor and a load tile is the two node_load units of one node. Every tile has a ptap at its foot and an ntap at its head, the nfet row above the ptap and the pfet row under the ntap. The gate rails lie between each row and its tap, and the source and drain rails lie between the two rows. Every rail is metal 2 and runs from its leftmost contact to its bus line, where a via drops it onto the line. A supply rail runs between every p and n rail, which keeps the p to n coupling of a node to 18 fF or less. The c pfets of a load tile sit in an nwell of their own on vq, apart from the vf nwell of the b pfets.

The bus carries, from the tiles outwards, inp, inn, the six node lines, vf, vq and vss. vss is last, so the metal 3 bottom plates of the MIM arrays join it directly. Each MIM top plate reaches its node line on metal 4, through the channel under its row where the unit is in the far column.

## Matching

Every pair is common-centroid along its row, with a dummy at each row end. Dummies have gate, source and drain on their own supply, so LVS drops them.

| Devices | Unit | Row |
|---|---|---|
| transconductor pfets | half device, 3 fingers of 2 um | D A B B A D |
| transconductor nfets | one 3 um finger at 0.45 um | D A B B D A A B D |
| node_load b pfets | one unit's device, 2 fingers | D A B B A D |
| node_load c pfets (vq nwell) | one unit's device, 4 fingers | D A B B A D |
| node_load b and c nfets | one unit's device | D bA bB bB bA D cA cB cB cA D |

A is the p side and B the n side. A transconductor's nfet has three fingers a side, which cannot share one centroid in a single row, so a dummy stands at the row's centre. A node_load's devices are single, so the two units on a node are drawn together. The MIM units are p/n pairs: nodes 1 and 3 as p n / n p, and node 2 as a common-centroid array of two columns, p n n p and n p p n.

## Node capacitance

The core testbench (`hogpass/benches/core.py`) gives each node's capacitance a side from the imaginary part of its admittance at 100 MHz, with the node driven differentially and its neighbours held at the operating level, in the middle of the cutoff and Q windows. The drawn wiring adds about 140 fF a side to nodes 1 and 2 and 100 fF to node 3, so the MIM units were cut from 8.4, 10.3 and 9.1 um to the sizes above. The NMOS of every inverter were later lengthened from 0.15 to 0.45 um for matching, which added about 170, 115 and 105 fF a side to nodes 1, 2 and 3.

| Corner | Node 1 (fF) | Node 2 (fF) | Node 3 (fF) | Node 2 / node 1 | Node 3 / node 1 |
|---|---|---|---|---|---|
| tt | 630.8 | 1107.3 | 555.9 | 1.755 | 0.881 |
| ss_cold | 639.1 | 1196.9 | 581.3 | 1.873 | 0.910 |
| ff_hot | 630.4 | 1027.4 | 535.8 | 1.630 | 0.850 |

The figures are from `signoff run signoff/hogpass_core.toml` in the CI run of 2026-12-22 (commit 75b71c8). Nodes 1 and 3 each carry a buffer input of about 70 fF a side outside the ladder. With MIM sized for exactly 1 : 2 : 1 including those inputs (3.0, 9.77 and 6.83 um), the trimmed response was as flat but the DC gain rose by about 1 dB at every corner, so the MIM sides above were kept (see the design failures). The wiring capacitance does not follow the MIM's cap corners, so node 2 gains on nodes 1 and 3 at ss_cold and loses at ff_hot. The netlist `spice/ladder.spice` alone carries none of the wiring, so the macro must simulate the extraction.

## Checks

`signoff run signoff/hogpass_core.toml` ends in SIGNOFF PASS with these results.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 112 devices and 11 ports match, after parallel devices are merged and the dummies dropped |
| pex | 995 fF of wiring capacitance, capacitance only |
| core_cm_gain | 0.697 at tt, 0.707 at ss_cold, 0.671 at ff_hot (at most 0.8) |
| faults | gyrator_uncrossed (layout) and c_pair_uncrossed (node_load schematic) are caught by lvs |

The common-mode gain is the worst of five open-loop paths (node 1 from the input pair and from node 2, node 2 from nodes 1 and 3, node 3 from node 2) over the four pairings of fc and q codes 0 and 31, with vf and vq from sources. The window ends are tabled in `hogpass/benches/core.py` for each corner, read from the macro's schematic at those codes, and must be read again after any change to the strings or regulators. Node 2 from node 1 at fc code 31 and q code 0 is the worst path at every corner.

The planted fault `tests/cases/gyrator_uncrossed.patch` draws the transconductor from node 1 to node 2 with its inputs uncrossed, the slip that turns the gyrator's feedback around.

## Rebuilding

| Command | What it does |
|---|---|
| `make layout` | runs the script in Magic and writes `build/layout/ladder.gds`, with Magic's DRC count |
| `signoff extract signoff/hogpass_core.toml ladder` | matches the layout to the schematic in seconds and writes `build/extracted/ladder.spice` |
| `signoff sim signoff/hogpass_core.toml core --corner tt` | runs the core testbench on the extraction |
| `make doc/ladder_layout.png` | redraws the picture above from the GDS |

Device sizes and MIM sides are variables at the top of the script. After a change, rerun the extraction, which reports any difference from `spice/ladder.spice`, and check the node totals with the core testbench.
