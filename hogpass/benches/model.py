"""Verilog-A model against the transistors at the trimmed codes."""

from hogpass import bench, measure, model
from hogpass.benches import hd3


def run():
    # transistor figures at the trimmed codes
    macro = bench.open_macro(
        "model",
        input_p=f"dc 0 ac 0.5 sin(0 {hd3.PEAK_V} {hd3.TONE_HZ:g})",
        input_n=f"dc 0 ac -0.5 sin(0 {-hd3.PEAK_V} {hd3.TONE_HZ:g})")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)
    _, _, noise = bench.output_noise(macro.session)
    distortion, _ = bench.third_harmonic(macro.session, hd3.TONE_HZ, hd3.PERIODS)
    macro.session.run("op")
    vf, vq, vcm = (float(macro.session.vector(name).real[0]) for name in ("xdut.vf", "xdut.vq", "vcm"))
    transistors = {"cutoff_mhz": point.cutoff / 1e6, "dc_gain_db": measure.dc_gain_db(point.f, point.h),
                   "noise_uv": noise * 1e6, "hd3_dbc": distortion}

    # blocks at the regulated supplies of those codes
    path = bench.folder() / "model_blocks.sp"
    path.write_text(model.blocks_deck())
    macro.session.load(path)
    parameters = model.characterise(macro.session, vf, vq)
    (bench.folder() / "model_parameters.txt").write_text(parameters.card() + "\n")

    # the model in the same testbench
    fit = model.Model(macro.session, parameters, vcm,
                      input_p=f"dc 0 ac 0.5 sin(0 {hd3.PEAK_V} {hd3.TONE_HZ:g})",
                      input_n=f"dc 0 ac -0.5 sin(0 {-hd3.PEAK_V} {hd3.TONE_HZ:g})")
    f, h = fit.response()
    _, _, model_noise = bench.output_noise(macro.session)
    model_distortion, _ = bench.third_harmonic(macro.session, hd3.TONE_HZ, hd3.PERIODS)
    modelled = {"cutoff_mhz": measure.cutoff_hz(f, h) / 1e6, "dc_gain_db": measure.dc_gain_db(f, h),
                "noise_uv": model_noise * 1e6, "hd3_dbc": model_distortion}
    for name in transistors:
        bench.progress(f"{name}: transistors {transistors[name]:.4g}, model {modelled[name]:.4g}")

    error = 100 * (modelled["cutoff_mhz"] - transistors["cutoff_mhz"]) / transistors["cutoff_mhz"]
    figures = {"cutoff_error_pct": abs(error), "cutoff_error_signed_pct": error}
    figures.update(transistors)
    figures.update({f"model_{name}": value for name, value in modelled.items()})
    figures.update(parameters.summary())
    figures.update({"fc_code": point.fc_code, "q_code": point.q_code, "vf_v": vf, "vq_v": vq})
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
