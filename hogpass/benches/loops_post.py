"""Phase margins from the loops deck's records."""

import os
from pathlib import Path

from hogpass import bench, measure

CODES = (0, 31)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for loop in ("vf", "vq"):
        margins = []
        for code in CODES:
            record = measure.read_columns(folder / f"{loop}_loop_{code}.txt", ["frequency", "loop_re", "loop_im"])
            gain = record["loop_re"] + 1j * record["loop_im"]
            margins.append(measure.phase_margin_deg(record["frequency"], gain))
            figures[f"{loop}_crossover_mhz_code{code}"] = measure.crossover_hz(record["frequency"], gain) / 1e6
            figures[f"{loop}_phase_margin_deg_code{code}"] = margins[-1]
        figures[f"{loop}_phase_margin_deg"] = measure.worst(margins, "min")
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
