"""Drawn ladder core: integrator common-mode gain, node capacitance and supply current."""

import math
import os

import numpy as np

from hogpass import bench, measure
from hogpass.benches.cmgain import OPEN_LOOP, PATHS, gains
from hogpass.spice import Session, SimulationError, signoff_files

# vf and vq of the macro at fc and q codes (0, 0), (0, 31), (31, 0) and (31, 31). They are
# the operating point of the macro with its drawn cells extracted, printed by a copy of the
# loops deck (benches/loops.sp with its control block replaced by op and print v(vf) v(vq))
# run as `signoff sim CONFIG window --corner C --samples 0` at each corner. The strings and
# the bias set these ends, so the table must be read again after any change to the strings,
# the bias or the regulators.
WINDOW = {
    "tt": ((1.0142, 0.8285), (1.0142, 1.0077), (1.4148, 0.8702), (1.4149, 1.3965)),
    "ss_cold": ((1.1600, 0.9933), (1.1600, 1.1539), (1.5254, 1.0319), (1.5254, 1.5082)),
    "ff_hot": ((0.8432, 0.6206), (0.8433, 0.8358), (1.3149, 0.6683), (1.3150, 1.2932)),
}
CODES = ((0, 0), (0, 31), (31, 0), (31, 31))
CAP_HZ = 100e6

# The closed copy has its inputs and nodes tied together, so it sits at the level where a
# node, its input and its neighbours agree, and every open-loop copy holds its other nodes
# there. Its supplies pass through sensing sources, so its currents are those of one ladder
# at rest. A drive on each node, its neighbours held, gives its capacitance: both sides in
# antiphase for the node total, then each side alone with the other held for the balance.
STRUCTURES = """
* operating level
vsense_f vf vf_closed dc 0
vsense_q vq vq_closed dc 0
xclosed level level level level level level level level vf_closed vq_closed 0 ladder
ehold hold 0 level 0 1
""" + OPEN_LOOP + """
* each node driven differentially, its neighbours held
vdrive1p d1p hold dc 0 ac 0.5
vdrive1n d1n hold dc 0 ac -0.5
xdrive1 hold hold d1p d1n hold hold hold hold vf vq 0 ladder
vdrive2p d2p hold dc 0 ac 0.5
vdrive2n d2n hold dc 0 ac -0.5
xdrive2 hold hold hold hold d2p d2n hold hold vf vq 0 ladder
vdrive3p d3p hold dc 0 ac 0.5
vdrive3n d3n hold dc 0 ac -0.5
xdrive3 hold hold hold hold hold hold d3p d3n vf vq 0 ladder
"""


def deck():
    header, netlist = signoff_files()
    return f"""* hogpass core testbench
.include {header}
.include {netlist}

* window ends from sources
vvf vf 0 dc 1.2
vvq vq 0 dc 1.0
{STRUCTURES}
.end
"""


def window(corner):
    if corner not in WINDOW:
        raise SimulationError(f"no window ends are tabled for corner {corner}")
    return WINDOW[corner]


def capacitances(session, side="p"):
    """Each node's capacitance seen from one side, in fF, from its admittance at the last AC run's top frequency."""
    omega = 2 * math.pi * CAP_HZ
    result = {}
    for node in (1, 2, 3):
        current = -session.vector(f"i(vdrive{node}{side})")[-1]
        result[node] = float(np.imag(current / 0.5) / omega * 1e15)
    return result


def balance(sides):
    """Worst relative difference between the p and n sides over the nodes, in percent."""
    worst = 0.0
    for node, (p, n) in sides.items():
        if p <= 0 or n <= 0:
            raise SimulationError(f"node {node} reads {p:.1f} fF on p and {n:.1f} fF on n")
        worst = max(worst, 100 * abs(p - n) / ((p + n) / 2))
    return worst


def drive(session, p, n):
    """Set the AC amplitude of the p and n drives of every node."""
    for node in (1, 2, 3):
        session.run(f"alter @vdrive{node}p[acmag]={p}")
        session.run(f"alter @vdrive{node}n[acmag]={n}")


def run():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    ends = window(corner)
    work = bench.folder()
    path = work / "core.sp"
    path.write_text(deck())
    session = Session(work / "core.ngspice.log")
    session.load(path)

    # every end of the two windows
    worst = {name: 0.0 for name in PATHS}
    supply = {"vf": 0.0, "vq": 0.0}
    sense = {"vf": "i(vsense_f)", "vq": "i(vsense_q)"}
    for (fc_code, q_code), (vf, vq) in zip(CODES, ends):
        session.run(f"alter vvf dc={vf}")
        session.run(f"alter vvq dc={vq}")
        session.run("op")
        level = float(np.real(session.vector("level")[0]))
        current = {name: float(np.real(session.vector(vector)[0])) * 1e3 for name, vector in sense.items()}
        for name, value in current.items():
            supply[name] = max(supply[name], value)
        session.run("ac lin 1 1e3 1e3")
        point = gains(session)
        for name, value in point.items():
            worst[name] = measure.worst([worst[name], value], "max")
        bench.progress(f"fc code {fc_code:2d}, q code {q_code:2d} (vf {vf:.3f} V, vq {vq:.3f} V): level {level:.3f} V, "
                       f"ladder draws {current['vf']:.3f} mA from vf and {current['vq']:.3f} mA from vq, "
                       + ", ".join(f"{name} {value:.3f}" for name, value in point.items()))

    # node capacitance at the middle of the windows
    vf = sum(end[0] for end in ends) / len(ends)
    vq = sum(end[1] for end in ends) / len(ends)
    session.run(f"alter vvf dc={vf}")
    session.run(f"alter vvq dc={vq}")
    session.run(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
    node = capacitances(session)
    bench.progress(f"node capacitance a side at vf {vf:.3f} V, vq {vq:.3f} V: "
                   + ", ".join(f"node {k} {value:.1f} fF" for k, value in node.items()))

    # each side alone, the other held
    drive(session, 0.5, 0)
    session.run(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
    p_side = capacitances(session, "p")
    drive(session, 0, 0.5)
    session.run(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
    n_side = capacitances(session, "n")
    session.close()
    sides = {k: (p_side[k], n_side[k]) for k in node}
    for k, (p, n) in sides.items():
        bench.progress(f"node {k}: p side {p:.2f} fF, n side {n:.2f} fF, difference {n - p:+.2f} fF, "
                       f"p to n {node[k] - p:.2f} fF")

    figures = {"cm_gain": measure.worst(worst.values(), "max")}
    figures.update({f"cm_gain_{name}": value for name, value in worst.items()})
    figures.update({f"node{k}_ff": value for k, value in node.items()})
    figures["node2_over_node1"] = node[2] / node[1]
    figures["node3_over_node1"] = node[3] / node[1]
    for k, (p, n) in sides.items():
        figures[f"node{k}p_ff"] = p
        figures[f"node{k}n_ff"] = n
        figures[f"node{k}_pn_ff"] = node[k] - p
    figures["balance_pct"] = balance(sides)
    figures["vf_ma"] = supply["vf"]
    figures["vq_ma"] = supply["vq"]
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
