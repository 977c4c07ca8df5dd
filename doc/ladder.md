# Ladder design note

The filter is the doubly terminated third-order Butterworth ladder (1, 2, 1) turned into three gm-C integrators. Every transconductor is a pair of unit Nauta inverters on vf. The cutoff is gm_u / C1 with C1 the total capacitance of node 1, and node 2 carries twice that.

## Unit transconductor

The unit inverter is a pfet_01v8_lvt of 12 um at 0.35 um (the lvt minimum) over an nfet_01v8_lvt of 9 um at 0.45 um. The NMOS was 3 um at 0.15 um in the first circuit. Its threshold mismatch then set most of the DC gain spread under mismatch, and nine times the gate area brought that spread inside the DC gain limit (see the design failures). The longer channel also raised the inverter's gm/gds from about 14 to about 24 at tt.

The table gives the `unit` testbench at four overdrive levels, where the overdrive is vf less the vt of the threshold replica at 15 uA. Figures are per inverter, from the schematic, run `signoff sim signoff/hogpass.toml unit --corner tt,ss_cold,ff_hot --samples 0`.

| Corner | vt (V) | Overdrive (V) | Current (uA) | gm (mS) | gds (uS) | Gate (fF) | Drain (fF) |
|---|---|---|---|---|---|---|---|
| tt | 0.832 | 0.2 | 21.9 | 0.566 | 24.1 | 41.2 | 8.89 |
| tt | 0.832 | 0.3 | 38.9 | 0.838 | 34.9 | 44.4 | 8.77 |
| tt | 0.832 | 0.4 | 62.5 | 1.122 | 47.0 | 47.1 | 8.65 |
| tt | 0.832 | 0.5 | 93.1 | 1.404 | 60.3 | 49.1 | 8.54 |
| ss_cold | 1.016 | 0.2 | 23.6 | 0.635 | 22.8 | 40.1 | 9.11 |
| ss_cold | 1.016 | 0.3 | 42.8 | 0.946 | 33.8 | 43.6 | 8.99 |
| ss_cold | 1.016 | 0.4 | 69.7 | 1.266 | 46.3 | 46.6 | 8.88 |
| ss_cold | 1.016 | 0.5 | 104.5 | 1.578 | 59.8 | 48.8 | 8.77 |
| ff_hot | 0.590 | 0.2 | 19.4 | 0.453 | 37.6 | 42.7 | 8.85 |
| ff_hot | 0.590 | 0.3 | 33.4 | 0.668 | 48.8 | 45.3 | 8.69 |
| ff_hot | 0.590 | 0.4 | 52.7 | 0.898 | 61.0 | 47.5 | 8.54 |
| ff_hot | 0.590 | 0.5 | 77.5 | 1.130 | 73.8 | 49.2 | 8.41 |

Measured against the replica, the gm of a given overdrive stays within 20 % over the corners while vt itself moves by 0.43 V, which is what lets a threshold-referenced string cover the corners with a narrow window. At the 250 MHz point each unit needs about 0.7 mS.

## Node capacitance

The ladder is drawn (see the layout note), and every testbench simulates its extraction. The core testbench reads each node's total a side from its admittance at 100 MHz, with the neighbouring nodes held, on the extracted ladder alone (`signoff sim signoff/hogpass_core.toml core --corner tt,ss_cold,ff_hot --samples 0`).

| Corner | Node 1 (fF) | Node 2 (fF) | Node 3 (fF) |
|---|---|---|---|
| tt | 631 | 1107 | 556 |
| ss_cold | 639 | 1197 | 581 |
| ff_hot | 630 | 1027 | 536 |

Nodes 1 and 3 also carry a buffer input each (the buffer on node 3 and its replica on node 1), about 70 fF a side, outside the ladder. MIM is now the smaller part of each node: two 6.06 um units a side on node 1, four 9.43 um units on node 2 and two 7.71 um units on node 3, the rest is device and wiring capacitance. Sizing the MIM for exactly 1 : 2 : 1 gave an equally flat trimmed response with 1 dB more DC gain at every corner, so the MIM sizes were chosen for a DC gain centred over the corners instead (see the design failures).

## Node loads and common mode

Each node carries one node_load unit for each transconductor output on it (four on node 1, two on nodes 2 and 3). A unit holds a b pair of a third of a unit on vf and a cross-coupled c pair on vq whose PMOS is two thirds of a unit's and whose NMOS is half. Every node holds the same ratio of a, b and c devices, so all nodes settle at the same common-mode level, and cm_reference (one slice of that ratio shorted on itself) gives vcm within a few millivolts of every node at every Q code. The difference between c and b cancels the node's output conductance and sets where in the Q window the response is flattest, and their sum sets the integrator's common-mode gain.

## Code windows

The cutoff string hangs from vf with a sink at its foot (see the cutoff supply note), so a code sets vf = vt + I_b (R_lift + R_fc), in steps of 3.5 % of overdrive, and each code moves the cutoff by 3.5 to 4.4 %. The Q string hangs from vf to vt, so tap k sets vq = vt + (0.06 + 0.0294 k)(vf - vt). The trim lands at fc codes 10 to 21 and q codes 8 to 17 over the three corners and the four crossings (`signoff sim corners/crossings.toml tune --corner tt,ss_cold,ff_hot,ff_hot_rc_high,ss_cold_rc_low,ss_cold_1v89,ff_hot_1v71 --samples 0`), at least eight codes from either end of each window.
