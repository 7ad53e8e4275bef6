# ============================================================================
# test_quadrature_clock.py   Forwarded clock and codes of the quadrature bench
# ============================================================================

import numpy as np
import pytest

from benches.quadrature.quadrature import FINE_REACH, FINE_STEP, pins, predict_codes
from sunquad.spice import PIN_SWING, SOURCE_CM

REFERENCE = 1.2e9
HALF      = 0.5 / REFERENCE


def corners(first, stop=6 / REFERENCE):
    lines = pins(REFERENCE, first, stop).splitlines()
    sources = {}
    for line in lines[:2]:
        name, values = line.split()[0], line.split("pwl(")[1].rstrip(")").split()
        sources[name] = np.array(values, dtype=float).reshape(-1, 2)
    return sources["vsrc_p"], sources["vsrc_n"]


def crossings(points, rising):
    time, level = points[:, 0], points[:, 1] - SOURCE_CM
    found = []
    for index in range(1, len(time) - 1):
        before, after = level[index], level[index + 1]
        if before * after < 0 and (after > 0) == rising:
            found.append((time[index] + time[index + 1]) / 2)
    return np.array(found)


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first", [0.3 * HALF, 0.8 * HALF, 1.4 * HALF])
def test_clock_starts_at_common_mode_and_rises_at_first(first):
    positive, negative = corners(first)
    assert positive[0].tolist() == [0.0, SOURCE_CM]
    assert negative[0].tolist() == [0.0, SOURCE_CM]
    assert np.all(np.diff(positive[:, 0]) > 0)

    rises = crossings(positive, rising=True)
    edges = np.sort(np.concatenate([rises, crossings(positive, rising=False)]))
    assert rises[0] == pytest.approx(first % (2 * HALF), abs=2e-14)
    assert np.diff(rises) == pytest.approx(2 * HALF, abs=2e-14)
    assert np.diff(edges[1:]) == pytest.approx(HALF, abs=2e-14)


def test_pins_swing_in_antiphase():
    positive, negative = corners(0.5 * HALF)
    assert positive[:, 1].max() - positive[:, 1].min() == pytest.approx(PIN_SWING)
    assert positive[:, 1] + negative[:, 1] == pytest.approx(2 * SOURCE_CM)


def test_pins_at_rest_without_a_clock():
    lines = pins().splitlines()
    assert lines[0].split()[-1] == str(SOURCE_CM)
    assert lines[1].split()[-1] == str(SOURCE_CM)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_fine_code_takes_an_offset_within_its_reach():
    step = 1 + FINE_STEP
    assert predict_codes(12, 128, 0.6e9 * step ** 40, 0.6e9) == (12, 88)
    assert predict_codes(12, 128, 0.6e9 / step ** 25, 0.6e9) == (12, 153)


def test_band_moves_beyond_the_fine_reach():
    step = 1 + FINE_STEP
    band, fine = predict_codes(12, 128, 0.6e9 * step ** (FINE_REACH + 60), 0.6e9)
    assert band == 11 and fine > 128 - FINE_REACH
    band, fine = predict_codes(12, 128, 0.6e9 / step ** (FINE_REACH + 60), 0.6e9)
    assert band == 13 and fine < 128 + FINE_REACH
