"""Regulator phase margins from its own testbench's records."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from hogpass import bench, measure  # noqa: E402

LEVELS = ("0.9", "1.4")
LOADS = {"0": "floor", "125u": "5ma"}


def figures(folder):
    results = {}
    margins = []
    for level in LEVELS:
        for load, name in LOADS.items():
            suffix = f"{level}_{load}.txt"
            voltage = measure.read_columns(folder / f"reg_tv_{suffix}", ["frequency", "tv_re", "tv_im"])
            current = measure.read_columns(folder / f"reg_ti_{suffix}", ["frequency", "ti_re", "ti_im"])
            if len(voltage["frequency"]) != len(current["frequency"]):
                raise measure.MeasureError(f"the two injections at ref {level} V, {name} load differ in length")
            tv = voltage["tv_re"] + 1j * voltage["tv_im"]
            ti = current["ti_re"] + 1j * current["ti_im"]
            f = voltage["frequency"]
            gain = (tv * ti - 1) / (tv + ti + 2)
            margin = measure.phase_margin_deg(f, gain)
            crossover = measure.crossover_hz(f, gain)
            bench.progress(f"ref {level} V, {name} load: {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            tag = f"ref{level.replace('.', 'v')}_{name}"
            results[f"phase_margin_deg_{tag}"] = margin
            results[f"crossover_mhz_{tag}"] = crossover / 1e6
            margins.append(margin)
    results["phase_margin_deg"] = measure.worst(margins, "min")
    return results


def run():
    bench.report(figures(bench.folder()))


if __name__ == "__main__":
    bench.main(run)
