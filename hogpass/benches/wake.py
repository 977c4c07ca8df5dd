"""Wake-up from enable at the lowest, highest and trimmed codes."""

import numpy as np

from hogpass import bench
from hogpass.benches import wake_post

STOP_S = 4e-6
STEP_S = 2e-9

# The driver's common-mode servo follows vcm with a 0.3 us lag, from the 0 V that vcm
# holds in power-down, so the input common mode is still settling during wake-up.
SERVO = """ecm servo 0 vcm 0 1
rservo servo drive_cm 1k
cservo drive_cm 0 300p"""


def output_cm(macro):
    return (macro.session.vector("outp").real + macro.session.vector("outn").real) / 2


def run():
    # en is high for the operating points and rises at ENABLE_S in the transients
    start = wake_post.ENABLE_S
    macro = bench.open_macro("wake", enable=f"dc {{vdd}} pwl(0 0 {start:g} 0 {start + 1e-9:g} {{vdd}})",
                             driver_cm=SERVO)
    point = bench.trim(macro)
    folder = bench.folder()

    finals = []
    for fc_code, q_code in ((0, 0), (bench.TOP_CODE, bench.TOP_CODE), (point.fc_code, point.q_code)):
        macro.set_codes(fc_code, q_code)

        # final values from the enabled operating point
        macro.session.run("op")
        vf, vq = macro.session.vector("xdut.vf").real[0], macro.session.vector("xdut.vq").real[0]
        finals.append([fc_code, q_code, vf, vq, output_cm(macro)[0]])
        bench.progress(f"fc code {fc_code}, q code {q_code}: enabled at vf {vf:.4f} V, vq {vq:.4f} V, "
                       f"output common mode {finals[-1][4]:.4f} V")

        # transient from power-down
        macro.session.run(f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}")
        record = np.column_stack([macro.session.vector("time").real, macro.session.vector("xdut.vf").real,
                                  macro.session.vector("xdut.vq").real, output_cm(macro)])
        np.savetxt(folder / wake_post.record_name(fc_code, q_code), record, header="time vf vq outcm",
                   comments="")

    np.savetxt(folder / "wake_final.txt", np.array(finals), header="fc q vf vq outcm", comments="")
    figures = wake_post.figures(folder)
    figures.update({"fc_code": point.fc_code, "q_code": point.q_code})
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
