import math
from types import SimpleNamespace

import pytest

from boma.loop import LoopError
from boma.loop.budget import gbw_hz
from boma.loop.current import LAWS, WINDOWS, integrator_current
from boma.loop.topology import Timing

FS = 5.12e6
ORDERS = range(2, 9)


def _paper_square(order):
    return 1 + (order - 1) ** 2 / 4


def _paper_gmid(order):
    return 1 + (order - 1) / 2


def _orders(figure):
    # At L = 2 the single shared stage keeps a slot of Ts/2, so our plan needs 2 units against the formula's figure.
    miss = pytest.mark.xfail(strict=True, reason=f"L = 2: plan gives 2.00 units on Ts/2, paper's formula {figure}")
    return [pytest.param(2, marks=miss) if order == 2 else order for order in ORDERS]


# PAPER'S TRENDS ON IDEAL WINDOWS

@pytest.mark.parametrize("order", _orders("1 + (L-1)^2/4 gives 1.25"))
def test_square_law_against_paper(order):
    currents = integrator_current(Timing(order, 2), FS, "square", "ideal")
    assert currents.ours == pytest.approx(_paper_square(order), rel=0.05)


@pytest.mark.parametrize("order", _orders("1 + (L-1)/2 gives 1.50"))
def test_gmid_law_against_trend(order):
    currents = integrator_current(Timing(order, 2), FS, "gmid", "ideal")
    assert currents.ours == pytest.approx(_paper_gmid(order), rel=0.05)


@pytest.mark.parametrize("law", LAWS)
@pytest.mark.parametrize("window", WINDOWS)
@pytest.mark.parametrize("order", ORDERS)
def test_conventional_is_one_unit_per_stage(order, window, law):
    assert integrator_current(Timing(order, 2), FS, law, window).conventional == pytest.approx(order, rel=1e-12)


def test_late_sharing_at_order_4():
    # stages 1 and 2 own, 3 and 4 shared in Ts/2 slots, so three equal op-amps
    currents = integrator_current(Timing(4, 3), FS, "square", "ideal")
    assert currents.ours == pytest.approx(3.0, rel=1e-12)


# HAND VALUES AT L = 4, FS = 5.12 MHZ

def test_switch_closed_hand_value():
    # Ts = 195.3125 ns, own window 97.65625 - 2 = 95.65625 ns, slot 65.10417 - 2 = 63.10417 ns
    # GBW ratio 95.65625 / 63.10417 = 1.515847, squared 2.297792
    # square law: 1 + 2.297792 = 3.297792 units against 4, ratio 0.824448
    # gm/ID: 1 + 1.515847 = 2.515847 units against 4, ratio 0.628962
    square = integrator_current(Timing(4, 2), FS, "square", "switch_closed")
    assert square.windows_ns == pytest.approx({"own": 95.65625, "slot": 63.10417}, rel=1e-6)
    assert square.ours == pytest.approx(3.297792, rel=1e-6)
    assert square.ratio == pytest.approx(0.824448, rel=1e-6)
    gmid = integrator_current(Timing(4, 2), FS, "gmid", "switch_closed")
    assert gmid.ours == pytest.approx(2.515847, rel=1e-6)
    assert gmid.ratio == pytest.approx(0.628962, rel=1e-6)


def test_bandwidth_hand_value():
    # The 2 pi and alpha cancel in current units and show only here.
    # ln 4096 = 8.317766, 2 pi x 95.65625 ns = 601.0262e-9 s, GBW = 13.83928 MHz at beta 1
    # shared op-amp: 8.317766 / (2 pi x 63.10417 ns x 0.5) = 41.95646 MHz
    assert gbw_hz(1.0, 95.65625e-9) == pytest.approx(13.83928e6, rel=1e-6)
    currents = integrator_current(Timing(4, 2), FS, "square", "switch_closed", beta=[1, 0.5, 0.5, 0.5])
    assert currents.gbw_hz == pytest.approx({"own 1": 13.83928e6, "shared": 41.95646e6}, rel=1e-6)


def test_plan_ratio_hand_value():
    # first (beta 0.5, 2 pF), every shared slot (0.4, 1 pF): load over beta 4 and 2.5
    # conventional stages 2 to 4: (2.5/4)^2 = 0.390625 each, total 2.171875
    # shared op-amp: (2.5/4 x 1.515847)^2 = 0.947404^2 = 0.897575, total 1.897575
    # ratio 1.897575 / 2.171875 = 0.873704
    found = integrator_current(Timing(4, 2), FS, "square", "switch_closed", [0.5, 0.4, 0.4, 0.4],
                               [2e-12, 1e-12, 1e-12, 1e-12])
    assert found.ratio == pytest.approx(0.873704, rel=1e-6)


# WORST SLOT

@pytest.mark.parametrize("loads", [[1, 3, 2, 1], [1, 1, 2, 3], [1, 2, 3, 2]])
def test_shared_op_amp_takes_heaviest_slot(loads):
    # the slot of load 3 needs (3 x 1.5) ^ 2 = 20.25 units on ideal windows
    currents = integrator_current(Timing(4, 2), FS, "square", "ideal", load=loads)
    assert currents.ours == pytest.approx(1 + 20.25, rel=1e-12)


@pytest.mark.parametrize("betas", [[1, 0.25, 0.5, 1], [1, 1, 0.5, 0.25]])
def test_shared_op_amp_takes_smallest_beta(betas):
    currents = integrator_current(Timing(4, 2), FS, "gmid", "ideal", beta=betas)
    assert currents.ours == pytest.approx(1 + 1.5 * 4, rel=1e-12)


# WRONG INPUT

def test_order_below_two():
    with pytest.raises(LoopError):
        Timing(1, 2)
    with pytest.raises(LoopError):
        integrator_current(SimpleNamespace(order=1, shared_from=2), FS)


def test_window_just_past_zero():
    # slot Ts/3 at L = 4 equals the 2 ns of non-overlap at fs = 1 / 6 ns
    limit = 1 / 6e-9
    assert integrator_current(Timing(4, 2), limit * (1 - 1e-6), window="switch_closed").ours > 0
    with pytest.raises(LoopError, match="no time"):
        integrator_current(Timing(4, 2), limit * (1 + 1e-6), window="switch_closed")
    assert integrator_current(Timing(4, 2), limit * (1 + 1e-6), window="ideal").ours == pytest.approx(3.25)
    for window in (0.0, -1e-9, math.nan, math.inf):
        with pytest.raises(LoopError):
            gbw_hz(1.0, window)


@pytest.mark.parametrize("fs", [0, -FS, math.nan, math.inf, "5.12e6", None, True])
def test_garbled_fs(fs):
    with pytest.raises(LoopError):
        integrator_current(Timing(4, 2), fs)


def test_beta_limits():
    assert gbw_hz(1.0, 1e-7) > 0
    for beta in (0.0, -0.5, 1 + 1e-9, math.nan):
        with pytest.raises(LoopError):
            gbw_hz(beta, 1e-7)
        with pytest.raises(LoopError):
            integrator_current(Timing(4, 2), FS, beta=[1, beta, 1, 1])


@pytest.mark.parametrize("load", [[1, 1, 0, 1], [1, -1, 1, 1], [1, 1, 1], [1, 1, 1, 1, 1], "1111", [1, "1", 1, 1], 1.0])
def test_garbled_load(load):
    with pytest.raises(LoopError):
        integrator_current(Timing(4, 2), FS, load=load)


def test_unknown_law_or_window():
    with pytest.raises(LoopError):
        integrator_current(Timing(4, 2), FS, law="linear")
    with pytest.raises(LoopError):
        integrator_current(Timing(4, 2), FS, window="closed")
