# Hogpass

Hogpass is a 250 MHz third-order Butterworth gm-C low-pass filter, delivered as a SKY130 hard macro. It is the receive anti-alias filter of an optical-link chip, in front of the ADC, with power-down and a defined wake-up. The filter is a doubly terminated LC ladder realised by gyrator synthesis with Nauta inverter transconductors. The inverter supply vf sets gm and so the cutoff, and the supply vq of the negative-resistance (c) inverters sets the node losses and so the Q. Each supply comes from its own regulator, whose reference is a tap of a 5-bit resistor string selected directly by the code pins. The strings stand on a threshold replica of the unit inverter, so a code sets inverter overdrive rather than an absolute voltage, and the cutoff follows the bias resistor and the node capacitance rather than the thresholds. The cutoff string hangs from vf with a sink at its foot and every bias mirror is cascoded, so a chip trimmed at one supply keeps its cutoff over 1.71 to 1.89 V. Part of the bias resistor is n diffusion, whose temperature coefficient cancels most of the overdrive's rise with temperature, so a chip trimmed once at 27 C keeps its cutoff within 2.3 % of the trim from 0 to 85 C.

```
 en ─────┬────────────────┬──────────────────────────┐
         ▼                ▼                          ▼
       bias ─ nbias ─► vf_string (vf down to a sink) ─ tap_tree ◄─ fc[4:0]
         │                │ vf_ref (vt + I R_lift)   │ vf_sense
         │                ▼                          ▼
         ├─────────► regulator ─► vf ─┬─► vq_string (vf to vt) ─ tap_tree ◄─ q[4:0]
         │                            │        │ vq_ref
         └───────────────────────────►│  regulator ─► vq
 reference (vt) ◄─ replica feed       ▼        ▼
 inp/inn ─► ladder (drawn): 2 units ─ node 1 ─ node 2 ─ node 3 ─► buffer ─► outp/outn
            each node: MIM, b inverters (vf), c inverters (vq)     (cross pair on vq)
 vcm ◄─ cm_reference (one slice of a loaded node)
```

Every leaf cell is drawn in Magic, each by a short script of its own in `layout/`: the ladder, with its vf, vq and vss strapped on metal 5 and fed at its middle, and the bias, threshold replica, both strings, the tap tree, the regulator, the buffer and the common-mode reference. Every testbench simulates their extractions. Only the top level (`spice/hogpass.spice`) is still SPICE, with estimated loads for the wiring between cells. A Verilog-A model of the whole filter (`model/hogpass.va`) is characterised from block simulations at each corner and compared with the transistors on the cutoff.

The [datasheet](doc/datasheet.md) is the user guide: pins, operating conditions, electrical characteristics over the corners, typical curves, trimming, power-down and wake-up, and what is not characterised.

![The drawn ladder](doc/ladder_layout.png)

## Results

### With every leaf cell drawn

Every macro testbench now simulates the extraction of every drawn cell. The whole `signoff run signoff/hogpass.toml` of this design has not yet finished in one run here, so the figures below come from the runs of single testbenches named under the table, each on the extracted cells, on an 8-core machine shared with other runs.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| cutoff at the nearest code (MHz) | 237.5 to 262.5 | 253.3 | 255.5 | 250.3 | A |
| DC gain (dB) | -1 to 1 | +0.15 | +0.51 | -0.37 | A |
| fc and q code margins | at least 3 | 13, 11 | 10, 13 | 15, 15 | A |
| highest cutoff by code, stretch (MHz) | at least 400 at tt | 404.5 | | | A |
| power at the 250 MHz codes (mW) | at most 16 at tt | 4.41 | | | A |
| cutoff drift from the 27 C trim (%) | at most 2.5 | 1.28 | 2.42 | 1.67 | A |
| cutoff after the 27 C trim, nine points (MHz) | 237.5 to 262.5 | 250.1 to 255.4 | 244.0 to 254.5 | 242.4 to 246.5 | A |
| power-down current (uA) | at most 5 | 0.0015 | 0.0008 | 0.156 | A |
| output noise (uVrms) | at most 500 | 354 | 329 | 398 | B |
| integrator CM gain | at most 0.8 | 0.68 | 0.70 | 0.63 | B |
| HD3 at vcm and vcm - 50 mV (dBc) | at most -33 | -43.5 | -44.1 | -41.1 | B |
| 1 GHz alias below the 50 MHz tone (dB) | at least 30 | 40.5 | 40.1 | 41.0 | B |
| wake-up (us) | at most 2 | 0.90 | 1.31 | 1.02 | B |
| Vf and Vq loop phase margins (deg) | at least 45 | 57.9, 72.3 | 75.5, 67.9 | 60.1, 74.3 | B |
| bias current, slow ramp over enable edge | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | B |
| model cutoff and DC gain against transistors | at most 3 %, 0.5 dB | 0.98 %, 0.05 dB | 0.29 %, 0.07 dB | 1.74 %, 0.09 dB | C |

- A: `signoff sim signoff/hogpass.toml tune drift powerdown --corner tt,ss_cold,ff_hot --samples 0` at commit 32f0c60 (the present tap tree).
- B: `signoff run signoff/hogpass.toml -j 4`, started at commit 0097396 and stopped after these testbenches had ended; its tap tree was the first, binary one, and its HD3 at vcm + 50 mV did not end within the run, so the HD3 figures are the worse of the other two common modes.
- C: `signoff sim signoff/hogpass.toml model --corner tt,ss_cold,ff_hot --samples 0` at commit 9797d78.

The mismatch rows, the HD3 at vcm + 50 mV and the planted faults of the macro were not run on the present design here, except the buffer's. Since the buffer is simulated from its layout, its planted uncrossed cross pair is drawn in the layout too (`tests/cases/buffer_pair_uncrossed_layout.patch`), which moved the DC gain at tt to -3.68 dB in a `signoff sim` of tune on a patched copy at commit ea9db26. The same slip in the schematic now reads the clean +0.154 dB there and stays in `signoff/pending` as a listed miss, as the node load's did once the ladder was drawn.

The drawn leaf cells, each judged alone in `signoff/hogpass_blocks.toml` (`signoff run` at commit 411e3c4, SIGNOFF OPEN): every cell passes DRC in KLayout and Magic and LVS, the planted Q string with two taps exchanged is caught by LVS, and 13 of the 14 rows are met at every corner. The buffer's gain (1.05, 1.22 and 0.68 dB against 0.5 dB) is open in `signoff/pending` with its three attempts, because its gain makes up the ladder's DC loss. The figures are in [the layout note](doc/layout.md).

| Cell | Area (um2, CELL.area_um2) |
|---|---|
| bias | 13,179 |
| reference | 343 |
| vf_string | 4,706 |
| vq_string | 781 |
| tap_tree (two in the macro) | 9,783 |
| regulator (two in the macro) | 11,945 |
| buffer (two in the macro, one as node 1's replica) | 1,329 |
| cm_reference | 447 |
| ladder (in `signoff/hogpass_core.toml`) | 21,556 |

![The drawn leaf cells side by side](doc/cells_layout.png)

### With only the ladder drawn

Every figure below comes from the extracted ladder with the rest of the macro on its schematic netlists (estimated wire loads), in the CI run of `.ci/run` on a fresh clone with an empty HOME at commit 4c06400 on 2026-12-22 (`signoff run signoff/hogpass.toml`, whose values equal those of the same command at commit 492bbc7), whose per-corner values are in `build/signoff/hogpass/spec/values.csv` after any run. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The drift, common-mode loop gain, code margin and model DC gain rows and the mismatch rows at ss_cold and ff_hot are the project's own; peaking under mismatch at tt and the stretch row are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cutoff at the nearest code (MHz) | 237.5 to 262.5 | 246.4 | 245.7 | 253.7 | met |
| peaking up to 0.8 fc (dB) | at most 1.5 | 0.00 | 0.00 | 0.00 | met |
| DC gain (dB) | -1 to 1 | -0.01 | +0.22 | -0.55 | met |
| integrator CM gain, worst over Q codes | at most 0.8 | 0.68 | 0.71 | 0.63 | met |
| output noise, 100 kHz to 500 MHz (uVrms) | at most 500 | 360 | 330 | 403 | met |
| HD3, 150 mVpp at 50 MHz, worst of three input CMs (dBc) | at most -33 | -40.4 | -41.3 | -38.2 | met |
| wake-up, worst of lowest, highest and trimmed codes (us) | at most 2 | 0.90 | 1.24 | 1.00 | met |
| power-down current (uA) | at most 5 | 0.00445 | 0.000591 | 0.598 | met |
| power at the 250 MHz codes (mW) | at most 16 at tt | 4.17 |  |  | met |
| 1 GHz alias below the 50 MHz tone, from enable (dB) | at least 30 | 40.1 | 40.0 | 39.3 | met |
| Vf loop phase margin, four code pairings (deg) | at least 45 | 65.5 | 79.3 | 66.4 | met |
| Vq loop phase margin, four code pairings (deg) | at least 45 | 77.2 | 74.4 | 77.3 | met |
| bias current, slow ramp over enable edge | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | met |
| cutoff after a trim at 27 C, at 0, 27 and 85 C and 1.71 to 1.89 V (MHz) | 237.5 to 262.5 | 243.4 to 248.2 | 245.7 to 255.7 | 247.4 to 253.3 | met |
| largest cutoff drift from the 27 C trim over those nine points (%) | at most 2.5 | 1.23 | 2.21 | 2.23 | met |
| CM loop gain k2 (k1 + k3), worst over Q codes | at most 0.6 | 0.45 | 0.48 | 0.39 | met |
| fc code margin to the window ends | at least 3 | 14 | 11 | 15 | met |
| q code margin to the window ends | at least 3 | 10 | 12 | 14 | met |
| cutoff, 10 mismatch samples (MHz) | 237.5 to 262.5 | 244.8 to 252.7 | 245.3 to 254.9 | 245.7 to 254.0 | met |
| peaking, 10 mismatch samples, worst (dB) | at most 1.5 | 0.000 | 0.000 | 0.000 | met |
| DC gain, 10 mismatch samples (dB) | -1 to 1 | -0.24 to +0.37 | +0.07 to +0.55 | -0.64 to -0.02 | met |
| fc code margin, 10 mismatch samples, least | at least 3 | 11 | 8 | 12 | met |
| q code margin, 10 mismatch samples, least | at least 3 | 9 | 11 | 14 | met |
| highest cutoff by code, stretch (MHz) | at least 400 at tt | 409 |  |  | met, stretch |
| model cutoff against transistors (%) | at most 3 | 0.87 | 0.46 | 1.58 | met, model |
| model DC gain against transistors (dB) | at most 0.5 | 0.05 | 0.05 | 0.12 | met, model |

The drawn ladder alone (`signoff run signoff/hogpass_core.toml`, same CI run) passes DRC in KLayout and Magic and LVS. Its integrators' common-mode gain, open loop at the ends of the cutoff and Q windows, is 0.70, 0.71 and 0.67 at tt, ss_cold and ff_hot against 0.8, and the worst difference between the p and n sides of a node is 0.26, 0.25 and 0.27 % against 0.5 %, a row of the project's own. Its node totals are 645, 1117 and 571 fF a side at tt, and the cell is 86.5 by 249.3 um (21,556 um2). The strap calculation and the node tables are in [the layout note](doc/layout.md), the crossings of the specification's ranges and the mismatch samples in [the corners note](doc/corners.md), and the cutoff over temperature in [the cutoff supply note](doc/supply.md).

![Trimmed response at the three corners against the LC prototype](doc/response.png)

The plot is made by `make plots` (the tune testbench at each corner, then `hogpass.plot`), here at commit be011ef.

In the same runs `signoff/hogpass_core.toml` read SIGNOFF PASS, with both of its planted faults caught by LVS. `signoff/hogpass.toml` read SIGNOFF OPEN: all 27 rows were met, and three of its four planted faults were caught (the buffer's uncrossed cross pair by dc_gain, node 2 of the model given node 1's capacitance by model_cutoff, and the node load's uncrossed c pair by model_cutoff, at ff_hot, through the model's node conductance). The same node load patch aimed at dc_gain no longer reaches the macro's transistor testbenches, since they simulate the extracted ladder, and it stays as a listed miss in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| inp, inn | input | differential input, DC coupled, common mode at vcm within 50 mV |
| outp, outn | output | buffered output for up to 100 fF a side, common mode within a few millivolts of vcm |
| vcm | output | quiescent level of a ladder node, for the driver's common-mode servo; it draws no DC current from the driver and falls to 0 V in power-down |
| en | input | enable, active high, CMOS levels |
| fc[4:0] | input | cutoff code, CMOS levels |
| q[4:0] | input | Q code, CMOS levels |

The driver's common-mode servo must follow vcm with a time constant of at most 0.3 us, starting from the 0 V that vcm holds in power-down. The wake-up time below is specified with that servo.

## Using the project

The project needs signoff, the team's sign-off tool, on the PATH, with ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, make and Python 3, and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | creates the Python environment, netlists the schematics, draws every cell, trims the macro at tt and prints its figures (the tune and function testbenches, 10 to 15 minutes on two cores, estimated from runs on a loaded machine; it names the logs where their progress appears) |
| `make test` | runs the unit tests, then the whole `signoff run` of the three configurations (`signoff/hogpass_core.toml` for the drawn ladder alone, `signoff/hogpass_blocks.toml` for the other drawn cells each alone, `signoff/hogpass.toml` for the macro), then prints `signoff/pending`; this is what CI runs |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws every drawn cell in Magic into `build/layout/CELL.gds` (`make layout-CELL` draws one) |
| `make crossings` | runs each block's shortest testbench at the four crossings of the specification's ranges (`corners/crossings.toml`), outside CI |
| `make plots` | trims the macro at the three corners and plots the response against the prototype |
| `make doc/ladder_layout.png` | draws the picture of the ladder from its GDS |
| `make doc/cells_layout.png` | draws the other drawn cells side by side from their GDS |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/hogpass.osdi` |
| `make records` | runs the long records at tt (model against transistors for noise and HD3 at the trimmed codes, model over every fc and q code, HD3 against amplitude and tone, noise spectrum, with transistor points) and writes `doc/records.md` and its plots, in about 15 minutes |
| `make mismatch` | runs 100 mismatch samples of the trim at tt and writes `doc/mismatch.md` and its histogram |
| `make doc/wake.png` | plots vf, vq and the output common mode at wake-up at tt |

While designing, run one testbench at one corner with `signoff sim signoff/hogpass.toml BENCH --corner tt`, match the drawn ladder in seconds with `signoff extract signoff/hogpass_core.toml ladder` and any other drawn cell with `signoff extract signoff/hogpass_blocks.toml CELL`.

CI runs `.ci/run`, which installs the Python packages, netlists the schematics, draws every cell and calls `make test`. On a fresh clone with an empty HOME it took 749 s on 8 cores (2026-12-22, commit 4c06400, only the ladder drawn), against 1697 s at commit 48a80af before the changes below, and the macro's sign-off took 666 s of it. With every cell drawn, the macro simulates about 1,450 extracted devices instead of about 500, and its transient testbenches take about three times as long (the HD3 testbench's transients went from about 90 s to 11 minutes each on a loaded machine), so their time-outs in `signoff/hogpass.toml` were raised. The wall time of a whole CI run of the present design has not been measured yet, and no sweep has been moved to a make target for it. Every operating point of the macro's testbenches starts from the nearest converged solution of the same session, so only a few in each testbench still need gmin stepping, and each testbench prints their count as `gmin_ops`. The model testbench keeps only the trim, the characterisation and the model's response, and its noise and HD3 comparisons run in `make records`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | xschem schematics of the leaf cells, netlisted into `build/netlist/` |
| `spice/` | the ladder (the drawn cell's schematic) and the top level, hand-written SPICE |
| `layout/` | the Magic Tcl scripts that draw each cell, their shared drawing procedures, and the script that pictures them |
| `benches/` | ngspice testbench decks, those of the leaf cells alone in `benches/blocks/` |
| `hogpass/` | measurement code, the trim search and the command testbenches (Python, numpy and scipy) |
| `tests/` | unit tests of the measurement code, and the planted faults in `tests/cases/` |
| `signoff/` | the three sign-off configurations, the two locked limits files and the pending list |
| `corners/` | the crossings configuration |
| `model/` | the Verilog-A model |
| `records/` | the configuration of the long records, run outside CI |
| `doc/` | the datasheet, design notes (ladder, layout, cutoff supply, bias, regulator, model), the corners, mismatch and long records, the design review and the design failures |
