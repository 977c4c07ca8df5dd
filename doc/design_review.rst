Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation (rows 1 to 12). A later review of the plan and specification added row 13. The first circuit's netlists, testbenches and measurement code were then read, and the project's own testbenches run at the crossings of the specification's ranges, under mismatch and with the supply moved after a trim, which gave rows 14 to 24. A reading of the drawn ladder, its extraction, the model and the measurement code, with the codes trimmed at 27 C held over temperature, and a review of the plan beyond the specification gave rows 25 to 32, of which 30 and 31 belong to the background loop, not built yet. Each row gives the failing case, its severity, the fix, and the testbench or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - A string fed from vdd spans only 0.51 V, while 250 MHz needs about 1.49 V at ss_cold and 0.94 V at ff_hot, so the cutoff cannot be reached at either extreme.
     - high
     - The cutoff string stands on a threshold replica and carries a copy of the bias current, so a code sets overdrive. The unit testbench shows gm within 20 % over corners at a given overdrive while vt moves by 0.49 V.
     - cutoff row at every corner; tune prints fc_code
   * - 2
     - 50 uA, 1.3 mS and vf = 1.25 V cannot hold together, since 0.55 V of overdrive bounds gm/I.
     - medium
     - The unit inverter was characterised first and the sizes follow from it (about 1 mS at 55 uA per inverter at the 250 MHz point).
     - unit testbench, doc/ladder.md
   * - 3
     - At the lowest codes the regulators carry a few microamperes, so the output pole falls below crossover and the phase margin drops to 5 to 20 deg.
     - high
     - Each regulator output carries a floor load of about 100 uA while en is high, and decoupling and Miller capacitor are chosen over the whole load range.
     - vf_loop and vq_loop rows at codes 0 and 31
   * - 4
     - With a string from vdd the top code at ff_hot asks 7 to 10 mA, and a pass device sized for 3 mA drops out.
     - high
     - With threshold-referenced strings the top code stays near the same overdrive at every corner, and the pass device is sized for 5 mA with 0.2 V at ss_cold.
     - vf_loop row at code 31; wake row at code 31
   * - 5
     - With en low and vf at 0 V, the error amplifier's mirror lifts the second stage, which then sinks against the pass-gate pull-up.
     - high
     - en also clamps each second stage off, and no gate is left floating in power-down.
     - powerdown_current row at every corner
   * - 6
     - MIM units of 1, 2 and 1 give node totals of about 1.2 : 1.55 : 1, because node 2 carries fewer parasitics than twice node 1.
     - medium
     - MIM sized per node from the unit's measured capacitance (node 2 takes 2.5 times the MIM of node 1), with the balance to be checked again on the extracted core.
     - peaking and dc_gain rows; doc/ladder.md
   * - 7
     - A small buffer reaches about 1.5 GHz with 100 fF, a larger one loads nodes 3 and 1 more, and a ladder-only model misses the buffer's cutoff shift.
     - medium
     - The buffer's load pole is placed near 1.5 GHz, a replica of its input sits on node 1, and a small cross-coupled pair holds its gain near 0 dB. The model is to carry the buffer's gain, pole and input capacitance.
     - dc_gain row; model_cutoff row (pending)
   * - 8
     - The ladder's common-mode loop is positive, so a closed-ladder measurement reads integrator CM gains above 1 on a sound design.
     - high
     - Each integrator is measured open loop in a copy of the ladder whose other nodes are forced at their operating point through its ports. The loop gain k2 (k1 + k3) is printed beside it.
     - cm_gain row; cm_loop_gain figure
   * - 9
     - With weak c PMOS the c NMOS pull the nodes 15 to 46 mV off vcm, and an input common mode 50 mV off adds more, so devices lose overdrive on each swing.
     - medium
     - vcm comes from a replica slice of a loaded node, and every node keeps the same a, b and c ratio. The hd3 testbench runs at vcm and 50 mV either side.
     - hd3 row at three input common modes
   * - 10
     - With vq a fixed fraction of vf, the c PMOS is off over the lowest 7 to 9 q codes, and at the lowest fc codes no q code acts.
     - medium
     - The Q string hangs between vf and vt, so the c overdrive is a fixed share (0.6 to 1.0) of the ladder's overdrive.
     - tune prints q_code; cm_gain row over every q code
   * - 11
     - The error amplifier's input pair leaves saturation at the low end, and with a standard PMOS mirror at the high end.
     - low
     - With threshold-referenced strings the input range runs from about 0.55 V (vq at ff_hot) to 1.55 V (vf at ss_cold), and the amplifier was sized for that range.
     - vf_loop and vq_loop rows at codes 0 and 31
   * - 12
     - The benches need about 28 trims, so the sign-off takes 45 to 80 CPU minutes.
     - low
     - Each trim runs in one ngspice session, the function testbench starts its tones after wake-up, and signoff runs the testbenches in parallel. The CI time is recorded in the README.
     - CI wall time in the README
   * - 13
     - The wake testbench's input common mode followed vcm at once. A driver servo with a 1 us time constant still leaves the input 81 mV low after 2 us, which reaches the output as about 56 mV against 20 mV allowed.
     - medium
     - The pin table states that the driver's common-mode servo must settle with a time constant of at most 0.3 us, starting from 0 V in power-down. The wake testbench drives the input common mode through that lag from 0 V.
     - wake row
   * - 14
     - The cutoff at a trimmed code followed vdd. Trimmed at ss_cold's 1.71 V to 248.1 MHz, the same codes gave 278.7 MHz at 1.89 V, because the string feed at the top tap had 88 mV across it, the bias mirrors had no cascodes and the error amplifier's offset followed vdd.
     - high
     - The cutoff string hangs from vf with a sink at its foot, so no device that sets its current has vdd across it. The bias mirrors and the replica feed are cascoded, and the regulator's second stage is a PMOS whose input follows vdd as the mirror does. The drift testbench, which grew from the supply testbench, trims at 27 C and the corner's supply and holds the codes at 1.71, 1.80 and 1.89 V at each of 0, 27 and 85 C.
     - drift_cutoff and drift rows (rows of the project's own) at every corner; the supply_cutoff row, which they replaced, at every corner and crossing
   * - 15
     - The trim's last search of two codes either side missed the nearest fc code when the q code moved the cutoff (up to 9 %), and three of ten mismatch samples landed outside the cutoff row.
     - high
     - The trim alternates a whole fc search and a q search until neither code moves, and fails when it does not settle or when either code sits at a window end.
     - unit tests of the trim on stand-in macros (a q-dependent shift, one code out of order, two minima of deviation); cutoff_mismatch row
   * - 16
     - The Q window ran out: at ff, 85 C, 1.89 V with R and C high the least deviation sat at q code 31 in nine of ten mismatch samples.
     - high
     - The c pair's PMOS is a third stronger (8 um), and the Q string spans 0.06 to 0.97 of the ladder's overdrive, so the chosen q code lies at least eight codes inside the window at every corner and crossing and nine under mismatch.
     - q_margin and q_margin_mismatch rows (at least three codes); crossings in doc/corners.md
   * - 17
     - At ss_cold and 1.71 V, 250 MHz needed vf = 1.55 V with vt at 1.12 V, which left no room for spare codes, mismatch or the drawn core's wiring.
     - high
     - The MIM per node was cut, so with the drawn wiring and the longer NMOS of the final ladder (node totals 631, 1107 and 556 fF a side at tt) 250 MHz needs vf = 1.35 V at ss_cold (0.36 V of overdrive). The drift testbench checks that the highest code in use plus three still regulates at 1.71 V and every temperature (about 1 mV of error).
     - fc_margin and fc_margin_mismatch rows; regulation_mv of the drift testbench
   * - 18
     - With 0.65 per integrator the common-mode loop gain k2 (k1 + k3) would be 0.85, and at the specification's 0.8 per integrator the ladder would latch.
     - medium
     - The loop gain is budgeted at most 0.6.
     - cm_loop_gain row (a row of the project's own) at every corner
   * - 19
     - Wake-up took its final values from the record's last 100 ns, so a slow tail was never seen, and it ran only at the highest codes.
     - medium
     - Final values come from the enabled operating point at the same codes, the record's last fifth must stay within a quarter of each tolerance, and the testbench runs at the lowest, highest and trimmed codes.
     - wake row; tests of the wake post-processing with a slow tail
   * - 20
     - Peaking was read on the dec-40 grid up to the last point below 0.8 fc, so a response with 1.57 dB of peaking read 1.43 dB.
     - medium
     - Peaking is interpolated at exactly 0.8 fc on a linear sweep from 0.5 to 1.0 times the cutoff, relative to the DC gain.
     - peaking rows; tests that pin the DC-gain reference and the 0.8 fc window
   * - 21
     - The function figure was a ratio of two tones, so a macro that woke into a low cutoff scored better.
     - medium
     - The function testbench fails unless the 50 MHz tone is within 1 dB of its level in the trimmed AC response.
     - function and function_typical rows
   * - 22
     - The phase margin was read at the first crossover only, the loop-gain combination had no test, and the loops ran with both codes tied.
     - medium
     - The margin is the worst over every downward crossing, the check fails when the loop gain exceeds 1 at the sweep's top, the sweep has 50 points a decade, and the loops run at all four pairings of fc and q codes 0 and 31.
     - vf_loop and vq_loop rows; a test of the combination on a loop with a known answer
   * - 23
     - 11 of 12 mutations of the measurement code survived its tests, and the trim and the post-scripts had none.
     - medium
     - Tests were added until each mutation tried was caught (27 of 27, among them peaking relative to 0 dB, settling at the first entry into the band, and a worst pick that drops its first or last value).
     - the unit tests (make unit-test)
   * - 24
     - res_high_po was drawn at W = 1 um in both strings, a width the kit neither models as fixed nor draws, and only the ladder nodes carried estimated wire loads.
     - low
     - The strings use kit widths (0.69 um in the Q string, 1.41 and 2.85 um in the cutoff string), and nbias, vt, every string tap, vf and vq carry estimated wire loads until they are drawn. The drawn ladder's wiring comes from its extraction.
     - netlists
   * - 25
     - After a trim at 27 C, the cutoff at the same codes read -2.6 % at 0 C and +2.8 % at 85 C at tt, and +4.7 % (262.8 MHz) at ss with R and C high, because the overdrive that a code sets followed the beta multiplier's thermal voltage.
     - high
     - 39 % of the bias resistor is res_generic_nd, whose coefficient exceeds the strings' res_high_po by 0.91e-3/C, with the share set from the measured d ln fc / d ln R_bias (-1.65 to -1.77) so that ss and ff at 85 C sit equally far from the trim. The bias cascodes were lengthened to take part of the supply dependence out. Four recorded attempts are in the design failures note.
     - drift testbench (trim at 27 C, codes held at 0, 27 and 85 C and 1.71, 1.80 and 1.89 V); drift_cutoff and drift rows at every corner
   * - 26
     - The ladder's vf was one metal 3 line 0.5 um wide fed from node 1's end, so with about 1.2 mA node 3 sat about 14 mV low, with a temperature part that no trim removes.
     - high
     - vf, vq and vss are strapped on metal 5 with a via stack at each tile and their ports at the ladder's middle. The hand calculation from the kit's sheet and via resistances and current-density rules gives at most 0.86 mV from the ports to any tile at the highest codes at ff_hot.
     - strap calculation in the layout note; drift rows
   * - 27
     - Each regulator's 55 pF of MIM decoupling and 7.3 pF of Miller capacitance would take about 33,000 um2, beyond its area budget.
     - high
     - Decoupling as nine nfet_01v8_lvt capacitors of 31.2 by 20 um, one under each MIM unit, with three MIM units beside them (40 to 49 pF over the output voltage and corners), and the Miller capacitor as six MIM units. The drawn regulator is 11,945 um2, and its loop margins on the extraction are 57.9 deg (vf) and 67.7 deg (vq) at worst over the four code pairings and three corners.
     - loops rows on the drawn regulator; regulator_margin and regulator_area rows in signoff/hogpass_blocks.toml
   * - 28
     - The drawn ladder's n side carried more wiring than its p side (node 1 by 8.3 fF, node 3 by 7.4 fF), and each gm tile coupled its A input to its A output 2.5 to 4.5 fF more than B to B.
     - medium
     - vss shield lines stand on both sides of every node pair in the bus, both signal rails of a pair start at the same contact, and the half drawn on the outer positions and nearest rails alternates tile to tile. The worst p to n difference is about 0.26 %, and A to A exceeds B to B by at most 1.1 fF.
     - core testbench's p and n capacitance of each node; core_balance row (at most 0.5 %) at every corner
   * - 29
     - The ladder's netlist said the node totals were 1 : 2 : 1, and the layout note gave the p to n coupling as 18 fF or less, while the extraction read 631 : 1107 : 556 fF and 19.8 fF.
     - low
     - The netlist and the layout note give the extracted ratios, why the MIM that centres the DC gain was kept, and the coupling after the straps.
     - reading of spice/ladder.spice and the layout note
   * - 30
     - In loop mode a state machine reset at en would need up to nine code steps of about 0.5 us, past the 2 us wake-up, and a mode change would step vf by the whole code difference.
     - medium
     - The code register keeps its value through en low, is preloaded from the pins in pin mode, and moves at most one step per count window. The background loop is not built yet.
     - to be shown by the loop's wake testbench
   * - 31
     - A master on the filter's vq cannot oscillate reliably, a free-running master near the band puts ripple and sidebands on vf, and a master with node 1's capacitance mix mistracks the cutoff by about 5 % over the corners.
     - medium
     - A quadrature master with its own vq under an amplitude loop, MIM about 1.3 times its device and wiring capacitance, near 440 MHz, and a sixth code bit or a finer step in loop mode. The background loop is not built yet.
     - to be shown by the loop's testbenches
   * - 32
     - CI already ran 1,697 to 1,882 s against its 30-minute aim, and a temperature testbench, more drawn cells and more extracted netlists would add to it.
     - medium
     - One trim serves supply and temperature in one drift testbench, every operating point starts from the nearest converged solution, the model testbench keeps only the trim, the characterisation and the model's response, and the noise and HD3 comparisons of the model moved to the long records.
     - CI wall time in the README; gmin_ops printed by every macro testbench
