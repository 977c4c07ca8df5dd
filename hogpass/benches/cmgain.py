"""Integrator common-mode gain, each integrator open loop."""

import numpy as np

from hogpass import bench, measure
from hogpass.spice import signoff_files

# Open-loop copies of the ladder. In each copy the integrator under test has its node free,
# one transconductor input stepped in common mode, and every other node forced at the
# level on node hold through its ports.
OPEN_LOOP = """
* node 1 from the input pair, and from node 2
vstep_in step_in hold dc 0 ac 1
xopen_in step_in step_in o_in_p o_in_n hold hold hold hold vf vq 0 ladder
vstep_fb step_fb hold dc 0 ac 1
xopen_fb hold hold o_fb_p o_fb_n step_fb step_fb hold hold vf vq 0 ladder

* node 2 from node 1, and from node 3
vstep_a step_a hold dc 0 ac 1
xopen_a hold hold step_a step_a o_a_p o_a_n hold hold vf vq 0 ladder
vstep_b step_b hold dc 0 ac 1
xopen_b hold hold hold hold o_b_p o_b_n step_b step_b vf vq 0 ladder

* node 3 from node 2
vstep_c step_c hold dc 0 ac 1
xopen_c hold hold hold hold step_c step_c o_c_p o_c_n vf vq 0 ladder
"""
PATHS = {"node1_from_input": "o_in", "node1_from_node2": "o_fb", "node2_from_node1": "o_a",
         "node2_from_node3": "o_b", "node3_from_node2": "o_c"}

# The copies sit in a deck of their own at the macro's vf, vq and vcm, because beside the
# macro they made every operating point fifteen times slower.
STRUCTURES = """
* macro levels at the trimmed codes
vvf vf 0 dc 1.2
vvq vq 0 dc 1.0
vhold hold 0 dc 0.7
""" + OPEN_LOOP


def gains(session):
    """Common-mode gain of each path at the lowest frequency of the last AC run."""
    result = {}
    for name, node in PATHS.items():
        common = (session.vector(f"{node}_p") + session.vector(f"{node}_n")) / 2
        result[name] = float(np.abs(common[0]))
    return result


def loop_gain(gains):
    """k2 (k1 + k3) of the ladder's positive common-mode loop, from the five path gains."""
    return (gains["node2_from_node1"] * gains["node1_from_node2"]
            + gains["node2_from_node3"] * gains["node3_from_node2"])


def run():
    macro = bench.open_macro("cmgain")
    point = bench.trim(macro)

    # take vf, vq and vcm of the macro at every q code of the trimmed cutoff code
    levels = []
    for q_code in range(bench.TOP_CODE + 1):
        macro.set_codes(point.fc_code, q_code)
        macro.session.run("op")
        levels.append(tuple(float(macro.session.vector(name).real[0]) for name in ("xdut.vf", "xdut.vq", "vcm")))

    # load the open-loop copies and hold them at each set of levels
    header, netlist = signoff_files()
    path = bench.folder() / "cmgain_open.sp"
    path.write_text(f"* hogpass open-loop integrators\n.include {header}\n.include {netlist}\n{STRUCTURES}\n.end\n")
    macro.session.load(path)
    worst_gain, worst_loop = [], []
    for q_code, (vf, vq, vcm) in enumerate(levels):
        for source, value in (("vvf", vf), ("vvq", vq), ("vhold", vcm)):
            macro.session.run(f"alter {source} dc={value}")
        macro.session.run("ac lin 1 1e3 1e3")
        path_gains = gains(macro.session)
        worst_gain.append(measure.worst(path_gains.values(), "max"))
        worst_loop.append(loop_gain(path_gains))
        bench.progress(f"q code {q_code:2d} (vf {vf:.3f} V, vq {vq:.3f} V, vcm {vcm:.3f} V): "
                       f"worst integrator CM gain {worst_gain[-1]:.3f}, CM loop gain {worst_loop[-1]:.3f}")

    bench.report({"cm_gain": measure.worst(worst_gain, "max"), "cm_loop_gain": measure.worst(worst_loop, "max"),
                  "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
