"""Wake-up time from the wake deck's record."""

import os
from pathlib import Path

from hogpass import bench, measure

ENABLE_S = 100e-9
SUPPLY_TOLERANCE_V = 5e-3
OUTPUT_TOLERANCE_V = 20e-3


def run():
    record = measure.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "wake.txt",
                                  ["time", "v(xdut.vf)", "v(xdut.vq)", "outcm"])
    time = record["time"]
    settled = {
        "vf": measure.settling_time(time, record["v(xdut.vf)"], ENABLE_S, SUPPLY_TOLERANCE_V),
        "vq": measure.settling_time(time, record["v(xdut.vq)"], ENABLE_S, SUPPLY_TOLERANCE_V),
        "outcm": measure.settling_time(time, record["outcm"], ENABLE_S, OUTPUT_TOLERANCE_V),
    }
    figures = {f"wake_{name}_us": value * 1e6 for name, value in settled.items()}
    figures["wake_us"] = measure.worst(settled.values(), "max") * 1e6
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
