import pytest

from swelna_rf.trim import TrimError, pick_codes


def assert_pick(g_low, g_high, code_low, code_high):
    pick = pick_codes(g_low, g_high)
    assert (pick.code_low, pick.code_high) == (code_low, code_high)
    assert pick.gain_low == g_low[code_low]
    assert pick.gain_high == g_high[code_high]
    assert pick.lower_gain == min(g_low[code_low], g_high[code_high])
    assert pick.difference == pytest.approx(abs(g_low[code_low] - g_high[code_high]))
    return pick


def assert_pick_both_orders(g_low, g_high, code_low, code_high):
    assert_pick(g_low, g_high, code_low, code_high)
    assert_pick(g_high, g_low, code_high, code_low)


# the high band stays short of the 10.5 dB target, and its best code 7 gives
# 9.0 dB with every low code from 2 up: all those pairs tie on the lower gain,
# from 0.1 dB of imbalance (code 2) to 2.6 dB (code 7)
SHORT_HIGH = [6.0, 6.5, 7.0, 7.5, 8.0, 8.4, 8.7, 9.0]
STRONG_LOW = [8.0, 8.6, 9.1, 9.6, 10.1, 10.6, 11.1, 11.6]


def test_tie_on_lower_gain_goes_to_smallest_difference():
    pick = assert_pick(STRONG_LOW, SHORT_HIGH, 2, 7)
    assert pick.difference == pytest.approx(0.1)
    assert_pick_both_orders(STRONG_LOW, SHORT_HIGH, 2, 7)


def test_difference_ranks_before_code_sum():
    # the low band falls again above code 4, so code 7 sits 0.1 dB from the
    # high band's best while the cheaper code 2 sits 0.6 dB away
    g_low = [8.0, 8.6, 9.6, 10.6, 11.6, 10.4, 9.8, 9.1]
    assert_pick_both_orders(g_low, SHORT_HIGH, 7, 7)


def test_balanced_pair_beats_higher_gain_outside_window():
    g_low = [12.0, 15.0, 15.2, 15.4, 15.6, 15.8, 16.0, 16.2]
    g_high = [9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.5, 13.5]

    # (1, 7) would give 13.5 dB in both bands, but with 1.5 dB of imbalance
    pick = assert_pick(g_low, g_high, 0, 6)
    assert pick.lower_gain == 12.0
    assert_pick_both_orders(g_low, g_high, 0, 6)


def test_highest_balanced_gain_wins():
    g_low = [10.0, 10.6, 11.2, 11.8, 12.4, 13.0, 13.6, 14.2]
    g_high = [9.0, 9.7, 10.4, 11.1, 11.8, 12.5, 13.2, 13.9]
    assert_pick_both_orders(g_low, g_high, 7, 7)


def test_no_balanced_pair_takes_smallest_difference():
    g_low = [14.0, 14.5, 15.0, 15.5, 16.0, 16.5, 17.0, 17.5]
    g_high = [9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0, 12.5]
    pick = assert_pick(g_low, g_high, 0, 7)
    assert pick.difference == pytest.approx(1.5)
    assert_pick_both_orders(g_low, g_high, 0, 7)


def test_no_balanced_pair_tie_goes_to_higher_gain():
    g_low = [8.0, 14.0, 25.0, 25.0, 25.0, 25.0, 25.0, 25.0]
    g_high = [10.0, 12.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]

    # (0, 0) and (1, 1) are both 2 dB apart, and the lower code sum would take (0, 0)
    assert_pick_both_orders(g_low, g_high, 1, 1)


def test_no_balanced_pair_tie_goes_to_lower_code_sum():
    g_low = [14.0, 14.0, 15.0, 15.0, 16.0, 16.0, 17.0, 17.0]
    g_high = [9.0, 9.0, 10.0, 10.0, 11.0, 11.0, 12.0, 12.0]

    # low codes 0 and 1 with high codes 6 and 7 all give 2 dB and a lower gain of 12 dB
    assert_pick_both_orders(g_low, g_high, 0, 6)


def test_flat_gain_takes_lowest_codes():
    assert_pick_both_orders([12.0] * 8, [12.0] * 8, 0, 0)


def test_ties_within_tolerance():
    g_low = [11.0, 11.0000004, 9, 9, 9, 9, 9, 9]
    g_high = [11.0000002, 11.0, 9, 9, 9, 9, 9, 9]
    assert_pick(g_low, g_high, 0, 0)


def test_window_edge_is_balanced():
    g_low = [8.8] + [6.0] * 7
    g_high = [7.8] + [5.5] * 7

    # 8.8 - 7.8 lands a hair above 1.0 in floating point
    assert_pick_both_orders(g_low, g_high, 0, 0)


@pytest.mark.parametrize(
    "g_low, g_high, message",
    [
        ([12.0] * 7, [12.0] * 8, "low band: 7 gains"),
        ([12.0] * 8, [12.0] * 9, "high band: 9 gains"),
        ([12.0] * 7 + [float("nan")], [12.0] * 8, "low band: non-finite"),
        ([12.0] * 8, [12.0] * 7 + [float("inf")], "high band: non-finite"),
        ([12.0] * 7 + ["twelve"], [12.0] * 8, "low band: gains must be numbers"),
        (None, [12.0] * 8, "low band: gains must be numbers"),
    ],
)
def test_bad_sweep(g_low, g_high, message):
    with pytest.raises(TrimError, match=message):
        pick_codes(g_low, g_high)


def test_near_best_gain_goes_to_smallest_difference():
    # gain against code from the slow corner at 27 C, with the stronger band 2.99 dB ahead
    # at code 4; (7, 3) gives 0.01 dB more lower gain than (7, 2) but 0.74 dB of imbalance,
    # which grows past 1.5 dB at 85 C, where code 7 buys 1 dB less
    slope = [-3.0, -2.25, -1.5, -0.75, 0.0, 0.5, 1.0, 1.5]
    weak = [11.0 + step for step in slope]
    strong = [13.99 + step for step in slope]
    pick = assert_pick(weak, strong, 7, 2)
    assert pick.difference == pytest.approx(0.01)
    assert_pick_both_orders(weak, strong, 7, 2)
