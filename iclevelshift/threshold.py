import math
from dataclasses import dataclass
from pathlib import Path

from iclevelshift import spice
from iclevelshift.spice import SpiceError

# CRITERION
CURRENT_PER_SQUARE = 100e-9  # A, times W/L
THRESHOLD_VDS = 0.1          # V

# subthreshold slope is read between Icrit/1000 and Icrit/10
SLOPE_LOW = 1e-3
SLOPE_HIGH = 1e-1

# The process specification reads the threshold as the gate intercept of the steepest tangent, less
# |Vds|/2 (SG13G2 Process Specification, Attachment A, A.a2), which lies some 80 mV above the
# constant-current threshold on a short thick NMOS. It is used only to check the sweeps against the
# specification's windows; the bounds keep the constant-current threshold.
TANGENT_SPAN = 0.01  # V either side of the steepest point, for the regression

# Windows of the process specification at 27 C and the typical corner, for its own method, by model
# and size (W um, L um).
WINDOWS = {
    ("sg13_hv_nmos", 10, 0.45): (0.63, 0.77),
    ("sg13_hv_pmos", 10, 0.4): (-0.71, -0.59),
}
WINDOW_TEMPERATURE = 27  # C

# GATE SWEEP
# Vgs runs from slightly negative to past the highest threshold under body bias. The 1 mV step with
# interpolation in log current resolves the threshold to well under 1 mV.
DRIVE_START = -0.2
DRIVE_STOP = 3.0
DRIVE_STEP = 0.001

PMOS_BODY = 3.3  # V, body rail of a PMOS under test

# ITERATION
TOLERANCE = 1e-3
ITERATIONS = 50

SWEEP_FILE = "sweep.txt"


class ThresholdError(SpiceError):
    pass


class AboveRail(ThresholdError):
    """The bound lies above VDDH, so the PMOS protection device never conducts."""


@dataclass(frozen=True)
class Sweep:
    """Drain current against gate drive of one device. Biases are magnitudes in the device's own
    direction (vsb is the reverse source-body bias), drive is Vgs for an NMOS and Vsg for a PMOS."""
    model: str
    width_um: float
    length_um: float
    vsb: float
    vds: float
    drive: tuple
    current: tuple

    @property
    def polarity(self):
        return polarity(self.model)

    @property
    def icrit(self):
        return critical_current(self.width_um, self.length_um)


def polarity(model):
    if model.endswith("_nmos"):
        return 1
    if model.endswith("_pmos"):
        return -1
    raise ThresholdError(f"{model}: neither an NMOS nor a PMOS model name")


def critical_current(width_um, length_um):
    return CURRENT_PER_SQUARE * width_um / length_um


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as problem:
        raise ThresholdError(f"{name} is {value!r}, not a number") from problem
    if not math.isfinite(value):
        raise ThresholdError(f"{name} is {value}")
    return value


# DECKS

def bench(model, width_um, length_um, header, vsb, vds, vgs):
    """Deck of one device with a source across each pair of terminals, short of its analysis."""
    width_um = finite("width", width_um)
    length_um = finite("length", length_um)
    if width_um <= 0 or length_um <= 0:
        raise ThresholdError(f"{model}: size {width_um} um x {length_um} um")
    vsb = finite("vsb", vsb)
    vds = finite("vds", vds)
    vgs = finite("vgs", vgs)

    # a PMOS has each source turned round, so that the values stay positive
    if polarity(model) > 0:
        supplies = [
            "Vb b 0 0",
            f"Vs s b {vsb:.6g}",
            f"Vd d s {vds:.6g}",
            f"Vg g s {vgs:.6g}",
        ]
    else:
        supplies = [
            f"Vb b 0 {PMOS_BODY:.6g}",
            f"Vs b s {vsb:.6g}",
            f"Vd s d {vds:.6g}",
            f"Vg s g {vgs:.6g}",
        ]
    return "\n".join([
        f"* {model} {width_um:g} um x {length_um:g} um at |Vds| {vds:g} V and Vsb {vsb:g} V",
        header,
        "",
        *supplies,
        f"Xdevice d g s b {model} w={width_um:g}u l={length_um:g}u ng=1",
        "",
    ])


# SWEEPS

def sweep(model, width_um, length_um, header, vsb, vds, run_dir):
    """Gate sweep of one device in a single ngspice run."""
    vds = finite("vds", vds)
    if vds <= 0:
        raise ThresholdError(f"{model}: |Vds| of {vds} V")
    deck = "\n".join([
        bench(model, width_um, length_um, header, vsb, vds, 0.0),
        ".control",
        f"dc Vg {DRIVE_START} {DRIVE_STOP} {DRIVE_STEP}",
        "let id = abs(i(Vd))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {SWEEP_FILE} id",
        ".endc",
        ".end",
        "",
    ])
    spice.run_deck(run_dir, deck, [])

    path = Path(run_dir) / SWEEP_FILE
    if not path.is_file():
        raise ThresholdError(f"{path}: ngspice wrote no sweep")
    drive = []
    current = []
    for line in path.read_text().splitlines()[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ThresholdError(f"{path}: cannot read {line.strip()!r}")
        drive.append(finite(f"{path}: drive", fields[0]))
        current.append(finite(f"{path}: current", fields[1]))
    expected = round((DRIVE_STOP - DRIVE_START) / DRIVE_STEP) + 1
    if len(drive) != expected:
        raise ThresholdError(f"{path}: {len(drive)} points, expected {expected}")
    return Sweep(model, float(width_um), float(length_um), float(vsb), vds, tuple(drive), tuple(current))


def crossing(curve, level):
    """Drive at which the current rises through level, interpolated in log current. The search runs down
    from the top of the sweep, so that leakage at negative drive cannot give a false crossing."""
    where = f"{curve.model} at Vsb {curve.vsb:g} V, |Vds| {curve.vds:g} V"
    if curve.current[-1] < level:
        raise ThresholdError(f"{where}: current stays below {level:.3g} A up to {curve.drive[-1]:g} V")
    for index in range(len(curve.current) - 1, 0, -1):
        below = curve.current[index - 1]
        above = curve.current[index]
        if below < level <= above:
            # zero current would be a floor of the solver, not of the device
            if below <= 0:
                raise ThresholdError(f"{where}: no current at {curve.drive[index - 1]:g} V")
            share = math.log(level / below) / math.log(above / below)
            start = curve.drive[index - 1]
            return start + share * (curve.drive[index] - start)
    raise ThresholdError(f"{where}: current is already above {level:.3g} A at {curve.drive[0]:g} V")


# FIGURES

def at_threshold_vds(curve):
    if abs(curve.vds - THRESHOLD_VDS) > 1e-9:
        raise ThresholdError(f"{curve.model}: threshold needs a sweep at |Vds| {THRESHOLD_VDS} V, not {curve.vds} V")


def threshold(curve):
    """Threshold by the constant-current criterion, positive for an NMOS and negative for a PMOS."""
    at_threshold_vds(curve)
    return curve.polarity * crossing(curve, curve.icrit)


def extrapolated_threshold(curve):
    """Threshold as the process specification defines it (Attachment A, A.a2), signed as threshold() is: the
    gate intercept of the steepest tangent of the transfer curve at |Vds| 0.1 V, less |Vds| / 2. The tangent is
    a least-squares line through the points within TANGENT_SPAN of the steepest one."""
    at_threshold_vds(curve)
    where = f"{curve.model} at Vsb {curve.vsb:g} V"
    drive = [finite(f"{where}: drive", value) for value in curve.drive]
    current = [finite(f"{where}: current", value) for value in curve.current]
    if len(drive) != len(current):
        raise ThresholdError(f"{where}: {len(drive)} drive points against {len(current)} currents")
    if len(drive) < 3 or any(following <= value for value, following in zip(drive, drive[1:])):
        raise ThresholdError(f"{where}: the drive does not rise through at least three points")
    if max(current) < curve.icrit:
        raise ThresholdError(f"{where}: never turns on, current stays below {curve.icrit:.3g} A "
                             f"up to {drive[-1]:g} V")

    gain = [(current[index + 1] - current[index - 1]) / (drive[index + 1] - drive[index - 1])
            for index in range(1, len(drive) - 1)]
    steepest = max(range(len(gain)), key=gain.__getitem__) + 1
    centre = drive[steepest]
    if centre - TANGENT_SPAN < drive[0] or centre + TANGENT_SPAN > drive[-1]:
        raise ThresholdError(f"{where}: steepest point at {centre:g} V is at the end of the sweep")
    if current[steepest] < curve.icrit:
        raise ThresholdError(f"{where}: steepest point at {centre:g} V lies below {curve.icrit:.3g} A, "
                             "so the device does not turn on")

    # least-squares line through the points around the steepest one
    points = [(x, y) for x, y in zip(drive, current) if abs(x - centre) <= TANGENT_SPAN + 1e-12]
    if len(points) < 3:
        raise ThresholdError(f"{where}: {len(points)} points within {TANGENT_SPAN} V of the steepest one")
    mean_drive = sum(x for x, _ in points) / len(points)
    mean_current = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_drive) ** 2 for x, _ in points)
    tangent = sum((x - mean_drive) * (y - mean_current) for x, y in points) / spread
    if tangent <= 0:
        raise ThresholdError(f"{where}: drain current does not rise with the gate")
    intercept = mean_drive - mean_current / tangent
    return curve.polarity * (intercept - curve.vds / 2)


def window_check(curve, window):
    """Threshold by the specification's own method, which its windows are defined for. Raises ThresholdError
    when it lies outside window (low, high), signed as threshold() is."""
    low, high = (finite("window edge", edge) for edge in window)
    if low >= high:
        raise ThresholdError(f"window {low:g} V to {high:g} V is empty")
    value = extrapolated_threshold(curve)
    if not low <= value <= high:
        raise ThresholdError(f"{curve.model} {curve.width_um:g} um x {curve.length_um:g} um: threshold "
                             f"{value:.4f} V by A.a2 outside the window {low:g} V to {high:g} V")
    return value


def slope(curve):
    """Subthreshold slope in V/decade."""
    low = crossing(curve, SLOPE_LOW * curve.icrit)
    high = crossing(curve, SLOPE_HIGH * curve.icrit)
    value = (high - low) / math.log10(SLOPE_HIGH / SLOPE_LOW)
    if value <= 0:
        raise ThresholdError(f"{curve.model}: subthreshold slope of {value:.4g} V/dec")
    return value


def dibl(low, high):
    """Lowering of |Vt| per volt of |Vds|, from a sweep at 0.1 V and one of the same device at a higher |Vds|."""
    if (low.model, low.width_um, low.length_um, low.vsb) != (high.model, high.width_um, high.length_um, high.vsb):
        raise ThresholdError("DIBL needs two sweeps of one device at one body bias")
    if high.vds <= low.vds:
        raise ThresholdError(f"{low.model}: DIBL needs the second sweep above {low.vds} V, not at {high.vds} V")
    shift = abs(threshold(low)) - crossing(high, high.icrit)
    return shift / (high.vds - low.vds)


def off_current(model, width_um, length_um, header, vgs, vds, vsb, run_dir):
    """Drain current magnitude at one bias, given as for a sweep (vgs is Vsg for a PMOS)."""
    deck = "\n".join([
        bench(model, width_um, length_um, header, vsb, vds, vgs),
        ".control",
        "op",
        "let ioff = abs(i(Vd))",
        "print ioff",
        ".endc",
        ".end",
        "",
    ])
    current = spice.run_deck(run_dir, deck, ["ioff"])["ioff"]
    if current <= 0:
        raise ThresholdError(f"{model}: drain current of {current} A at Vgs {vgs} V, |Vds| {vds} V")
    return current


# BOUNDS

def drift(slope_v_per_decade, icrit, ihold, dibl_v_per_v, vds):
    """Rise of a leakage-held node past its first-order bound."""
    slope_v_per_decade = finite("slope", slope_v_per_decade)
    icrit = finite("Icrit", icrit)
    ihold = finite("Ihold", ihold)
    dibl_v_per_v = finite("DIBL", dibl_v_per_v)
    vds = finite("vds", vds)
    if icrit <= 0 or ihold <= 0:
        raise ThresholdError(f"Icrit {icrit} A and Ihold {ihold} A must both be positive")
    return slope_v_per_decade * math.log10(icrit / ihold) + dibl_v_per_v * (vds - THRESHOLD_VDS)


def iterate(update, start, where):
    """Fixed point of update from start, within TOLERANCE and ITERATIONS steps."""
    node = start
    for _ in range(ITERATIONS):
        following = update(node)
        if abs(following - node) < TOLERANCE:
            return following
        node = following
    raise ThresholdError(f"{where}: no convergence in {ITERATIONS} iterations, last at {node:.4f} V")


def nmos_bound(gate, vt_of_vsb):
    """Source of an NMOS with its gate at gate and body on VSS, solving node = VG - Vt(Vsb = node)."""
    gate = finite("VG", gate)

    def update(node):
        vt = finite(f"Vt at Vsb {node:.4f} V", vt_of_vsb(node))
        following = gate - vt
        if not 0 <= following <= gate:
            raise ThresholdError(f"NMOS Vt of {vt} V at Vsb {node:.4f} V puts the node outside 0 V to VG")
        return following

    return iterate(update, 0.0, "NMOS bound")


def pmos_bound(gate, vddh, vt_of_vbs):
    """Source of a PMOS with its gate at gate and body on VDDH, solving node = VG + |Vt(Vbs = VDDH - node)|.
    vt_of_vbs gives the threshold signed as threshold() does, so negative."""
    gate = finite("VG", gate)
    vddh = finite("VDDH", vddh)

    def update(node):
        vt = finite(f"Vt at Vbs {vddh - node:.4f} V", vt_of_vbs(vddh - node))
        following = gate - vt
        if vt >= 0:
            raise ThresholdError(f"PMOS Vt of {vt} V at Vbs {vddh - node:.4f} V puts the node outside VG to VDDH")
        if following > vddh:
            raise AboveRail(f"PMOS Vt of {vt} V at Vbs {vddh - node:.4f} V puts the node outside VG to VDDH")
        return following

    return iterate(update, vddh, "PMOS bound")
