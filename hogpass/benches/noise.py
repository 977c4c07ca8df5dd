"""Output noise from .noise at the trimmed codes."""

import re

from hogpass import bench, measure
from hogpass.spice import SimulationError

BAND_HZ = (100e3, 500e6)


def run():
    macro = bench.open_macro("noise")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)

    # differential output noise referred to the driver's p side
    macro.session.run("noise v(outp,outn) vinp dec 40 1e5 6e8")

    # ngspice numbers plots across analyses; the spectrum comes just before the totals
    total = macro.session.run("echo plot $curplot")[-1].split()[-1]
    match = re.fullmatch(r"noise(\d+)", total)
    if not match:
        raise SimulationError(f"the noise analysis left the plot {total}")
    macro.session.run(f"setplot noise{int(match[1]) - 1}")
    f = macro.session.vector("frequency").real
    density = macro.session.vector("onoise_spectrum").real
    noise = measure.integrated_noise_v(f, density, *BAND_HZ)
    bench.report({"noise_uv": noise * 1e6, "density_at_1mhz_nv": density[f >= 1e6][0] * 1e9,
                  "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
