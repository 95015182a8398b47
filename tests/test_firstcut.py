import pytest

from boma.opamp import firstcut


def test_gbw_and_slew_requirements_against_the_hand_values():
    gbw = firstcut.required_gbw_hz(0.5, 63.1e-9)
    assert gbw == pytest.approx(41.96e6, rel=0.01)
    assert firstcut.required_sr_v_per_s(gbw, 0.5, 0.3) == pytest.approx(39.5e6, rel=0.01)


def test_lighter_feedback_needs_more_bandwidth():
    assert firstcut.required_gbw_hz(0.4) > firstcut.required_gbw_hz(0.5)
    assert firstcut.SLOT_CLOSED_S == pytest.approx(63.1e-9, abs=0.05e-9)
