"""Phase margins from the loops deck's records."""

import os
from pathlib import Path

from hogpass import bench, measure

CODES = (0, 31)


def loop_gain(folder, loop, code):
    """Middlebrook's general loop gain from a voltage and a current injection at one break."""
    voltage = measure.read_columns(folder / f"{loop}_tv_{code}.txt", ["frequency", "tv_re", "tv_im"])
    current = measure.read_columns(folder / f"{loop}_ti_{code}.txt", ["frequency", "ti_re", "ti_im"])
    if len(voltage["frequency"]) != len(current["frequency"]) or any(voltage["frequency"] != current["frequency"]):
        raise measure.MeasureError(f"the two injections of {loop} at code {code} have different frequencies")
    tv = voltage["tv_re"] + 1j * voltage["tv_im"]
    ti = current["ti_re"] + 1j * current["ti_im"]
    return voltage["frequency"], (tv * ti - 1) / (tv + ti + 2)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for loop in ("vf", "vq"):
        margins = []
        for code in CODES:
            f, gain = loop_gain(folder, loop, code)
            margins.append(measure.phase_margin_deg(f, gain))
            figures[f"{loop}_crossover_mhz_code{code}"] = measure.crossover_hz(f, gain) / 1e6
            figures[f"{loop}_phase_margin_deg_code{code}"] = margins[-1]
        figures[f"{loop}_phase_margin_deg"] = measure.worst(margins, "min")
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
