# ============================================================================
# start_state.py   Circuit state at one instant, for a transient start
# ============================================================================

import numpy as np

from sunquad.measure import MeasurementError


class NodeRecord:
    """Every node voltage of a wrdata file written with `all`.

    ngspice repeats the scale among the vectors of `all`, so a name that
    comes again is dropped. Branch currents and the internal nodes of
    compiled device models (names holding '#') are left out, because a
    .nodeset or .ic line cannot name them.
    """

    def __init__(self, path):
        try:
            lines = open(path).read().splitlines()
        except OSError as error:
            raise MeasurementError(f"{path}: {error.strerror}") from None
        if len(lines) < 3:
            raise MeasurementError(f"{path}: {len(lines)} lines, a header and two rows needed")

        header = lines[0].split()
        if not header or header[0].lower() != "time":
            raise MeasurementError(f"{path}: the first column is not time")
        columns, seen = [], set()
        for column, name in enumerate(header):
            key = name.lower()
            if key in seen:
                continue
            seen.add(key)
            columns.append((column, name))

        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasurementError(f"{path}: line {number} has {len(fields)} values, "
                                       f"the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}: line {number} holds a field that is "
                                       "not a number") from None
        values = np.array(rows)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: a value is not finite")
        if np.any(np.diff(values[:, 0]) <= 0):
            raise MeasurementError(f"{path}: time does not rise from row to row")

        self.path = path
        self.time = values[:, 0]
        self.nodes = {name: values[:, column] for column, name in columns[1:]
                      if "#" not in name and "(" not in name}
        if not self.nodes:
            raise MeasurementError(f"{path}: no node voltage in the file")

    def __getitem__(self, name):
        for node, trace in self.nodes.items():
            if node.lower() == name.lower():
                return trace
        raise MeasurementError(f"{self.path}: no node {name}")

    def at(self, instant):
        """Every node voltage at instant, interpolated between samples."""
        if not self.time[0] <= instant <= self.time[-1]:
            raise MeasurementError(f"{instant:g} s lies outside the record "
                                   f"({self.time[0]:g} to {self.time[-1]:g} s)")
        return {name: float(np.interp(instant, self.time, trace))
                for name, trace in self.nodes.items()}


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def start_lines(state, held):
    """.ic lines for the nodes in held and .nodeset lines for every other node.

    The held nodes carry the cycle (the oscillator's storage nodes); the rest
    only give the operating point a close first guess.
    """
    missing = [node for node in held if node.lower() not in {name.lower() for name in state}]
    if missing:
        raise MeasurementError(f"no start value for {', '.join(missing)}")
    wanted = {node.lower() for node in held}
    ic = [f"v({name})={value:.6g}" for name, value in state.items() if name.lower() in wanted]
    guess = [f".nodeset v({name})={value:.6g}" for name, value in state.items()
             if name.lower() not in wanted]
    return "\n".join([".ic " + " ".join(ic)] + guess)
