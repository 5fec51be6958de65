import math

import numpy as np
import pytest

from judcel.characterize.__main__ import corners
from judcel.characterize.model import CharacterizeError
from judcel.characterize.vtp import TARGET, Threshold, agree, constant_current, max_gm, measure

# A hand-made curve whose gm is a tent: zero up to 0.4 V, 10 uA/V at 0.8 V, zero again at 1.2 V
ONSET = 0.4
HALF_WIDTH = 0.4
PEAK_GM = 10e-6


def tent(vgs):
    slope = PEAK_GM / HALF_WIDTH
    over = np.clip(vgs - ONSET, 0, None)
    rising = slope / 2 * np.minimum(over, HALF_WIDTH) ** 2
    past = np.clip(over - HALF_WIDTH, 0, None)
    return rising + PEAK_GM * past - slope / 2 * past ** 2


@pytest.fixture
def sweep():
    vgs = np.linspace(0, 1.1, 1101)
    return vgs, tent(vgs)


def test_constant_current_is_where_the_square_law_reaches_the_target(sweep):
    # Below the peak the curve is slope / 2 x (Vgs - onset)^2
    expected = ONSET + math.sqrt(2 * TARGET * HALF_WIDTH / PEAK_GM)
    assert TARGET == pytest.approx(666.67e-9, rel=1e-4)
    assert constant_current(*sweep) == pytest.approx(expected, abs=2e-4)


def test_max_gm_meets_zero_halfway_up_the_tent(sweep):
    # At the peak Id is the triangle's area, PEAK_GM x HALF_WIDTH / 2, so the tangent meets zero at its middle
    expected = ONSET + HALF_WIDTH / 2 - 0.05 / 2
    assert max_gm(*sweep) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("low, high", [(0.600, 0.649), (0.649, 0.600)])
def test_agreement_just_inside_the_limit(low, high):
    found = Threshold(constant_current=high, max_gm=low)
    assert agree(found) is found


@pytest.mark.parametrize("constant, gm", [(0.651, 0.600), (0.600, 0.651)])
def test_agreement_just_past_the_limit_names_both(constant, gm):
    with pytest.raises(CharacterizeError, match=rf"{constant:.4f} V by constant current and {gm:.4f} V by maximum-gm"):
        agree(Threshold(constant_current=constant, max_gm=gm))


def test_agreement_of_a_missing_value_fails():
    with pytest.raises(CharacterizeError):
        agree(Threshold(constant_current=float("nan"), max_gm=0.6))


def garbled(vgs, current):
    with_nan = current.copy()
    with_nan[500] = np.nan
    dipping = current.copy()
    dipping[700] = dipping[699] - 1e-9
    return {
        "nan": (vgs, with_nan),
        "falling vgs": (vgs[::-1], current),
        "falling current": (vgs, dipping),
        "too few points": (vgs[690:694], current[690:694]),
        "unequal lengths": (vgs, current[:-1]),
        "missing": (None, current),
        "text": (["a"] * len(vgs), current),
        "swapped sign": (vgs, -current),
    }


@pytest.mark.parametrize("case", ["nan", "falling vgs", "falling current", "too few points", "unequal lengths",
                                  "missing", "text", "swapped sign"])
@pytest.mark.parametrize("extract", [constant_current, max_gm])
def test_garbled_sweep_fails(sweep, case, extract):
    with pytest.raises(CharacterizeError):
        extract(*garbled(*sweep)[case])


def test_current_short_of_the_target_fails(sweep):
    vgs, current = sweep
    with pytest.raises(CharacterizeError, match="short of the target"):
        constant_current(vgs, current * 1e-3)


def test_gm_peak_at_the_end_of_the_sweep_fails(sweep):
    vgs, current = sweep
    with pytest.raises(CharacterizeError, match="end of the sweep"):
        max_gm(vgs[:700], current[:700])


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_ngspice_thresholds_agree(name, tmp_path):
    found = measure(corners()[name], tmp_path)
    assert 0.3 < found.constant_current < 0.9
    assert 0.3 < found.max_gm < 0.9
    agree(found)
