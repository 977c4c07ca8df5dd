# Design failures

Each entry is a failure met during design, with its cause and the fix now in the project.

## Negative Pclm in an lvt bin

The first buffer (NMOS 4.5 um in three fingers, then 4 um in four fingers) stopped every simulation with "Pclm is not positive" in nlowvt_model.24. Some width and finger combinations of nfet_01v8_lvt at 0.15 um land in a kit bin whose Pclm goes negative, and W = 6 um in six fingers gave a current a thousand times too small without any message. The buffer now uses 2 um fingers (4 um in two), and every new lvt size was first run alone in a one-device deck to check its current per micron against its neighbours.

## Q window off at the corners

With the c pair at 0.4 of a unit and the Q string spanning 0.6 to 1.0 of the ladder's overdrive, the trim chose q code 8 at tt, 3 at ss_cold and 29 at ff_hot. The inverter's gm/gds falls from 14 at tt to 9 at ff_hot, so ff_hot needs a much larger share of c overdrive. A c pair of 0.45 unit moved tt and ss_cold below the window instead. The c pair is now 0.42 of a unit and the string spans 0.35 to 0.98, which gave q codes 13, 10 and 26 with stand-in regulators.

## Cutoff codes near the top

The first cutoff string, sized for 15 uA, trimmed to fc codes 22 to 25 once the bias cell delivered 13.8 uA at tt, leaving no room for the 400 MHz stretch. The string now spans 0.22 to 0.65 V of overdrive at 13.8 uA in 14 mV steps, and trims to codes 14 to 18. Because its top tap reaches 1.6 V at ss_cold, the feed was remirrored through a 60 um PMOS with about 0.1 V of saturation voltage.

## Loop gain read with the wrong sign

The first loops testbench broke each regulator loop at its sense input with a voltage injection alone, and read a DC loop gain of -28 on a regulator that holds its output within 0.2 mV. The Q string hangs from vf into vt, so vf moves vt and with it the cutoff tap by about 3.6 % of its own change, a second and positive return path that bypassed the break. The core now brings each regulator's output out apart from the supply net it feeds and senses, the testbench breaks the loop there, and because both sides of that break are low impedances it combines a voltage and a current injection (Middlebrook's general method). The tt run then read 88 deg on vf and 80 deg on vq.

## Common-mode gain at ss_cold, then DC gain at ff_hot

The first whole run on transistors missed the cm_gain row at ss_cold (0.85 against 0.8), on node 2 at the lowest Q code, where the c pair is nearly off and only the b pair holds the common mode. Raising b and c by about a third brought the worst to 0.66, but the larger loads cost DC gain at ff_hot, where the inverters' gm/gds is lowest (-1.12 dB against -1 dB). The buffer's cross-coupled pair was then raised from 0.7 to 1 um, a quarter of its load, which moved the DC gain to between -0.60 and +0.52 dB over the corners.

## Node totals of the first drawn ladder

The first drawn ladder, with the MIM units of the schematic (8.4, 10.3 and 9.1 um), read 669, 1180 and 588 fF a side on nodes 1, 2 and 3 in the core testbench at tt, against 478, 1002 and 461 fF for the schematic with its 10 fF wire estimates. Each node's metal 2 rails run across the width of its tiles to the bus, and the p and n rails of a node ran side by side, so the wiring and the p to n coupling added about 200 fF to nodes 1 and 2 and the cutoff would have dropped by about a quarter. A supply rail between every p and n rail, narrower rails, and rails that start at their leftmost contact took about 50 fF off node 1, leaving about 140 fF of wiring a side on nodes 1 and 2, and the MIM units were then cut to 6.06, 9.43 and 7.71 um, which brought the extracted totals within 0.2 % of the schematic's at tt.

## Cutoff following the supply

With the codes held from a trim at 1.71 V, the cutoff at ss_cold rose from 250.3 MHz to 287.5 MHz at 1.89 V, and at tt it moved from 233.5 to 254.9 MHz over 1.71 to 1.89 V (supply testbench on the ladder of that time). An operating-point sweep at ss_cold split the 44 mV rise of vf into three parts. The string feed at the top tap had only 0.11 V across it at 1.71 V and gave 9 % more current at 1.89 V, the uncascoded bias cell itself gave 2.7 % more, and the regulator's offset moved by 4.8 mV because its second stage held n1 at a fixed level while the mirror followed vdd. The cutoff string now hangs from vf with a sink at its foot, so no device sets its current with vdd across it, the bias mirrors and the replica feed are cascoded, and the regulator has a PMOS second stage whose input follows vdd as the mirror does. The cutoff now moves by at most 0.9 % from the trim supply.

## DC gain spread under mismatch

With the MIM cut for headroom, the overdrive at the 250 MHz point fell to about 0.31 V, and ten mismatch samples of the tune testbench at tt read a DC gain from -1.12 to +1.14 dB. A Vth shift of one sigma on each device in turn, at fixed codes, put 95 % of the variance on NMOS devices at 0.15 um: the units (37 %), the b and c pairs of the node loads (30 %) and the buffer (28 %). Doubling the buffer's widths or lengthening only its NMOS did not help, because the buffer then no longer tracked the ladder's trip point. Every NMOS of the ladder, the node loads, the buffer, cm_reference and the threshold replica is now at 0.45 um with three times the width, and the buffer's cross-coupled pair runs on vq, so the Q code that raises vq where gds is high also raises the pair. Ten samples then read -0.35 to +0.50 dB at tt, and -0.67 to +0.71 dB over all three corners (`signoff run signoff/hogpass.toml`, see the corners note), and HD3 and noise improved at every corner.

## Node balance against DC gain

The longer NMOS added about 170 fF a side to node 1, 115 fF to node 2 and 105 fF to node 3. MIM units cut to restore 1 : 2 : 1 with the buffer loads (3.0, 9.77 and 6.83 um) gave a response as flat as before (0.02 to 0.03 dB from the prototype) but a DC gain of +1.07, +1.23 and +0.27 dB at tt, ss_cold and ff_hot, because the trim then chose Q codes four codes higher and the ladder's gain rises about 0.17 dB a Q code. The MIM units of the earlier drawn ladder (6.06, 9.43 and 7.71 um) keep the trimmed response as flat and centre the DC gain (+0.02, +0.18 and -0.38 dB), so they were kept. The extracted node totals are now 631, 1107 and 556 fF a side at tt.

## Trim cycling between two code pairs

At ff_hot the trim handed the codes back and forth between fc 14, q 10 and fc 15, q 11, because the deviation changes by 0.01 dB over three Q codes there, and it failed after four rounds. The same happened in two of ten mismatch samples at ss_cold. When the alternation returns to a pair it has visited, the trim now keeps the pair of that cycle whose cutoff is nearest 250 MHz.

## cmgain testbench out of time

With the drawn ladder, the cmgain testbench held its five open-loop ladder copies in the macro's own deck. Every operating point then needed gmin stepping over the whole circuit and took about 30 s, so the 32 Q codes ran past the testbench's 20 minutes and signoff killed it at tt and ss_cold. The copies now sit in a second deck, held at the vf, vq and vcm that the macro gives at each Q code, and the testbench takes about two minutes a corner with the same figures (0.681 and 0.449 at tt).

## Model cutoff below the transistors

The first model took each node's capacitance from a copy of the extracted ladder driven on that node with its neighbours held, and nothing else. At tt, at the trimmed fc code 16 and q code 10, it gave 242.6 MHz against the transistors' 251.6 MHz (-3.6 %), beyond the model_cutoff row. With the gm and node totals read inside the ladder itself it still gave 244.4 MHz against 251.6 MHz for the same ladder and buffer on ideal vf and vq, so the missing part was neither gm nor the diagonal. The gyrator's neighbours draw 11 to 15 fF from each other that does not cancel between the crossed and uncrossed transconductors. The model now has the coupling terms, read from four ladder copies that each drive one port with every other port held through a sensing source of its own, and the same case gives 252.0 MHz. With the schematic unit's gm the error is -0.97, +0.35 and -1.60 % at tt, ss_cold and ff_hot.

## Shared ngspice library without the compiled model

The model testbench first stopped with "Unknown model type hogpass_model". signoff writes the `osdi` line into a `.spiceinit` in the folder that `SPICE_USERINIT_DIR` names, and the ngspice program reads it, but the shared library that the command testbenches drive through ctypes does not. The session now sources that file after its own settings, and "Unknown model type" is among the messages that fail a run.

## Model parameters set on one altermod line

The first records of the model over every q code showed a response that stayed within 0.03 dB of the prototype from q code 0 to 31, while the transistors deviated by up to 5 dB. The records testbench loads the model once and moves it from one set of block parameters to the next with `altermod`, and ngspice applied only part of one long `altermod` line to the OSDI model, so the output conductance kept its first value. The model now sets each parameter with a command of its own. At q code 31 it then reads a deviation of 5.02 dB against the transistors' 4.99 dB. The model testbench of CI loads its parameters in the model card and was not affected.

## Cutoff drift over temperature after one trim

With the codes trimmed at 27 C and held, the cutoff at tt read -2.55 % at 0 C and 1.71 V and +2.82 % at 85 C and 1.89 V, at ss with R and C high +4.70 %, and at ff with R and C low -1.58 % (drift testbench at commit 9b2aa32). The beta multiplier holds I_b R_bias near a multiple of the thermal voltage, and with every resistor in res_high_po the overdrive that a code sets rose by about a fifth from 27 to 85 C, faster than the inverters' mobility falls. Part of the bias resistor was moved into res_generic_nd, whose temperature coefficient is 0.91e-3/C above res_high_po's, with the share taken from d ln fc / d ln R_bias at fixed codes (-1.72 at tt, -1.77 at ss, -1.65 at ff). The attempts, all from the drift testbench at the three corners on the ladder drawn at the time:

| Attempt | Change | drift_pct tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | 26 % of R_bias in n diffusion (1.04 kohm) | 1.37 | 2.76 | 2.20 |
| 2 | as 1, with M2C at L 2 and M3C and M5C at L 1 | 1.72 | 3.09 | 1.51 |
| 3 | 36.5 % (1.47 kohm), cascodes as 2, MFC at L 1 | 1.38 | 2.35 | 1.95 |
| 4 | 39 % (1.57 kohm), as 3 | 1.26 | 2.13 | 2.12 |

Attempt 1 missed at ss, 85 C and 1.89 V. The slope before the fix was about 0.09 %/C at ss and 0.02 %/C at ff, so a share that cancels one corner overshoots the other, and the supply added 0.64 % at ss (trimmed at 1.71 V) and 0.49 % at ff (trimmed at 1.89 V). Attempt 2 took the supply part down to 0.50 and 0.43 % by lengthening the cascodes, whose drain voltage had moved their threshold, but it also raised the slope at every corner, so a larger share was needed. Attempts 3 and 4 met the 2.5 % at every corner, and attempt 4, which puts ss and ff at 85 C equally far from the trim, is in the design.

## Crossovers to balance the ladder's rails

Swapping each tile's p and n rails at the centre of every row balanced the node wiring to about 0.1 %. The crossings, one net on metal 3 and the other on metal 4, cost 0.7 to 1 fF a side each, which added 6 to 15 fF to each node. They were replaced by alternating, tile to tile, which half is drawn on the outer row positions and the nearest rails, with the orders chosen from the extraction, which leaves about 0.26 %.

## Straps over the tiles

Metal 5 straps laid over the whole tile column added 11 to 17 fF a side to node 1, because every node rail under them couples up (about 0.035 fF per um of rail). vf and vss moved left of the tiles and feed each tile through a bar over empty space, and only vq stays over the load tiles.

## Rail ends beside a p line

With the supply lines placed in the bus as shields, the vf rails ended at the vf line just beside n1p but not n1n, which left 3 to 4 fF more vf coupling on the p side. The supply rails now stop short of the bus, and every shield line is vss.

## Rails starting at their first contact

The A devices sit at the row ends, so the A rails, mostly on the p side, started about 2 um earlier than the B rails and carried more wiring. Both signal rails of a pair now start at the first contact of either.

## Long records out of memory

The long records were killed for lack of memory after 14 minutes, during the block characterisations. ngspice keeps every analysis's plot, and each characterisation saved about 200 MB of node vectors from its five ladder copies, so 63 characterisations outgrew the machine's 23 GB. The records testbench now destroys all plots after each characterisation, once its figures have been read, and the process stays under 3 GB.

## Node load fault missed by the model's cutoff at two corners

The node load slip with its c pair uncrossed, aimed at the model's cutoff, moved it only at ff_hot (1.58 to 5.14 %). At tt and ss_cold the error fell (0.87 to 0.36 % and 0.46 to 0.20 %). Under the patch the model's node conductance rises about 25 times, to 0.76 to 0.88 of a unit's gm, and as it grows the model's -3 dB point first falls with the Q and then rises again as the node poles move out, crossing 250 MHz again near 0.75 gm. The model's DC gain falls by about 20 dB at every corner, so the model's DC gain is now held against the transistors' by a row of the project's own (model_dc_gain, at most 0.5 dB, 0.05 to 0.12 dB clean).

## Nodesets on every node

Holding all 288 nodes of the macro testbench at the solution of a neighbouring code made Newton fail at fc code 21 from fc code 20 at ss_cold, and slowed the gmin stepping that followed from 2.8 s to 5 to 7 s. The code pins, the tap trees' switches and the string taps jump with the code, so a nodeset from another code holds them far from their new levels. They are left out, and from the remaining 62 nodes (bias, reference, regulators, vf, vq, ladder, buffer, vcm) Newton converges directly from a solution up to about eight codes away.

## A reset drops every setting

In ngspice 45 `alterparam` takes effect only on `reset`, and a reset rebuilds the circuit from the stored deck, which loses every `alter` and `option temp=` made since the load and ignores later edits to the deck file. The session now records those settings and replays them after each reset that loads new nodesets.

## Regulator decoupling over its area

The regulator's 55 pF of MIM decoupling and 7.3 pF of MIM Miller capacitance took about 33,000 um2, against 12,000 um2 for the drawn cell. The decoupling is now nine nfet_01v8_lvt capacitors under the MIM units (40 to 49 pF with three MIM units beside them), and the Miller capacitor stays MIM. A first trial of 31 by 31 um capacitors under 30 by 30 um units failed with "could not find a valid modelname", because the kit's models bin nfet_01v8_lvt only up to L = 20.2 um, so the units are 31.2 by 20 um under plates of 30.6 by 19.5 um.

## MIM plates lost under metal 3

The first drawn regulator extracted no MIM capacitor, and once it did, LVS read n1 shorted to pgc. Metal 3 drawn over a MIM plate replaces the plate, and metal 4 drawn across a unit joined its top plate to the unit's own bottom-plate strip. The bottom plates are now joined by metal 3 frames around the units, and metal 4 reaches each top plate from the channel.

## Latch-up distance in the drawn cells

KLayout's LU.2 and LU.3 refused three first drawings: the bias cell's res_generic_nd segments stood more than 15 um from a substrate tap, the regulator's 31.2 um wide capacitors had taps only above and below, and the cutoff string's cascode stood more than 15 um from its only well tap. Each now has a tap beside it: a substrate strip beside R1B, substrate taps beside every capacitor source and drain, and a second well tap over the cascode.

## Port labels on a kit subcell's metal

The first Q string failed LVS with vt and vf open, because their labels sat on the resistor heads, whose metal belongs to the kit's resistor subcell and not to the top cell. Metal 1 is now painted under each label in the top cell.

## Tap tree DRC on its first drawing

The first tap tree had 1,718 Magic DRC errors: vias from metal 2 to metal 3 drawn at 0.26 um, under the 0.28 um minimum of via2, metal 2 stubs ending flush with their via1, a metal 1 notch beside a bit inverter, and two vias too close at the foot. The vias are now 0.32 um, the stubs reach 0.05 um past their vias, and the notch and the close vias are merged.

## Device probes on an extraction

The start-up testbench read two start-up currents by the schematic's device names (@m.xedge.xm9...), and once the bias cell was extracted, its devices were renumbered and both measures returned nothing, which voided the run. The two figures (istartup_na and iinjector_pa) were dropped, and the testbench reads only nets.

## A model's vth as a threshold

The first reference testbench compared vt with the model's vth of the unit devices and read 19, 30 and 118 mV. The pfet_01v8_lvt's vth reads 0.056 V at ff_hot, which is no usable threshold. The testbench now takes each device's gate voltage, diode-connected, at the replica's current density.

## Tap tree too slow at ss_cold

The first drawn tap tree, five levels of standard-Vt transmission gates, read the wrong tap at codes 25 and 26 at ss_cold and never settled within 1 mV, because both devices of each gate are nearly off at 0.8 to 1.0 V with 1.71 V at 0 C. lvt gates decoded the right taps but still took 25 to 32 ns at ss_cold, however wide: a binary tree hangs all 30 of its inner nodes on the string (about 36 kohm with the resistors high) behind five gates in series, and wider gates add more of that capacitance. The tree is now two decoded levels of lvt gates, one of eight taps into each of four groups and one of four groups to the output, with NAND decoders. Its first drawing still missed on the extraction (20.8 ns), because the output stubs crossed all 24 decoder tracks, about 50 fF on each group node, so the gates were moved beside their taps with the tracks on the far side, which brings each group node to about 25 fF and the row to 19.0 ns. The decoders at L 0.15 leaked about 1 uA a tree at ff_hot, and at L 0.25 they leak under a nanoamp.

## Buffer gain over the corners

The buffer's gain row (at most 0.5 dB from 0 dB) fails on the drawn buffer, 1.05 to 1.22 dB, because its cross pair was sized to make up the ladder's DC loss. Narrowing the cross pair lowers the gain by about 0.78 dB at every corner but keeps its 0.56 dB spread over the corners, so once ss_cold is under 0.5 dB the macro's DC gain falls to -1.17 dB at ff_hot. A re-ratioed load with a wider cross NMOS narrows the spread to 0.11 dB and meets both, but it is not yet run through every macro row, so the committed buffer stays and the row is pending. Note that the schematic and the extraction disagree on this buffer's gain by up to 0.1 dB, because the kit's lvt models scale the corner threshold shift with the instance width (a 0.017 * 7 / w term), which is the total width in the schematic and the finger width in the extraction. Size such devices on a netlist written finger by finger, or on the extraction.
