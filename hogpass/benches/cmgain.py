"""Integrator common-mode gain, each integrator open loop."""

import numpy as np

from hogpass import bench, measure

# Open-loop copies of the ladder's integrators, fed from the macro's own vf, vq and vcm.
# Each copy has one transconductor input stepped in common mode; every other input and
# the copy's own node stay at the operating point.
STRUCTURES = """
* held inputs at vcm
ehold hold 0 vcm 0 1

* node 1 from the input pair, and from node 2
vstep_in step_in hold dc 0 ac 1
xopen_in step_in step_in hold hold o_in_p o_in_n xdut.vf xdut.vq 0 integrator1
vstep_fb step_fb hold dc 0 ac 1
xopen_fb hold hold step_fb step_fb o_fb_p o_fb_n xdut.vf xdut.vq 0 integrator1

* node 2 from node 1, and from node 3
vstep_a step_a hold dc 0 ac 1
xopen_a step_a step_a hold hold o_a_p o_a_n xdut.vf xdut.vq 0 integrator2
vstep_b step_b hold dc 0 ac 1
xopen_b hold hold step_b step_b o_b_p o_b_n xdut.vf xdut.vq 0 integrator2

* node 3 from node 2
vstep_c step_c hold dc 0 ac 1
xopen_c step_c step_c o_c_p o_c_n xdut.vf xdut.vq 0 integrator3
"""
PATHS = {"node1_from_input": "o_in", "node1_from_node2": "o_fb", "node2_from_node1": "o_a",
         "node2_from_node3": "o_b", "node3_from_node2": "o_c"}


def run():
    macro = bench.open_macro("cmgain", extra=STRUCTURES)
    point = bench.trim(macro)

    # every q code at the trimmed cutoff code
    worst_gain, worst_loop = [], []
    for q_code in range(bench.TOP_CODE + 1):
        macro.set_codes(point.fc_code, q_code)
        macro.session.run("ac lin 1 1e3 1e3")
        gains = {}
        for name, node in PATHS.items():
            common = (macro.session.vector(f"{node}_p") + macro.session.vector(f"{node}_n")) / 2
            gains[name] = float(np.abs(common[0]))
        loop = gains["node2_from_node1"] * gains["node1_from_node2"] + gains["node2_from_node3"] * gains["node3_from_node2"]
        worst_gain.append(measure.worst(gains.values(), "max"))
        worst_loop.append(loop)
        bench.progress(f"q code {q_code:2d}: worst integrator CM gain {worst_gain[-1]:.3f}, CM loop gain {loop:.3f}")

    bench.report({"cm_gain": measure.worst(worst_gain, "max"), "cm_loop_gain": measure.worst(worst_loop, "max"),
                  "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
