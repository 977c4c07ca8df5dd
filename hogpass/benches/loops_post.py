"""Phase margins from the loops deck's records."""

from hogpass import bench, measure

CODES = ((0, 0), (31, 31), (31, 0), (0, 31))


def injected_loop_gain(voltage_path, current_path):
    """Middlebrook's general loop gain from the records of a voltage and a current injection at one break."""
    voltage = measure.read_columns(voltage_path, ["frequency", "tv_re", "tv_im"])
    current = measure.read_columns(current_path, ["frequency", "ti_re", "ti_im"])
    if len(voltage["frequency"]) != len(current["frequency"]) or any(voltage["frequency"] != current["frequency"]):
        raise measure.MeasureError(f"the injections in {voltage_path} and {current_path} differ in frequency")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return voltage["frequency"], (tv * ti - 1) / (tv + ti + 2)


def loop_gain(folder, loop, fc_code, q_code):
    """The loop gain of one regulator of the macro at one pair of codes."""
    suffix = f"{fc_code}_{q_code}.txt"
    return injected_loop_gain(folder / f"{loop}_tv_{suffix}", folder / f"{loop}_ti_{suffix}")


def figures(folder):
    results = {}
    for loop in ("vf", "vq"):
        margins = []
        for fc_code, q_code in CODES:
            f, gain = loop_gain(folder, loop, fc_code, q_code)
            margin = measure.phase_margin_deg(f, gain)
            crossover = measure.crossover_hz(f, gain)
            bench.progress(f"{loop} loop at fc {fc_code}, q {q_code}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            results[f"{loop}_crossover_mhz_fc{fc_code}_q{q_code}"] = crossover / 1e6
            results[f"{loop}_phase_margin_deg_fc{fc_code}_q{q_code}"] = margin
            margins.append(margin)
        results[f"{loop}_phase_margin_deg"] = measure.worst(margins, "min")
    return results


def run():
    bench.report(figures(bench.folder()))


if __name__ == "__main__":
    bench.main(run)
