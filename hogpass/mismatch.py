"""Mismatch spread of the tune testbench."""

import argparse
import csv
import math
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402

BENCH = "tune"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"_mhz": "MHz", "_db": "dB", "_mw": "mW", "_us": "us"}
DECIMALS = {"MHz": 1, "dB": 3, "mW": 2, "us": 3, "": 1}
PLOTTED = {"cutoff_mhz": "cutoff (MHz)", "dc_gain_db": "DC gain (dB)"}


class MismatchError(Exception):
    pass


class Sample:
    def __init__(self, corner, number, folder):
        self.corner, self.number, self.folder = corner, number, folder
        self.figures, self.failure = {}, ""

    @property
    def name(self):
        return f"{self.corner} sample {self.number}"


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def read_figures(log):
    """The lines 'name = number' that the testbench printed, and why it failed if it did."""
    if not log.is_file():
        return {}, f"no {log.name}"
    figures, lines = {}, log.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise MismatchError(f"{log}, line {number}: {match[1]} is '{match[2]}', not a number") from None
    failed = [line for line in lines if line.startswith("bench failed:")]
    if failed:
        return figures, failed[-1].removeprefix("bench failed:").strip()
    if not figures:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "nothing")
        return figures, f"no figures printed, and the log ends with {last}"
    return figures, ""


def read_values(path):
    """{(row, where): value} of the values.csv that signoff sim writes."""
    if not path.is_file():
        raise MismatchError(f"no {path}; did signoff sim finish?")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise MismatchError(f"{path}, line 1: expected the header {','.join(COLUMNS)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise MismatchError(f"{path}, line {number}: {len(line)} fields where the header has {len(COLUMNS)}")
        try:
            value = float(line[2])
        except ValueError:
            raise MismatchError(f"{path}, line {number}: value '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}, line {number}: value {value} is not finite")
        values[line[0], line[1]] = value
    return values


def read_run(folder):
    """Samples of the tune runs under a signoff sim folder, each with its figures or its failure."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise MismatchError(f"no {runs}; is {folder} the --out folder of a signoff sim run of {BENCH}?")
    # signoff puts a row's sample values in values.csv only when every sample gave one, so the
    # figures come from each run's command.log and values.csv is only checked against them
    values = read_values(Path(folder) / "spec" / "values.csv")

    # collect the sample folders
    samples = []
    for path in runs.iterdir():
        match = re.fullmatch(r"(\S+)_sample_(\d+)", path.name)
        if match and path.is_dir():
            samples.append(Sample(match[1], int(match[2]), path))
    if not samples:
        raise MismatchError(f"no mismatch samples under {runs}; run signoff sim with --samples")
    corners = sorted({sample.corner for sample in samples})
    if len(corners) > 1:
        raise MismatchError(f"{runs} holds samples at {', '.join(corners)}; summarise one corner at a time")
    samples.sort(key=lambda sample: sample.number)

    # read each sample, and fail those that left out a figure the others printed
    for sample in samples:
        sample.figures, sample.failure = read_figures(sample.folder / "command.log")
    names = list(dict.fromkeys(name for sample in samples if not sample.failure for name in sample.figures))
    for sample in samples:
        missing = [name for name in names if not math.isfinite(sample.figures.get(name, math.nan))]
        if not sample.failure and missing:
            sample.failure = f"no value for {', '.join(missing)}"

    # check the sample rows of values.csv against the logs
    by_folder = {sample.folder.name: sample for sample in samples}
    for (row, where), value in values.items():
        if not SAMPLE.match(where):
            continue
        sample = by_folder.get(folder_name(where))
        if sample is None:
            raise MismatchError(f"values.csv gives {row} at {where}, which has no run folder under {runs}")
        if not any(math.isclose(value, figure, rel_tol=1e-9) for figure in sample.figures.values()):
            raise MismatchError(f"values.csv gives {row} = {value:g} at {where}, which its command.log never printed")

    nominal, _ = read_figures(runs / corners[0] / "command.log")
    return corners[0], names, samples, nominal


def unit(name):
    return next((text for suffix, text in UNITS.items() if name.endswith(suffix)), "")


def number(value, unit):
    if value is None:
        return ""
    if not unit and float(value).is_integer():
        return f"{value:.0f}"
    text = f"{value:.{DECIMALS[unit]}f}"
    return text.lstrip("-") if float(text) == 0 else text


def table(corner, names, samples, nominal):
    good = [sample for sample in samples if not sample.failure]
    failed = [sample for sample in samples if sample.failure]
    if len(good) < 2:
        raise MismatchError(f"{len(good)} of {len(samples)} samples ran, and a spread needs two")
    lines = ["| Figure | Unit | Typical, no mismatch | Mean | Standard deviation | Minimum | Maximum |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        values = np.array([sample.figures[name] for sample in good])
        found = [nominal.get(name), values.mean(), values.std(ddof=1), values.min(), values.max()]
        lines.append(f"| {name} | {unit(name)} | " + " | ".join(number(value, unit(name)) for value in found) + " |")
    lines += ["", f"{len(samples)} samples at {corner}, {len(failed)} failed to run."]
    if failed:
        lines += ["", "| Sample | Failure |", "|---|---|"]
        lines += [f"| {sample.name} | {sample.failure.replace('|', '/')} |" for sample in failed]
    return "\n".join(lines) + "\n"


def plot(corner, samples, nominal, output):
    good = [sample for sample in samples if not sample.failure]
    figure, axes = pyplot.subplots(1, len(PLOTTED), figsize=(6, 3), dpi=100)
    for axis, (name, label) in zip(axes, PLOTTED.items()):
        axis.hist([sample.figures[name] for sample in good], bins=20, color="tab:blue", alpha=0.8)
        if name in nominal:
            axis.axvline(nominal[name], color="k", linestyle="--", linewidth=1, label="no mismatch")
            axis.legend(fontsize=7)
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Tune testbench, {len(good)} mismatch samples at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="--out folder of signoff sim tune with --samples")
    parser.add_argument("output", help="markdown file for the table")
    parser.add_argument("--plot", help="PNG file for the histograms (default: the output's name with .png)")
    arguments = parser.parse_args()

    try:
        corner, names, samples, nominal = read_run(arguments.folder)
        print(f"read {len(samples)} samples at {corner} from {arguments.folder}")
        text = table(corner, names, samples, nominal)
    except MismatchError as error:
        raise SystemExit(f"hogpass.mismatch: {error}") from None
    for sample in samples:
        if sample.failure:
            print(f"{sample.name} failed: {sample.failure}")

    # write the table and the histograms
    output = Path(arguments.output)
    output.write_text(text)
    print(f"wrote {output}")
    picture = Path(arguments.plot) if arguments.plot else output.with_suffix(".png")
    plot(corner, samples, nominal, picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main()
