"""Tests of the wake-up plot on made-up wake runs."""

import subprocess
import sys

import numpy as np

from hogpass.benches import wake_post

CODES = [(0, 0), (31, 31), (16, 10)]


def write_run(folder):
    """Records that rise after enable, with finals and a log as the wake testbench writes them."""
    folder.mkdir(parents=True)
    time = np.linspace(0, 4e-6, 2001)
    finals = []
    for fc_code, q_code in CODES:
        final = np.array([1.0, 0.9, 0.6]) + 0.01 * fc_code
        rise = np.where(time > wake_post.ENABLE_S, 1 - np.exp(-(time - wake_post.ENABLE_S) / 0.2e-6), 0.0)
        np.savetxt(folder / wake_post.record_name(fc_code, q_code), np.column_stack([time, *np.outer(final, rise)]),
                   header="time vf vq outcm", comments="")
        finals.append([fc_code, q_code, *final])
    np.savetxt(folder / "wake_final.txt", np.array(finals), header="fc q vf vq outcm", comments="")
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "command.log").write_text("wake_fc16_q10_us = 1.2\nwake_us = 1.2\nfc_code = 16\nq_code = 10\n")
    return folder


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "hogpass.wakeplot", *map(str, arguments)],
                          capture_output=True, text=True)


def test_plot_from_the_out_folder(tmp_path):
    write_run(tmp_path / "out" / "spec" / "wake" / "tt")
    done = run_module(tmp_path / "out", tmp_path / "wake.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "wake.png").stat().st_size < 80_000


def test_missing_record_fails(tmp_path):
    folder = write_run(tmp_path / "tt")
    (folder / wake_post.record_name(31, 31)).unlink()
    done = run_module(folder, tmp_path / "wake.png")
    assert done.returncode != 0
    assert "wake_fc31_q31.txt" in done.stderr
    assert not (tmp_path / "wake.png").exists()


def test_unfinished_run_fails(tmp_path):
    folder = write_run(tmp_path / "tt")
    (folder / "command.log").write_text("bench failed: vq starts within 5 mV of its final\n")
    done = run_module(folder, tmp_path / "wake.png")
    assert done.returncode != 0
    assert "fc_code" in done.stderr
