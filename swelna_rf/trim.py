"""Trim code pick from a gain-versus-code sweep of both bands."""

import math
from dataclasses import dataclass

CODES = 8
BALANCE_WINDOW_DB = 1.0
GAIN_BAND_DB = 0.5
TIE_DB = 1e-6


class TrimError(ValueError):
    """A gain sweep that cannot give a trim pick."""


@dataclass(frozen=True)
class TrimPick:
    code_low: int
    code_high: int
    gain_low: float
    gain_high: float

    @property
    def lower_gain(self):
        return min(self.gain_low, self.gain_high)

    @property
    def difference(self):
        return abs(self.gain_low - self.gain_high)


def _sweep(gains, band):
    try:
        values = [float(gain) for gain in gains]
    except (TypeError, ValueError) as error:
        raise TrimError(f"{band} band: gains must be numbers ({error})") from error
    if len(values) != CODES:
        raise TrimError(f"{band} band: {len(values)} gains, expected one for each of the {CODES} codes")
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"{band} band: non-finite gain in {values}")
    return values


def _keep_best(pairs, score, tolerance):
    """Pairs whose score is within the tolerance of the least score."""
    best = min(score(pair) for pair in pairs)
    return [pair for pair in pairs if score(pair) <= best + tolerance]


def _rank(pairs, scores):
    for score, tolerance in scores:
        pairs = _keep_best(pairs, score, tolerance)
    return pairs[0]


def pick_codes(g_low, g_high):
    """Pick one trim code for each band from the gains at the band centres.

    g_low[code] is |S21| in dB at 120 GHz (band 0) and g_high[code] at 140 GHz
    (band 1), for codes 0 to 7, taken at the part's process corner at 27 C and
    2.5 V. The codes are picked once per part at production test and then held
    over supply and temperature.

    A pair of codes (a, b) is balanced when its gains g_low[a] and g_high[b] lie
    within 1 dB of each other. Among balanced pairs, those whose lower gain is
    within 0.5 dB of the best lower gain are kept, and the one with the smallest
    gain difference is taken. Differences that agree within 1e-6 dB are a tie,
    which goes to the higher lower gain, then to the lower code sum a + b, then
    to the lower low-band code. When no pair is balanced, the pair with the
    smallest difference is taken, and ties go to the higher lower gain, the
    lower code sum and the lower low-band code, in that order.

    The held codes must carry both the gain and the balance to 85 C, where code
    7 buys less gain than at 27 C. Taking the highest lower gain alone can trade
    0.7 dB of balance for 0.01 dB of gain, and a balance of 1.2 dB at 27 C can
    grow past 1.5 dB when hot. The 0.5 dB band costs at most that much gain.

    The tie rules matter. When the weaker band's best code is shared by many
    pairs, they all have the same lower gain, and a pick that keeps the last
    maximum can return a pair with far more imbalance than the best one.
    """

    low = _sweep(g_low, "low")
    high = _sweep(g_high, "high")

    pairs = [TrimPick(a, b, low[a], high[b]) for a in range(CODES) for b in range(CODES)]
    balanced = [pair for pair in pairs if pair.difference <= BALANCE_WINDOW_DB + TIE_DB]

    code_sum = (lambda pair: pair.code_low + pair.code_high, 0)
    low_code = (lambda pair: pair.code_low, 0)
    if balanced:
        return _rank(
            balanced,
            [
                (lambda pair: -pair.lower_gain, GAIN_BAND_DB + TIE_DB),
                (lambda pair: pair.difference, TIE_DB),
                (lambda pair: -pair.lower_gain, TIE_DB),
                code_sum,
                low_code,
            ],
        )
    return _rank(
        pairs,
        [(lambda pair: pair.difference, TIE_DB), (lambda pair: -pair.lower_gain, TIE_DB), code_sum, low_code],
    )
