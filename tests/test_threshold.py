import math
from pathlib import Path

import pytest

from iclevelshift import spice, threshold
from iclevelshift.spice import SpiceError
from iclevelshift.threshold import Sweep, ThresholdError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "iclevelshiftcells.toml"

# PROCESS WINDOWS
# Thresholds of the process specification at 27 C, by its own method (Attachment A, A.a2).
NMOS_WINDOW = threshold.WINDOWS["sg13_hv_nmos", 10, 0.45]
PMOS_WINDOW = threshold.WINDOWS["sg13_hv_pmos", 10, 0.4]
NMOS_SLOPE_WINDOW = (0.072, 0.096)
NMOS_DIBL_WINDOW = (0.0, 0.030)
NMOS_OFF_PER_UM = 1e-11        # A/um at |Vds| 3.3 V


@pytest.fixture(scope="module")
def header():
    typical = next(corner for corner in spice.load_corners(CONFIG) if corner["process"] == "tt")
    return spice.header(dict(typical, temp=threshold.WINDOW_TEMPERATURE))


@pytest.fixture(scope="module")
def nmos(header, tmp_path_factory):
    return threshold.sweep("sg13_hv_nmos", 10, 0.45, header, 0.0, 0.1, tmp_path_factory.mktemp("nmos"))


@pytest.fixture(scope="module")
def pmos(header, tmp_path_factory):
    return threshold.sweep("sg13_hv_pmos", 10, 0.4, header, 0.0, 0.1, tmp_path_factory.mktemp("pmos"))


def made_up_sweep(floor):
    # 80 mV/dec over 0 V to 1 V, against an Icrit of 100 nA
    drive = tuple(index * 0.01 for index in range(101))
    current = tuple(floor * 10 ** (value / 0.08) for value in drive)
    return Sweep("nokit_nmos", 1.0, 1.0, 0.0, 0.1, drive, current)


def step_sweep(steps, model="nokit_nmos", start=0.0, stop=3.0):
    """Made-up transfer curve at |Vds| 0.1 V and W/L 1: a sum of erf steps (height A, centre V, width s),
    each with its steepest point at V, slope A / (s sqrt(pi)) and current there half its height above
    the steps below it."""
    count = round((stop - start) / 0.001) + 1
    drive = tuple(start + index * 0.001 for index in range(count))
    current = tuple(sum(height * (1 + math.erf((value - centre) / width)) / 2 for height, centre, width in steps)
                    for value in drive)
    return Sweep(model, 1.0, 1.0, 0.0, 0.1, drive, current)


def hand_threshold(centre, width, below, height):
    # intercept of the tangent at the steepest point, less |Vds| / 2
    current = below + height / 2
    gain = height / (width * math.sqrt(math.pi))
    return centre - current / gain - 0.05


# THRESHOLDS AGAINST THE SPEC

def test_hv_nmos_threshold_in_process_window(nmos):
    value = threshold.window_check(nmos, NMOS_WINDOW)
    assert value == pytest.approx(0.701, abs=0.002), f"sg13_hv_nmos Vt {value:.4f} V by A.a2"


def test_hv_pmos_threshold_in_process_window(pmos):
    value = threshold.window_check(pmos, PMOS_WINDOW)
    assert value == pytest.approx(-0.650, abs=0.002), f"sg13_hv_pmos Vt {value:.4f} V by A.a2"


def test_constant_current_threshold_sits_below_the_windows_method(nmos, pmos):
    # The bounds use 100 nA x W/L, which the windows are not defined for: 0.6175 V and -0.635 V at typ.
    assert threshold.threshold(nmos) == pytest.approx(0.6175, abs=0.002)
    assert threshold.threshold(pmos) == pytest.approx(-0.635, abs=0.002)
    for curve in (nmos, pmos):
        constant = abs(threshold.threshold(curve))
        extrapolated = abs(threshold.extrapolated_threshold(curve))
        assert 0 < constant < extrapolated < constant + 0.1, \
            f"{curve.model}: |Vt| {constant:.4f} V by current, {extrapolated:.4f} V by A.a2"


# A.A2 EXTRACTION ON MADE-UP CURVES

def test_extraction_hand_calculation():
    curve = step_sweep([(10e-6, 1.2, 0.3)])
    assert threshold.extrapolated_threshold(curve) == pytest.approx(hand_threshold(1.2, 0.3, 0.0, 10e-6), abs=5e-4)


def test_extraction_of_a_pmos_is_negative():
    curve = step_sweep([(10e-6, 1.2, 0.3)], model="nokit_pmos")
    assert threshold.extrapolated_threshold(curve) == pytest.approx(-hand_threshold(1.2, 0.3, 0.0, 10e-6),
                                                                    abs=5e-4)


@pytest.mark.parametrize("first, second", ((10e-6, 2e-6), (2e-6, 10e-6)))
def test_steepest_step_is_found_on_either_side(first, second):
    curve = step_sweep([(first, 0.8, 0.1), (second, 2.0, 0.1)])
    expected = hand_threshold(0.8, 0.1, 0.0, first) if first > second else hand_threshold(2.0, 0.1, first, second)
    assert threshold.extrapolated_threshold(curve) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("edge, side, passes", (
    (0, -1, False), (0, +1, True), (1, -1, True), (1, +1, False)))
def test_window_edges(edge, side, passes):
    # a curve whose A.a2 threshold lies 2 mV inside or outside one edge of the NMOS window
    target = NMOS_WINDOW[edge] + side * 0.002
    centre = target + 0.05 + 0.3 * math.sqrt(math.pi) / 2
    curve = step_sweep([(10e-6, centre, 0.3)])
    if passes:
        assert threshold.window_check(curve, NMOS_WINDOW) == pytest.approx(target, abs=5e-4)
    else:
        with pytest.raises(ThresholdError, match="outside the window"):
            threshold.window_check(curve, NMOS_WINDOW)


def test_sweep_that_never_turns_on_fails():
    curve = made_up_sweep(1e-22)
    with pytest.raises(ThresholdError, match="never turns on"):
        threshold.extrapolated_threshold(curve)


def test_flat_sweep_fails():
    curve = Sweep("nokit_nmos", 1.0, 1.0, 0.0, 0.1, (0.0, 0.5, 1.0, 1.5), (1e-6,) * 4)
    with pytest.raises(ThresholdError):
        threshold.extrapolated_threshold(curve)


def test_steepest_point_at_the_end_of_the_sweep_fails():
    # still steepening at the top of the sweep
    curve = step_sweep([(10e-6, 3.2, 0.3)])
    with pytest.raises(ThresholdError, match="end of the sweep"):
        threshold.extrapolated_threshold(curve)


def test_garbled_sweep_fails():
    good = step_sweep([(10e-6, 1.2, 0.3)])
    broken = list(good.current)
    broken[1200] = math.nan
    with pytest.raises(ThresholdError):
        threshold.extrapolated_threshold(Sweep(good.model, 1.0, 1.0, 0.0, 0.1, good.drive, tuple(broken)))
    with pytest.raises(ThresholdError):
        threshold.extrapolated_threshold(Sweep(good.model, 1.0, 1.0, 0.0, 0.1, good.drive, good.current[:-1]))


def test_empty_window_fails():
    with pytest.raises(ThresholdError, match="empty"):
        threshold.window_check(step_sweep([(10e-6, 1.2, 0.3)]), (0.77, 0.63))


def test_hv_nmos_slope_in_process_window(nmos):
    value = threshold.slope(nmos)
    assert NMOS_SLOPE_WINDOW[0] <= value <= NMOS_SLOPE_WINDOW[1], f"S {value * 1e3:.1f} mV/dec"


def test_hv_nmos_dibl_in_process_window(nmos, header, tmp_path):
    high = threshold.sweep("sg13_hv_nmos", 10, 0.45, header, 0.0, 3.3, tmp_path)
    value = threshold.dibl(nmos, high)
    assert NMOS_DIBL_WINDOW[0] <= value <= NMOS_DIBL_WINDOW[1], f"DIBL {value * 1e3:.1f} mV/V"


def test_hv_nmos_off_current(header, tmp_path):
    value = threshold.off_current("sg13_hv_nmos", 10, 0.45, header, 0.0, 3.3, 0.0, tmp_path)
    assert 0 < value < NMOS_OFF_PER_UM * 10, f"Ioff {value:.3g} A"


# FAILURES

def test_unknown_model_fails(header, tmp_path):
    with pytest.raises(SpiceError):
        threshold.sweep("nokit_nmos", 10, 0.45, header, 0.0, 0.1, tmp_path)


def test_criterion_never_reached_fails():
    curve = made_up_sweep(1e-22)
    assert curve.current[-1] < curve.icrit
    with pytest.raises(ThresholdError, match="stays below"):
        threshold.threshold(curve)


def test_criterion_already_passed_fails():
    curve = made_up_sweep(1e-6)
    assert curve.current[0] > curve.icrit
    with pytest.raises(ThresholdError, match="already above"):
        threshold.threshold(curve)


def test_threshold_needs_low_vds(nmos):
    curve = Sweep(nmos.model, nmos.width_um, nmos.length_um, nmos.vsb, 1.2, nmos.drive, nmos.current)
    with pytest.raises(ThresholdError):
        threshold.threshold(curve)


# DRIFT

def test_drift_hand_calculation():
    icrit = 100e-9 * 0.8 / 0.6
    value = threshold.drift(0.084, icrit, icrit / 2900, 0.035 / 1.1, 1.2)
    assert value == pytest.approx(0.326, abs=1e-3)


def test_drift_is_zero_without_leakage_ratio_or_dibl():
    assert threshold.drift(0.084, 1e-7, 1e-7, 0.0, 2.5) == 0.0


@pytest.mark.parametrize("ihold", (0.0, -1e-12, math.nan))
def test_drift_rejects_bad_holding_current(ihold):
    with pytest.raises(ThresholdError):
        threshold.drift(0.084, 1e-7, ihold, 0.02, 2.5)


# ITERATION

def test_nmos_bound_converges():
    # node = 1.2 - (0.5 + 0.2 node), so node = 0.7 / 1.2
    value = threshold.nmos_bound(1.2, lambda vsb: 0.5 + 0.2 * vsb)
    assert value == pytest.approx(0.7 / 1.2, abs=1e-3)


def test_pmos_bound_converges():
    # node = 1.2 + 0.6 + 0.1 (3.3 - node), so node = 2.13 / 1.1
    value = threshold.pmos_bound(1.2, 3.3, lambda vbs: -(0.6 + 0.1 * vbs))
    assert value == pytest.approx(2.13 / 1.1, abs=1e-3)


def test_oscillating_bound_fails():
    # each step moves the node between 0 V and VDD
    with pytest.raises(ThresholdError, match="no convergence"):
        threshold.nmos_bound(1.2, lambda vsb: vsb)


@pytest.mark.parametrize("value", (math.nan, math.inf, None))
def test_nonsense_threshold_fails(value):
    with pytest.raises(ThresholdError):
        threshold.nmos_bound(1.2, lambda vsb: value)
    with pytest.raises(ThresholdError):
        threshold.pmos_bound(1.2, 3.3, lambda vbs: value)


def test_pmos_bound_needs_negative_threshold():
    with pytest.raises(ThresholdError):
        threshold.pmos_bound(1.2, 3.3, lambda vbs: 0.6 + 0.1 * vbs)
