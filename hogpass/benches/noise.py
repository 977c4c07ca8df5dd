"""Output noise from .noise at the trimmed codes."""

from hogpass import bench


def run():
    macro = bench.open_macro("noise")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)
    f, density, noise = bench.output_noise(macro.session)
    bench.report({"noise_uv": noise * 1e6, "density_at_1mhz_nv": density[f >= 1e6][0] * 1e9,
                  "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
