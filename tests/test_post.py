"""Tests of the wake and loops post-scripts on records written here."""

import numpy as np
import pytest
from scipy.optimize import brentq

from hogpass import measure
from hogpass.benches import loops_post, wake_post
from hogpass.measure import MeasureError

ENABLE = wake_post.ENABLE_S


def write_table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


# wake

def rise(t, final, tau):
    """Zero until enable, then an exponential rise to final."""
    return np.where(t > ENABLE, final * (1 - np.exp(-(t - ENABLE) / tau)), 0.0)


def write_wake(folder, cases):
    """Records and final values for cases of (fc, q, {signal: (final, tau)})."""
    t = np.linspace(0, 4e-6, 4001)
    finals = []
    for fc_code, q_code, signals in cases:
        columns = [rise(t, *signals[name]) for name in ("vf", "vq", "outcm")]
        write_table(folder / wake_post.record_name(fc_code, q_code), ["time", "vf", "vq", "outcm"], [t, *columns])
        finals.append([fc_code, q_code, *(signals[name][0] for name in ("vf", "vq", "outcm"))])
    write_table(folder / "wake_final.txt", ["fc", "q", "vf", "vq", "outcm"], np.array(finals).T)


def expected_us(final, tau, tolerance):
    return tau * np.log(final / tolerance) * 1e6


QUICK = {"vf": (1.2, 0.1e-6), "vq": (1.0, 0.1e-6), "outcm": (0.7, 0.1e-6)}
SLOW_VQ = {"vf": (1.2, 0.1e-6), "vq": (1.0, 0.3e-6), "outcm": (0.7, 0.1e-6)}
SLOW_CM = {"vf": (1.2, 0.1e-6), "vq": (1.0, 0.1e-6), "outcm": (0.7, 0.4e-6)}


@pytest.mark.parametrize("slowest", [0, 2])
def test_wake_is_the_worst_case_and_signal(tmp_path, slowest):
    cases = [(0, 0, QUICK), (31, 31, QUICK), (15, 12, QUICK)]
    cases[slowest] = (*cases[slowest][:2], SLOW_VQ)
    write_wake(tmp_path, cases)
    figures = wake_post.figures(tmp_path)
    slow = expected_us(1.0, 0.3e-6, 5e-3)
    quick = expected_us(1.2, 0.1e-6, 5e-3)
    names = ["wake_fc0_q0_us", "wake_fc31_q31_us", "wake_fc15_q12_us"]
    assert [figures[name] for name in names] == pytest.approx(
        [slow if index == slowest else quick for index in range(3)], rel=2e-3)
    assert figures["wake_us"] == pytest.approx(slow, rel=2e-3)


def test_output_common_mode_has_its_own_tolerance(tmp_path):
    write_wake(tmp_path, [(0, 0, QUICK), (31, 31, SLOW_CM), (15, 12, QUICK)])
    assert wake_post.figures(tmp_path)["wake_us"] == pytest.approx(expected_us(0.7, 0.4e-6, 20e-3), rel=2e-3)


def test_wake_with_a_slow_tail_raises(tmp_path):
    write_wake(tmp_path, [(0, 0, QUICK), (31, 31, QUICK), (15, 12, QUICK)])
    record = tmp_path / wake_post.record_name(31, 31)
    data = np.loadtxt(record, skiprows=1)
    data[:, 2] += 3e-3 * (data[:, 0] > 2e-6)
    write_table(record, ["time", "vf", "vq", "outcm"], data.T)
    with pytest.raises(MeasureError, match="strays"):
        wake_post.figures(tmp_path)


def test_wake_that_starts_settled_raises(tmp_path):
    write_wake(tmp_path, [(0, 0, QUICK), (31, 31, QUICK), (15, 12, QUICK)])
    record = tmp_path / wake_post.record_name(0, 0)
    data = np.loadtxt(record, skiprows=1)
    data[:, 1] = 1.2
    write_table(record, ["time", "vf", "vq", "outcm"], data.T)
    with pytest.raises(MeasureError, match="starts"):
        wake_post.figures(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_wake_with_a_bad_record_raises(tmp_path, damage):
    write_wake(tmp_path, [(0, 0, QUICK), (31, 31, QUICK), (15, 12, QUICK)])
    record = tmp_path / wake_post.record_name(15, 12)
    if damage == "missing":
        record.unlink()
    elif damage == "garbled":
        lines = record.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        record.write_text("\n".join(lines))
    else:
        record.write_text(record.read_text().replace("outcm", "vcm", 1))
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path)


def test_wake_without_final_values_raises(tmp_path):
    write_wake(tmp_path, [(0, 0, QUICK), (31, 31, QUICK), (15, 12, QUICK)])
    (tmp_path / "wake_final.txt").unlink()
    with pytest.raises(MeasureError):
        wake_post.figures(tmp_path)


# loops

F = np.logspace(3, 10, 351)


def injections(f, gain, pole, output_ohms, load_ohms, load_farads):
    """The deck's tv and ti for a regulator of gain A and output resistance Ro into a load Zl.

    A voltage injection gives tv = A + Ro/Zl and a current injection ti = (1 + A) Zl/Ro, and
    the loop gain that Middlebrook's combination must return is A Zl/(Ro + Zl).
    """
    s = 2j * np.pi * f
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    load = load_ohms / (1 + s * load_ohms * load_farads)
    tv = amplifier + output_ohms / load
    ti = (1 + amplifier) * load / output_ohms
    return tv, ti, amplifier * load / (output_ohms + load)


def known_margin(loop):
    crossing = brentq(lambda x: abs(loop(x)) - 1, 1e3, 1e10)
    return crossing, 180 + np.degrees(np.angle(loop(crossing)))


def test_loop_gain_combination_on_a_known_loop(tmp_path):
    tv, ti, loop = injections(F, 1000, 1e4, 1.0, 100.0, 10e-9)
    write_table(tmp_path / "vf_tv_0_0.txt", ["frequency", "tv_re", "tv_im"], [F, tv.real, tv.imag])
    write_table(tmp_path / "vf_ti_0_0.txt", ["frequency", "ti_re", "ti_im"], [F, ti.real, ti.imag])
    f, gain = loops_post.loop_gain(tmp_path, "vf", 0, 0)
    assert gain == pytest.approx(loop, rel=1e-9)

    # two poles, at 10 kHz and (R + Ro)/(2 pi R Ro C) = 16.1 MHz
    exact = lambda x: injections(np.array([x]), 1000, 1e4, 1.0, 100.0, 10e-9)[2][0]
    crossing, margin = known_margin(exact)
    assert 40 < margin < 70
    assert measure.crossover_hz(f, gain) == pytest.approx(crossing, rel=2e-3)
    assert measure.phase_margin_deg(f, gain) == pytest.approx(margin, abs=0.2)


# load capacitance for each loop and code pair, so that every margin differs
LOADS = {("vf", 0, 0): 1e-9, ("vf", 31, 31): 2e-9, ("vf", 31, 0): 4e-9, ("vf", 0, 31): 8e-9,
         ("vq", 0, 0): 16e-9, ("vq", 31, 31): 8e-9, ("vq", 31, 0): 4e-9, ("vq", 0, 31): 1e-9}


def write_loops(folder, loads):
    for (loop, fc_code, q_code), farads in loads.items():
        tv, ti, _ = injections(F, 1000, 1e4, 1.0, 100.0, farads)
        suffix = f"{fc_code}_{q_code}.txt"
        write_table(folder / f"{loop}_tv_{suffix}", ["frequency", "tv_re", "tv_im"], [F, tv.real, tv.imag])
        write_table(folder / f"{loop}_ti_{suffix}", ["frequency", "ti_re", "ti_im"], [F, ti.real, ti.imag])


def test_loops_report_the_worst_of_four_code_pairs(tmp_path):
    # vf is worst at the last pair (0, 31), vq at the first (0, 0)
    write_loops(tmp_path, LOADS)
    figures = loops_post.figures(tmp_path)
    for (loop, fc_code, q_code), farads in LOADS.items():
        exact = lambda x: injections(np.array([x]), 1000, 1e4, 1.0, 100.0, farads)[2][0]
        crossing, margin = known_margin(exact)
        assert figures[f"{loop}_phase_margin_deg_fc{fc_code}_q{q_code}"] == pytest.approx(margin, abs=0.2)
        assert figures[f"{loop}_crossover_mhz_fc{fc_code}_q{q_code}"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["vf_phase_margin_deg"] == figures["vf_phase_margin_deg_fc0_q31"]
    assert figures["vq_phase_margin_deg"] == figures["vq_phase_margin_deg_fc0_q0"]
    assert figures["vf_phase_margin_deg"] < figures["vf_phase_margin_deg_fc31_q0"] - 5


def test_loops_with_a_missing_code_pair_raise(tmp_path):
    write_loops(tmp_path, LOADS)
    (tmp_path / "vq_ti_31_0.txt").unlink()
    with pytest.raises(MeasureError):
        loops_post.figures(tmp_path)


def test_loops_with_unequal_frequencies_raise(tmp_path):
    write_loops(tmp_path, LOADS)
    path = tmp_path / "vf_ti_31_31.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 0] *= 1.001
    write_table(path, ["frequency", "ti_re", "ti_im"], data.T)
    with pytest.raises(MeasureError, match="differ"):
        loops_post.figures(tmp_path)


# bias

LOG = "ibias_ratio = 1\nramp_ua = 12.1\nibias_ua = 12.127\ninbias_ua = 12.4\n"


def test_bias_error_against_design():
    from hogpass.benches import bias_post
    assert bias_post.figures(LOG, 12.14)["ibias_error_pct"] == pytest.approx(0.107, abs=1e-3)
    assert bias_post.figures(LOG, 6.07)["ibias_error_pct"] == pytest.approx(99.8, abs=0.1)
    assert bias_post.figures(LOG, 24.254)["ibias_error_pct"] == pytest.approx(50.0, abs=0.01)


def test_bias_reads_only_ibias_ua():
    from hogpass.benches import bias_post
    assert bias_post.printed_ibias_ua("ramp_ua = 99\n" + LOG) == pytest.approx(12.127)


@pytest.mark.parametrize("text", ["", "ramp_ua = 12.1\n", "ibias_ua = nan\n", "ibias_ua = -3\n",
                                  "ibias_ua = twelve\n", LOG + "ibias_ua = 12.2\n"])
def test_bias_refuses_a_missing_or_garbled_figure(text):
    from hogpass.benches import bias_post
    with pytest.raises(MeasureError):
        bias_post.printed_ibias_ua(text)


def test_bias_needs_its_design_value(monkeypatch):
    from hogpass.benches import bias_post
    monkeypatch.delenv("SIGNOFF_IBIAS_DESIGN", raising=False)
    with pytest.raises(MeasureError):
        bias_post.design_ua()
    monkeypatch.setenv("SIGNOFF_IBIAS_DESIGN", "9.82e-06")
    assert bias_post.design_ua() == pytest.approx(9.82)


# regulator alone

def write_regulator(folder, loads):
    for (level, load), farads in loads.items():
        tv, ti, _ = injections(F, 1000, 1e4, 1.0, 100.0, farads)
        suffix = f"{level}_{load}.txt"
        write_table(folder / f"reg_tv_{suffix}", ["frequency", "tv_re", "tv_im"], [F, tv.real, tv.imag])
        write_table(folder / f"reg_ti_{suffix}", ["frequency", "ti_re", "ti_im"], [F, ti.real, ti.imag])


@pytest.mark.parametrize("worst", [("0.9", "0"), ("1.4", "125u")])
def test_regulator_reports_the_worst_of_its_four_cases(tmp_path, worst):
    from hogpass.benches import regulator_post
    loads = {(level, load): 1e-9 for level in regulator_post.LEVELS for load in regulator_post.LOADS}
    loads[worst] = 8e-9
    write_regulator(tmp_path, loads)
    figures = regulator_post.figures(tmp_path)
    exact = lambda x: injections(np.array([x]), 1000, 1e4, 1.0, 100.0, 8e-9)[2][0]
    assert figures["phase_margin_deg"] == pytest.approx(known_margin(exact)[1], abs=0.2)
    tag = f"ref{worst[0].replace('.', 'v')}_{regulator_post.LOADS[worst[1]]}"
    assert figures["phase_margin_deg"] == figures[f"phase_margin_deg_{tag}"]


def test_regulator_with_a_missing_record_raises(tmp_path):
    from hogpass.benches import regulator_post
    write_regulator(tmp_path, {(level, load): 1e-9 for level in regulator_post.LEVELS for load in regulator_post.LOADS})
    (tmp_path / "reg_ti_1.4_0.txt").unlink()
    with pytest.raises(MeasureError):
        regulator_post.figures(tmp_path)
