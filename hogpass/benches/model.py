"""Verilog-A model against the transistors at the trimmed codes."""

from hogpass import bench, measure, model


def run():
    # trim the transistors
    macro = bench.open_macro("model")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)
    macro.session.run("op")
    vf, vq, vcm = (float(macro.session.vector(name).real[0]) for name in ("xdut.vf", "xdut.vq", "vcm"))
    transistors = {"cutoff_mhz": point.cutoff / 1e6, "dc_gain_db": measure.dc_gain_db(point.f, point.h)}

    # characterise the blocks at the regulated supplies of those codes
    path = bench.folder() / "model_blocks.sp"
    path.write_text(model.blocks_deck())
    macro.session.load(path)
    parameters = model.characterise(macro.session, vf, vq)
    (bench.folder() / "model_parameters.txt").write_text(parameters.card() + "\n")

    # run the model in the same testbench
    fit = model.Model(macro.session, parameters, vcm)
    f, h = fit.response()
    modelled = {"cutoff_mhz": measure.cutoff_hz(f, h) / 1e6, "dc_gain_db": measure.dc_gain_db(f, h)}
    for name in transistors:
        bench.progress(f"{name}: transistors {transistors[name]:.4g}, model {modelled[name]:.4g}")

    error = 100 * (modelled["cutoff_mhz"] - transistors["cutoff_mhz"]) / transistors["cutoff_mhz"]
    gain_error = modelled["dc_gain_db"] - transistors["dc_gain_db"]
    figures = {"cutoff_error_pct": abs(error), "cutoff_error_signed_pct": error,
               "dc_gain_error_db": abs(gain_error), "dc_gain_error_signed_db": gain_error}
    figures.update(transistors)
    figures.update({f"model_{name}": value for name, value in modelled.items()})
    figures.update(parameters.summary())
    figures.update({"fc_code": point.fc_code, "q_code": point.q_code, "vf_v": vf, "vq_v": vq})
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
