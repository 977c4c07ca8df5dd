"""Trim search and response figures."""

import numpy as np

from hogpass import bench, measure


def run():
    macro = bench.open_macro("tune")
    point = bench.trim(macro)

    # response at the trimmed codes
    figures = {
        "cutoff_mhz": point.cutoff / 1e6,
        "dc_gain_db": measure.dc_gain_db(point.f, point.h),
        "deviation_db": point.deviation,
        "fc_code": point.fc_code,
        "q_code": point.q_code,
        "fc_margin": point.fc_margin,
        "q_margin": point.q_margin,
    }

    # peaking up to exactly 0.8 fc
    macro.set_codes(point.fc_code, point.q_code)
    figures["peaking_db"] = bench.dense_peaking(macro.sweep, point.f, point.h, point.cutoff)
    bench.progress(f"peaking {figures['peaking_db']:.3f} dB up to {0.8 * point.cutoff / 1e6:.1f} MHz")

    # keep the trimmed response for plots
    np.savetxt(bench.folder() / "response.txt", np.column_stack([point.f, point.h.real, point.h.imag]),
               header="frequency real imag")

    # highest cutoff at the trimmed q code
    figures["fc_max_mhz"] = macro.response(bench.TOP_CODE, point.q_code).cutoff / 1e6

    # supply power from a transient at the trimmed codes
    macro.set_codes(point.fc_code, point.q_code)
    macro.session.run("tran 0.1n 200n")
    time = macro.session.vector("time").real
    current = -macro.session.vector("vsupply#branch").real
    window = time >= 100e-9
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    figures["power_mw"] = average * macro.vdd * 1e3
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
