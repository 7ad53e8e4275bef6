# ============================================================================
# detection.py   Snapshot, placement and edge-log readers for detection runs
# ============================================================================

from pathlib import Path

import numpy as np

from sunquad.measure import MeasurementError, _events, _number


# ----------------------------------------------------------------------------
# Snapshot of a transient: the last point of an ascii raw file
# ----------------------------------------------------------------------------

def last_point(path):
    """Node voltages at the last point of an ascii raw file.

    Returns the time of that point and a dict from node name to voltage.
    Branch currents are left out. The point count in the header must match
    the values that follow, so a file cut short is refused.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError):
        raise MeasurementError(f"{path}: no readable raw file") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            first = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no Variables section; not an ascii raw file")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        values_at = lines.index("Values:", first)
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header without variable and point counts, "
                               "or no Values section") from None

    names = [line.split()[1] for line in lines[first:first + count]]
    if len(names) != count or values_at != first + count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    words = " ".join(lines[values_at + 1:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(words)} numbers for {points} points of "
                               f"{count} variables")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise MeasurementError(f"{path}: a value of the last point is not a number") from None
    if names[0] != "time":
        raise MeasurementError(f"{path}: the scale is {names[0]!r}, not time")

    voltages = {}
    for name, value in zip(names[1:], last[1:]):
        if "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        voltages[node] = value
    return last[0], voltages


# ----------------------------------------------------------------------------
# Phase placement of the early and late detectors
# ----------------------------------------------------------------------------

def centring_shift(early_deg, late_deg, smallest=40.0, largest=140.0):
    """Shift in output deg that centres two strobe phases about 90 deg.

    The early strobe must be followed by the late one within half an output
    period, so their spread (late - early, modulo 180) must lie between
    smallest and largest. After the shift the early phase is 90 - spread / 2
    and the late phase 90 + spread / 2, modulo 180. The shift is returned
    from 0 to 180.
    """
    early = _number(early_deg, "early_deg")
    late = _number(late_deg, "late_deg")
    spread = (late - early) % 180.0
    if not smallest <= spread <= largest:
        raise MeasurementError(f"the late strobe stands {spread:.1f} deg after the early "
                               f"one, {smallest:g} to {largest:g} deg needed")
    return float((90.0 - spread / 2 - early) % 180.0)


# ----------------------------------------------------------------------------
# Count window after a placement
# ----------------------------------------------------------------------------

def count_window(first_strobe, detection, detections):
    """Window of the given detections around the strobes from first_strobe.

    It opens half a detection before the first strobe and holds exactly
    detections detection periods.
    """
    first = _number(first_strobe, "first_strobe")
    detection = _number(detection, "detection")
    if detection <= 0 or detections < 1:
        raise MeasurementError("a count window needs a positive period and a detection")
    start = first - 0.5 * detection
    return start, start + detections * detection


# ----------------------------------------------------------------------------
# Edge log of the settling run's logic wrapper
# ----------------------------------------------------------------------------

def read_edges(path, names):
    """Rising-edge times, in s, of each named clock in an edge log.

    Every line holds a clock name and a time in ns. Each name asked for must
    have at least two edges, in rising time order; a line that does not
    parse fails.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError):
        raise MeasurementError(f"{path}: no readable edge log") from None
    found = {name: [] for name in names}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            name, time = words
            value = float(time)
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not a name and a time: "
                                   f"{line!r}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}: line {number} holds time {time!r}")
        if name in found:
            found[name].append(value * 1e-9)
    edges = {}
    for name, times in found.items():
        edges[name] = _events(np.array(times), f"{path}: {name}", needed=2)
    return edges
