# Ladder design note

The filter is the doubly terminated third-order Butterworth ladder (1, 2, 1) turned into three gm-C integrators. Every transconductor is a pair of unit Nauta inverters on vf. The cutoff is gm_u / C1 with C1 the total capacitance of node 1, and node 2 carries twice that.

## Unit transconductor

The unit inverter is an nfet_01v8_lvt of 3 um at 0.15 um and a pfet_01v8_lvt of 12 um at 0.35 um. The table gives the `unit` testbench at its four overdrive levels, where the overdrive is vf less the vt of the threshold replica at 15 uA. Figures are per inverter, from the schematic, run `signoff sim signoff/hogpass.toml unit --corner tt,ss_cold,ff_hot`.

| Corner | vt (V) | Overdrive (V) | Current (uA) | gm (mS) | gds (uS) | Gate (fF) | Drain (fF) |
|---|---|---|---|---|---|---|---|
| tt | 0.914 | 0.2 | 21.1 | 0.546 | 37.6 | 20.7 | 5.41 |
| tt | 0.914 | 0.3 | 37.9 | 0.817 | 55.9 | 23.4 | 5.31 |
| tt | 0.914 | 0.4 | 61.4 | 1.094 | 75.7 | 25.7 | 5.22 |
| tt | 0.914 | 0.5 | 91.8 | 1.353 | 95.8 | 27.3 | 5.13 |
| ss_cold | 1.121 | 0.2 | 22.7 | 0.614 | 34.5 | 19.5 | 5.46 |
| ss_cold | 1.121 | 0.3 | 41.6 | 0.917 | 51.8 | 22.4 | 5.37 |
| ss_cold | 1.121 | 0.4 | 68.2 | 1.213 | 70.2 | 25.0 | 5.28 |
| ss_cold | 1.121 | 0.5 | 102.1 | 1.477 | 88.5 | 26.9 | 5.20 |
| ff_hot | 0.635 | 0.2 | 18.1 | 0.421 | 51.2 | 22.4 | 5.55 |
| ff_hot | 0.635 | 0.3 | 31.7 | 0.636 | 70.8 | 24.5 | 5.41 |
| ff_hot | 0.635 | 0.4 | 50.6 | 0.869 | 92.3 | 26.3 | 5.28 |
| ff_hot | 0.635 | 0.5 | 75.3 | 1.100 | 114.3 | 27.7 | 5.17 |

Measured against the replica, the gm of a given overdrive stays within 20 % over the corners, while vt itself moves by 0.49 V. This is what lets a threshold-referenced string cover the corners with a narrow window. The inverter's own gm/gds is only 14 to 15, so the c inverters have real work to do.

At the 250 MHz point the unit needs about 1 mS, which is 0.37 V of overdrive at tt. The total node 1 capacitance is then about 0.68 pF a side.

## Node capacitance

Node totals were estimated by hand from the unit's gate and drain capacitance at 0.3 V of overdrive (23.4 fF and 5.2 fF), with the b and c inverters scaled by their widths, plus a 10 fF wire estimate a side.

| Node | Devices on each side | Parasitic (fF) | MIM a side | Total (fF) |
|---|---|---|---|---|
| 1 | 1 a input, 1 termination, 4 a outputs, 4 node loads, buffer replica | 187 (before the node loads grew by a third) | 15.6 um square, 0.50 pF | 687 |
| 2 | 2 a inputs, 2 a outputs, 2 node loads | 105 | three 14.2 um squares, 1.25 pF | 1355 |
| 3 | 1 a input, 1 termination, 1 a output, 2 node loads, buffer input | 140 | 16.3 um square, 0.55 pF | 690 |

Node 2 carries far fewer parasitics than twice node 1, so it takes 2.5 times the MIM of node 1 rather than twice. The balance is to be checked again on the extracted core.

## Node loads and common mode

Each node carries one node_load unit for each transconductor output on it (four on node 1, two on nodes 2 and 3). A unit holds a b pair of a third of a unit on vf and a cross-coupled c pair of half a unit on vq. Because every node then holds the same ratio of a, b and c devices, all nodes settle at the same common-mode level, and cm_reference (one slice of that ratio shorted on itself) gives vcm within a millivolt of every node at every Q code.

The b and c widths were set in two steps. The difference between c and b cancels the node's output conductance and sets where in the Q window the response is flattest, and their sum sets the integrator's common-mode gain. Node 2, with no termination, has the highest common-mode gain. With b at a quarter and c at 0.42 of a unit, node 2 read 0.85 at ss_cold and the lowest Q code, so both were raised by about a third, which gave 0.66 (tune and cmgain runs at the three corners, `signoff sim signoff/hogpass.toml tune cmgain --samples 0`).

## Code windows

The cutoff string carries the bias current (13.8 uA at tt) from its top tap down to vt, so tap k sets vf = vt + 13.8 uA x (15.9 k + k x 1.02 k), which is 0.22 V to 0.65 V of overdrive in 14 mV steps. A step moves the cutoff by about 3 % near 250 MHz (the unit's gm rises by about 2.5 % per 10 mV there). The tap nearest 250 MHz sits at codes 16, 24 and 10 at tt, ss_cold and ff_hot in the sign-off run of the README.

The Q string hangs from vf to vt, so tap k sets vq = vt + (0.35 + 0.0203 k)(vf - vt). The trim picked q codes 17, 17 and 27. ff_hot needs the largest share because the inverters' gm/gds is lowest there.
