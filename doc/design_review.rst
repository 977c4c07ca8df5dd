Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A later review of the plan and specification added the last row. Each row gives the failing case, its severity, the fix, and the testbench or run that shows it.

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
     - Each integrator is measured open loop, with the rest of its node at its operating point, from the ladder's own integrator subcircuits. The loop gain k2 (k1 + k3) is printed beside it.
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
