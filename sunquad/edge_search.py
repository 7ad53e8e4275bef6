# ============================================================================
# edge_search.py   Chained runs, lock decisions and code edges
# ============================================================================

from typing import NamedTuple

import numpy as np

from sunquad.measure import MeasurementError, _number, _positive, _samples

RATE_LOCKED  = 0.08     # output deg a reference cycle, under a fine code's pull
LOCK_SAMPLES = 10       # reference cycles judged for a lock
RUNAWAY_DEG  = 10.0     # output deg outwards before a rise in rate counts
RATE_SPAN    = 4        # reference cycles over which a rate is taken
FULL_SLIP    = 180.0    # output deg of one whole slip
DECAY_RATIO  = 0.85     # rate ratio from one RATE_SPAN to the next in a decaying lock
DECAY_RATE   = 0.15     # output deg a cycle, below any runaway's slowest a code or two out
RISE         = 1.2      # latest over slowest outward rate that marks a runaway past its slowest
RISE_STEP    = 0.08     # output deg a cycle the latest rate must also gain on the slowest


# ----------------------------------------------------------------------------
# Final state of a run
# ----------------------------------------------------------------------------

def final_state(path):
    """Node voltages at the last point of a binary ngspice raw file.

    Device-internal nodes (names with '#') and branch currents are left out,
    because the next run solves them again from the nodes it is given.
    """
    try:
        with open(path, "rb") as raw:
            data = raw.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such raw file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    def count(key):
        for line in header:
            if line.startswith(key):
                try:
                    return int(line.split(":", 1)[1])
                except ValueError:
                    break
        raise MeasurementError(f"{path}: no '{key}' line in the header")

    variables = count("No. Variables")
    points = count("No. Points")
    try:
        first = header.index("Variables:") + 1
    except ValueError:
        raise MeasurementError(f"{path}: no variable list") from None
    names = [line.split()[1] for line in header[first:first + variables]]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != variables or points < 1 or len(body) != 8 * variables * points:
        raise MeasurementError(f"{path}: {len(body)} bytes for {points} points of "
                               f"{variables} variables; the file is cut short")

    last = np.frombuffer(body[-8 * variables:], dtype="<f8")
    if not np.all(np.isfinite(last)):
        raise MeasurementError(f"{path}: the last point holds a value that is not finite")
    state = {}
    for name, value in zip(names[1:], last[1:]):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = float(value)
    if not state:
        raise MeasurementError(f"{path}: no node voltage in the last point")
    return float(last[0]), state


# ----------------------------------------------------------------------------
# Phase records across runs
# ----------------------------------------------------------------------------

def join_phase(previous, record):
    """record shifted by whole half turns to continue from previous.

    Each run counts its own first reference edge as even, so its phase may
    come out 180 output deg from the run before.
    """
    record = _samples(record, "record")
    previous = _number(previous, "previous")
    return record - 180.0 * np.round((record[0] - previous) / 180.0)


def rate(phase, cycles=RATE_SPAN):
    """Output deg a reference cycle over the last cycles samples, by least squares."""
    phase = _samples(phase, "phase")
    if int(cycles) != cycles or cycles < 2:
        raise MeasurementError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    tail = phase[-int(cycles):]
    if len(tail) < cycles:
        raise MeasurementError(f"{len(tail)} samples, {cycles} needed for a rate")
    return float(np.polyfit(np.arange(len(tail)), tail, 1)[0])


class Verdict(NamedTuple):
    state:   str        # "locked", "outside" or "open"
    moved:   float      # output deg from the start, outwards
    rate:    float      # latest outward rate, deg a cycle
    slowest: float      # slowest outward rate after the DAC settled, deg a cycle
    folded:  bool       # the slowest rate lies between faster ones
    final:   float      # phase the lock settles to, output deg


def judge_trial(phase, settled_from, outward, *, rate_locked=RATE_LOCKED,
                lock_samples=LOCK_SAMPLES, runaway=RUNAWAY_DEG):
    """Lock, runaway or no decision yet for one code setting.

    phase holds the output phase at each reference cycle since the setting
    was applied, and settled_from is the first sample after the fine DAC has
    settled. outward (+1 or -1) is the sense in which the phase drifts when
    the code lies beyond the edge being searched, and 0 where no edge is
    searched, which leaves the whole slip as the only sign of slipping.

    The trial is locked when its last lock_samples settled samples drift by
    at most rate_locked a cycle, or when its rate has fallen below
    DECAY_RATE and by DECAY_RATIO or more over each of the last three spans
    of RATE_SPAN cycles; the rest of a decay is then added to the phase. A
    runaway a code or two beyond the edge never runs that slowly. It is
    outside when it has slipped a whole turn, or when it has moved runaway
    degrees outwards and runs at RISE times its slowest settled rate, at
    least RISE_STEP above it and at least four times rate_locked. A phase
    heading for a stable point only slows down, so speeding up again means
    it has passed the point of largest pull, which is the edge.
    """
    phase = _samples(phase, "phase")
    if outward not in (1, -1, 0):
        raise MeasurementError(f"outward must be +1, -1 or 0, not {outward!r}")
    settled_from = int(settled_from)
    if not 0 <= settled_from < len(phase):
        raise MeasurementError(f"settled_from {settled_from} lies outside the "
                               f"{len(phase)} samples")
    rate_locked = _positive(rate_locked, "rate_locked")

    moved = outward * (phase - phase[0])
    settled = phase[settled_from:]
    latest = outward * rate(phase) if len(phase) >= RATE_SPAN else 0.0
    slowest, folded = latest, False
    if outward and len(settled) >= RATE_SPAN:
        rates = np.array([outward * rate(settled[:end])
                          for end in range(RATE_SPAN, len(settled) + 1)])
        slowest = float(np.min(rates))
        folded = 0 < int(np.argmin(rates)) < len(rates) - 1

    def verdict(state, final=float(phase[-1])):
        return Verdict(state, float(moved[-1]), latest, slowest, folded, final)

    if np.max(np.abs(phase - phase[0])) >= FULL_SLIP:
        return verdict("outside")

    if len(settled) >= lock_samples:
        tail = settled[-lock_samples:]
        slope = rate(tail, lock_samples)
        if abs(slope) <= rate_locked and np.ptp(tail) <= 2.0 * rate_locked * lock_samples:
            return verdict("locked")
    if len(settled) >= 4 * RATE_SPAN:
        spans = [rate(settled[:len(settled) - k * RATE_SPAN]) for k in (3, 2, 1, 0)]
        sense = np.sign(spans[-1])
        ratios = [spans[k + 1] / spans[k] if spans[k] else 1.0 for k in range(3)]
        if (abs(spans[-1]) <= DECAY_RATE and all(0 < r <= DECAY_RATIO for r in ratios)
                and np.all(np.sign(spans) == sense)):
            rest = spans[-1] * RATE_SPAN * ratios[-1] / (1 - ratios[-1])
            return verdict("locked", float(phase[-1] + rest))

    if outward and len(settled) >= 3 * RATE_SPAN and moved[-1] >= runaway:
        if latest > max(RISE * slowest, slowest + RISE_STEP, 4.0 * rate_locked):
            return verdict("outside")
    return verdict("open")


# ----------------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------------

class CodeEdge(NamedTuple):
    locked:   int       # last code that locks
    slipping: int       # first code beyond it that runs away


def code_edge(trials, inside):
    """Bracket of one edge from (code, locked) trials on one side.

    inside is a code known to lock on that side, nearer the centre. Ordered
    outwards, the trials must lock up to one code and run away beyond it.
    """
    inside = int(_number(inside, "inside"))
    try:
        pairs = [(int(code), bool(locked)) for code, locked in trials]
    except (TypeError, ValueError):
        raise MeasurementError("trials must be (code, locked) pairs") from None
    pairs.append((inside, True))
    if not any(not locked for _, locked in pairs):
        raise MeasurementError("no trial runs away, so the edge is not bracketed")
    outer = [code for code, locked in pairs if not locked][0]
    side = 1 if outer > inside else -1
    if any(side * (code - inside) < 0 for code, _ in pairs):
        raise MeasurementError("a trial lies on the far side of the inside code")
    pairs.sort(key=lambda pair: side * (pair[0] - inside))
    states = [locked for _, locked in pairs]
    first_out = states.index(False)
    if any(states[first_out:]):
        raise MeasurementError("a code locks beyond one that runs away")
    return CodeEdge(pairs[first_out - 1][0], pairs[first_out][0])


# ----------------------------------------------------------------------------
# Edges from the slowest point of a runaway
# ----------------------------------------------------------------------------

def fold_detuning(reference, free_running, slowest, outward):
    """Relative detuning at the edge, from one run beyond it.

    Beyond the edge the output phase moves 180 (detuning - pull) output deg
    a reference cycle, where detuning is 2 f_free / f_ref - 1 and the pull
    depends on the phase. At its slowest the phase passes the phase of the
    largest pull, which is the edge, so the edge lies slowest / 180 inside
    the run's own detuning.
    """
    reference = _positive(reference, "reference")
    free_running = _positive(free_running, "free_running")
    slowest = _positive(slowest, "slowest")
    if outward not in (1, -1):
        raise MeasurementError(f"outward must be +1 or -1, not {outward!r}")
    detuning = 2 * free_running / reference - 1
    edge = detuning - outward * slowest / 180.0
    if edge * outward <= 0:
        raise MeasurementError(f"the run at {100 * detuning:+.3f} % moves at "
                               f"{slowest:.3f} deg a cycle at its slowest, which puts "
                               f"the edge on the wrong side of half the clock")
    return edge


class FoldSides(NamedTuple):
    above:      float   # % the free-running frequency may sit above half the clock
    below:      float   # % it may sit below
    low_code:   int     # last code locking at the low end
    high_code:  int     # last code locking at the high end
    step:       float   # relative detuning a fine code


def fold_sides(reference, edges, codes, frequencies):
    """Sides of the locking range and the last locking codes.

    edges holds the relative detuning at each edge, from fold_detuning;
    codes and frequencies are free-running, measured beyond each edge.
    The tuning is taken as linear between the two codes.
    """
    reference = _positive(reference, "reference")
    edges = _samples(edges, "edges")
    codes = _samples(codes, "codes")
    frequencies = _samples(frequencies, "frequencies")
    if not len(edges) == len(codes) == len(frequencies) == 2:
        raise MeasurementError("two edges, codes and frequencies are needed")
    if codes[0] == codes[1]:
        raise MeasurementError("both free-running runs sit at one code")
    detunings = 2 * frequencies / reference - 1
    step = float((detunings[1] - detunings[0]) / (codes[1] - codes[0]))
    if step == 0:
        raise MeasurementError("the fine code does not move the frequency")
    positions = codes - (detunings - edges) / step
    if np.sign(edges[0]) == np.sign(edges[1]):
        raise MeasurementError("both edges lie on one side of half the clock")
    low, high = sorted(positions)
    if not np.all(np.isfinite(positions)):
        raise MeasurementError("an edge code is not finite")
    return FoldSides(100 * float(np.max(edges)), -100 * float(np.min(edges)),
                     int(np.ceil(low - 1e-9)), int(np.floor(high + 1e-9)), step)
