"""Tests of the mismatch summary on made-up sign-off runs."""

import subprocess
import sys

import pytest

from hogpass import mismatch
from hogpass.mismatch import MismatchError

CUTOFFS = [248.0, 250.0, 252.0]
GAINS = [-0.1, 0.0, 0.1]


def write_log(folder, figures, tail=""):
    folder.mkdir(parents=True)
    lines = ["[tt] trimmed to fc code 16, q code 10 (margins 15 and 10 codes)"]
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + tail)


def write_run(root, cutoffs=CUTOFFS, gains=GAINS, failed=()):
    """A signoff sim folder with a typical run and one sample for each cutoff."""
    runs = root / "spec" / "tune"
    write_log(runs / "tt", {"cutoff_mhz": 251.0, "dc_gain_db": 0.02, "fc_code": 16})
    rows = ["row,where,value,unit,netlist"]
    for number, (cutoff, gain) in enumerate(zip(cutoffs, gains), start=1):
        folder = runs / f"tt_sample_{number}"
        if number in failed:
            write_log(folder, {}, "bench failed: the trim still moved after 4 rounds\n")
            continue
        write_log(folder, {"cutoff_mhz": cutoff, "dc_gain_db": gain, "fc_code": 15 + number})
        rows.append(f"cutoff_mismatch,tt sample {number},{cutoff},MHz,layout")
    (root / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return root


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "hogpass.mismatch", *map(str, arguments)],
                          capture_output=True, text=True)


def test_spread_of_three_samples(tmp_path):
    corner, names, samples, nominal = mismatch.read_run(write_run(tmp_path / "run"))
    assert corner == "tt" and names == ["cutoff_mhz", "dc_gain_db", "fc_code"]
    text = mismatch.table(corner, names, samples, nominal)
    assert "| cutoff_mhz | MHz | 251.0 | 250.0 | 2.0 | 248.0 | 252.0 |" in text
    assert "| dc_gain_db | dB | 0.020 | 0.000 | 0.100 | -0.100 | 0.100 |" in text
    assert "| fc_code |  | 16 | 17 | 1 | 16 | 18 |" in text
    assert "3 samples at tt, 0 failed to run." in text


def test_failed_sample_is_counted_and_named(tmp_path):
    corner, names, samples, nominal = mismatch.read_run(write_run(tmp_path / "run", failed=[2]))
    text = mismatch.table(corner, names, samples, nominal)
    assert "| cutoff_mhz | MHz | 251.0 | 250.0 | 2.8 | 248.0 | 252.0 |" in text
    assert "3 samples at tt, 1 failed to run." in text
    assert "| tt sample 2 | the trim still moved after 4 rounds |" in text


def test_sample_without_a_figure_fails(tmp_path):
    root = write_run(tmp_path / "run")
    log = root / "spec" / "tune" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("fc_code = 18\n", ""))
    _, _, samples, _ = mismatch.read_run(root)
    assert [sample.failure for sample in samples] == ["", "", "no value for fc_code"]


def test_command_writes_table_and_picture(tmp_path):
    root = write_run(tmp_path / "run")
    done = run_module(root, tmp_path / "summary.md", "--plot", tmp_path / "spread.png")
    assert done.returncode == 0, done.stderr
    assert "| cutoff_mhz | MHz |" in (tmp_path / "summary.md").read_text()
    assert 0 < (tmp_path / "spread.png").stat().st_size < 60_000


def test_missing_values_file_fails(tmp_path):
    root = write_run(tmp_path / "run")
    (root / "spec" / "values.csv").unlink()
    done = run_module(root, tmp_path / "summary.md")
    assert done.returncode != 0
    assert "values.csv" in done.stderr
    assert not (tmp_path / "summary.md").exists()


def test_missing_folder_fails(tmp_path):
    done = run_module(tmp_path / "nothing", tmp_path / "summary.md")
    assert done.returncode != 0
    assert "no " in done.stderr


@pytest.mark.parametrize("line, message", [
    ("cutoff_mismatch,tt sample 1,2x48,MHz,layout", "not a number"),
    ("cutoff_mismatch,tt sample 1,248.0,MHz", "4 fields"),
    ("cutoff_mismatch,tt sample 1,249.0,MHz,layout", "never printed"),
])
def test_garbled_values_line_fails(tmp_path, line, message):
    root = write_run(tmp_path / "run")
    values = root / "spec" / "values.csv"
    values.write_text(values.read_text().replace("cutoff_mismatch,tt sample 1,248.0,MHz,layout", line))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_run(root)
    assert run_module(root, tmp_path / "summary.md").returncode != 0


def test_garbled_figure_line_fails(tmp_path):
    root = write_run(tmp_path / "run")
    log = root / "spec" / "tune" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("cutoff_mhz = 250", "cutoff_mhz = 25O"))
    with pytest.raises(MismatchError, match="line 2: cutoff_mhz is '25O'"):
        mismatch.read_run(root)
