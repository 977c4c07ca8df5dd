# Hogpass

Hogpass is a 250 MHz third-order Butterworth gm-C low-pass filter, delivered as a SKY130 hard macro. It is the receive anti-alias filter of an optical-link chip, in front of the ADC, with power-down and a defined wake-up. The filter is a doubly terminated LC ladder realised by gyrator synthesis with Nauta inverter transconductors. The inverter supply vf sets gm and so the cutoff, and the supply vq of the negative-resistance (c) inverters sets the node losses and so the Q. Each supply comes from its own regulator, whose reference is a tap of a 5-bit resistor string selected directly by the code pins. The strings stand on a threshold replica of the unit inverter, so a code sets inverter overdrive rather than an absolute voltage, and the cutoff follows the bias resistor and the MIM capacitors rather than the thresholds.

```
 en ─────┬────────────────┬──────────────────────────┐
         ▼                ▼                          ▼
       bias ─ nbias ─► vf_string (on vt) ─ tap_tree ◄─ fc[4:0]
         │                │ vf_ref
         │                ▼
         ├─────────► regulator ─► vf ─┬─► vq_string (vf to vt) ─ tap_tree ◄─ q[4:0]
         │                            │        │ vq_ref
         └───────────────────────────►│  regulator ─► vq
 reference (vt) ◄─ string currents    ▼        ▼
 inp/inn ─► ladder: 2 units ─ node 1 ─ node 2 ─ node 3 ─► buffer ─► outp/outn
            each node: MIM, b inverters (vf), c inverters (vq)
 vcm ◄─ cm_reference (one slice of a loaded node)
```

## Results

Every figure below is from the schematic netlists with estimated wire loads on the ladder nodes (the core is not drawn yet), in the run `signoff run signoff/hogpass.toml` of 2026-12-21, whose per-corner values are in `build/signoff/hogpass/spec/values.csv` after any run. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| cutoff at the nearest code (MHz) | 237.5 to 262.5 | 253.8 | 248.1 | 252.7 | met |
| peaking up to 0.8 fc (dB) | at most 1.5 | 0.00 | 0.00 | 0.00 | met |
| peaking, 10 mismatch samples at tt (dB) | at most 1.5 | 0.014 worst | | | met |
| DC gain (dB) | -1 to 1 | 0.12 | 0.52 | -0.60 | met |
| integrator CM gain, worst over Q codes | at most 0.8 | 0.60 | 0.66 | 0.52 | met |
| output noise, 100 kHz to 500 MHz (uVrms) | at most 500 | 322 | 299 | 360 | met |
| HD3, 150 mVpp at 50 MHz, worst of three input CMs (dBc) | at most -33 | -44.3 | -44.8 | -43.0 | met |
| wake-up (us) | at most 2 | 0.83 | 1.49 | 0.51 | met |
| power-down current (uA) | at most 5 | 0.004 | 0.0006 | 0.55 | met |
| power at the 250 MHz codes (mW) | at most 16 at tt | 6.07 | | | met |
| 1 GHz alias below the 50 MHz tone, from enable (dB) | at least 30 | 37.7 | 38.2 | 37.8 | met |
| Vf loop phase margin, codes 0 and 31 (deg) | at least 45 | 88.2 | 89.8 | 86.5 | met |
| Vq loop phase margin, codes 0 and 31 (deg) | at least 45 | 80.6 | 82.6 | 82.7 | met |
| bias current, slow ramp over enable edge | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | met |
| highest cutoff by code, stretch (MHz) | at least 400 at tt | 356 | | | missed, gates nothing |
| model cutoff against transistors (%) | at most 3 | | | | pending: no model yet |

![Trimmed response at the three corners against the LC prototype](doc/response.png)

The plot is made by `make plots` (the tune testbench at each corner, then `hogpass.plot`). The trim chose fc codes 16, 24 and 10 and q codes 17, 17 and 27 at tt, ss_cold and ff_hot. None of these figures is from an extracted layout or from the model. What is still open is listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| inp, inn | input | differential input, DC coupled, common mode at vcm within 50 mV |
| outp, outn | output | buffered output for up to 100 fF a side, common mode near 0.55 vf |
| vcm | output | quiescent level of a ladder node, for the driver's common-mode servo; it draws no DC current from the driver and falls to 0 V in power-down |
| en | input | enable, active high, CMOS levels |
| fc[4:0] | input | cutoff code, CMOS levels |
| q[4:0] | input | Q code, CMOS levels |

The driver's common-mode servo must follow vcm with a time constant of at most 0.3 us, starting from the 0 V that vcm holds in power-down. The wake-up time below is specified with that servo.

## Using the project

The project needs signoff, the team's sign-off tool, on the PATH, with ngspice, xschem, make and Python 3, and the sky130A kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | creates the Python environment, netlists the schematics, trims the macro at tt and prints its figures (the tune and function testbenches) |
| `make test` | runs the unit tests and the whole `signoff run signoff/hogpass.toml`, then prints `signoff/pending`; this is what CI runs |

While designing, run one testbench at one corner with `signoff sim signoff/hogpass.toml BENCH --corner tt`.

CI runs `.ci/run`, which installs the Python packages, netlists the schematics and calls `make test`. On a fresh clone with an empty HOME it took 525 s and, in the last run of 2026-12-21, 636 s on 8 cores, most of it in the whole sign-off.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | xschem schematics of the leaf cells, netlisted into `build/netlist/` |
| `spice/` | the ladder and the top level, hand-written SPICE |
| `benches/` | ngspice testbench decks |
| `hogpass/` | measurement code, the trim search and the command testbenches (Python, numpy and scipy) |
| `tests/` | unit tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the design failures |
