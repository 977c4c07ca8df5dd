"""Tests of the trim search on stand-in macros."""

import itertools

import pytest

from hogpass import bench

TARGET = bench.TARGET_HZ
CODES = range(bench.TOP_CODE + 1)


class StandIn:
    """Cutoff and deviation from two functions of the codes, in place of ngspice."""

    def __init__(self, cutoff, deviation):
        self.cutoff = cutoff
        self.deviation = deviation
        self.calls = set()

    def response(self, fc_code, q_code):
        assert fc_code in CODES and q_code in CODES
        self.calls.add((fc_code, q_code))
        return bench.Point(fc_code, q_code, None, None, self.cutoff(fc_code, q_code), self.deviation(fc_code, q_code))


def settled_pairs(macro):
    """Every pair of codes in which each is the other's best, found over the whole grid."""
    pairs = []
    for fc_code, q_code in itertools.product(CODES, CODES):
        nearest = min(CODES, key=lambda code: abs(macro.cutoff(code, q_code) - TARGET))
        least = min(CODES, key=lambda code: macro.deviation(fc_code, code))
        if (nearest, least) == (fc_code, q_code):
            pairs.append((fc_code, q_code))
    return pairs


def shifted(fc_code, q_code, step=1.025, share=0.09):
    """2.5 % a cutoff code, and up to 9 % across the q window."""
    return TARGET * step ** (fc_code - 14.4) * (1 + share * (q_code - 16) / 15)


def test_cutoff_shift_of_the_q_code_is_followed():
    # q code 30 lifts the cutoff by 8.4 %, more than three fc codes
    macro = StandIn(shifted, lambda fc_code, q_code: 0.01 + 0.02 * abs(q_code - 30))
    point = bench.trim(macro)
    assert [(point.fc_code, point.q_code)] == settled_pairs(macro) == [(11, 30)]
    assert point.cutoff == shifted(11, 30)
    assert (point.fc_margin, point.q_margin) == (11, 1)


def test_search_ends_where_the_codes_settle():
    # the best q code depends on the fc code, so the fc code moves twice before both settle
    deviation = lambda fc_code, q_code: 0.01 + 0.02 * abs(q_code - (24 if fc_code >= 13 else 27))
    macro = StandIn(shifted, deviation)
    point = bench.trim(macro)
    assert [(point.fc_code, point.q_code)] == settled_pairs(macro)
    assert abs(point.cutoff - TARGET) == min(abs(shifted(code, point.q_code) - TARGET) for code in CODES)


@pytest.mark.parametrize("code, rank", [(10, 11), (11, 10), (11, 12), (12, 11), (12, 13), (13, 12), (11, 13.5)])
@pytest.mark.parametrize("centre", [12.3, 12.7])
def test_code_out_of_order(code, rank, centre):
    # one fc code reads as if it were another, near the target
    ranks = [float(other) for other in CODES]
    ranks[code] = rank
    if rank == int(rank):
        ranks[int(rank)] = code
    cutoff = lambda fc_code, q_code: TARGET * 1.03 ** (ranks[fc_code] - centre)
    macro = StandIn(cutoff, lambda fc_code, q_code: 0.01 + 0.01 * abs(q_code - 15))
    point = bench.trim(macro)
    nearest = min(CODES, key=lambda other: abs(cutoff(other, 15) - TARGET))
    print(f"fc code {code} reads as {rank}, cutoff centred on {centre}: nearest {nearest}, trimmed to {point.fc_code}")
    assert point.fc_code == nearest


@pytest.mark.parametrize("minima", [(8, 22), (22, 8)])
def test_two_minima_of_deviation(minima):
    # the shallow dip lies on a scanned code, the deep one between scanned codes behind steep walls
    shallow, deep = minima

    def deviation(fc_code, q_code):
        return min(0.15 + 0.01 * abs(q_code - shallow), 0.05 + 0.1 * abs(q_code - deep))

    macro = StandIn(lambda fc_code, q_code: TARGET * 1.03 ** (fc_code - 15.2), deviation)
    point = bench.trim(macro)
    assert (point.fc_code, point.q_code) == (15, deep)
    assert point.deviation == pytest.approx(0.05)


@pytest.mark.parametrize("best_q", [0, bench.TOP_CODE])
def test_least_deviation_at_a_q_window_end_raises(best_q):
    macro = StandIn(lambda fc_code, q_code: TARGET * 1.03 ** (fc_code - 15.2),
                    lambda fc_code, q_code: 0.01 + 0.01 * abs(q_code - best_q))
    with pytest.raises(bench.TrimError, match="q code"):
        bench.trim(macro)


@pytest.mark.parametrize("offset, end", [(-40.0, bench.TOP_CODE), (40.0, 0)])
def test_nearest_cutoff_at_an_fc_window_end_raises(offset, end):
    macro = StandIn(lambda fc_code, q_code: TARGET * 1.03 ** (fc_code - 15.2 + offset),
                    lambda fc_code, q_code: 0.01 + 0.01 * abs(q_code - 15))
    with pytest.raises(bench.TrimError, match=f"fc code {end}"):
        bench.trim(macro)


def test_codes_that_cycle_keep_the_nearest_cutoff():
    # q 10 is best at even fc codes and q 20 at odd ones, while q 10 wants fc 15 and q 20 wants fc 16
    cutoff = lambda fc_code, q_code: TARGET * 1.03 ** (fc_code - 15 - (q_code - 10) / 10)
    deviation = lambda fc_code, q_code: 0.01 * abs(q_code - (10 if fc_code % 2 == 0 else 20))
    macro = StandIn(cutoff, deviation)
    point = bench.trim(macro)
    print(f"trimmed to fc code {point.fc_code}, q code {point.q_code}, cutoff {point.cutoff / 1e6:.2f} MHz")
    cycle = [(15, 20), (16, 10)]
    assert (point.fc_code, point.q_code) in cycle
    assert abs(point.cutoff - TARGET) == min(abs(cutoff(*pair) - TARGET) for pair in cycle)


def test_codes_that_drift_raise():
    # the best q code follows the fc code, and each q code wants the fc code above it
    cutoff = lambda fc_code, q_code: TARGET * 1.03 ** (fc_code - q_code - 1)
    deviation = lambda fc_code, q_code: 0.01 * abs(q_code - fc_code)
    with pytest.raises(bench.TrimError, match="still moved"):
        bench.trim(StandIn(cutoff, deviation))


@pytest.mark.parametrize("fc_code, q_code, margins", [(1, 30, (1, 1)), (16, 15, (15, 15)), (29, 3, (2, 3))])
def test_margins_count_to_the_nearer_end(fc_code, q_code, margins):
    point = bench.Point(fc_code, q_code, None, None, TARGET, 0.0)
    assert (point.fc_margin, point.q_margin) == margins


def settings(fc_code, q_code, **others):
    """Session settings that put the codes on the pins, as set_codes does."""
    result = {}
    for pin, code in (("fc", fc_code), ("q", q_code)):
        for bit in range(bench.BITS):
            result[f"alter v{pin}{bit} dc"] = f"alter v{pin}{bit} dc={1.8 if code >> bit & 1 else 0}"
    result.update(others)
    return result


@pytest.mark.parametrize("fc_code, q_code", [(0, 0), (15, 16), (21, 12), (31, 31)])
def test_codes_are_read_from_the_settings(fc_code, q_code):
    assert bench.codes(settings(fc_code, q_code)) == {"fc": fc_code, "q": q_code}


def test_code_distance_counts_codes_not_bits():
    # 15 and 16 differ in every bit but are neighbours
    assert bench.code_distance(settings(15, 16), settings(16, 15)) == 2
    assert bench.code_distance(settings(20, 0), settings(20, 16)) == 16


def test_other_settings_are_far():
    hot = settings(20, 12, **{"option temp": "option temp=85"})
    cold = settings(20, 12, **{"option temp": "option temp=0"})
    assert bench.code_distance(hot, cold) > bench.code_distance(settings(0, 0), settings(31, 31))
