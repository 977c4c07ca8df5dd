"""Regulator phase margins from its own testbench's records."""

from hogpass import bench, measure
from hogpass.benches.loops_post import injected_loop_gain

LEVELS = ("0.9", "1.4")
LOADS = {"0": "floor", "125u": "5ma"}


def figures(folder):
    results = {}
    margins = []
    for level in LEVELS:
        for load, name in LOADS.items():
            suffix = f"{level}_{load}.txt"
            f, gain = injected_loop_gain(folder / f"reg_tv_{suffix}", folder / f"reg_ti_{suffix}")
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
