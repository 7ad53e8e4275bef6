# ============================================================================
# analog.py   Edge-by-edge model of the oscillator, dividers and detector
# ============================================================================

import heapq
import math
from collections import deque

import numpy as np

from model.phase_noise import FlickerSource, fit_frequency_noise

# Event kinds handed to the logic
CLK_LOGIC = 0
CLK_DET_RISE = 1
CLK_DET_FALL = 2

DIV_REF = 16
DIV_LOGIC = 8

# clk_det rising edge to the proportional tails: the front end's flop and the
# tail switch
PROP_DELAY = 150e-12


# ----------------------------------------------------------------------------
# Forwarded clock
# ----------------------------------------------------------------------------

class Reference:
    """Forwarded clock whose rising edges fall at whole cycles of its phase.

    The phase psi counts forwarded-clock cycles, so half of it is the phase,
    in output cycles, of an ideal output locked to the reference.
    """

    def __init__(self, f_ref, phase, jitter_s, gaussian):
        self.f_ref = f_ref
        self.anchor_time = 0.0
        self.anchor_phase = phase
        self.jitter_s = jitter_s
        self.gaussian = gaussian
        self.modulation = (0.0, 0.0, 0.0)
        self.active = True
        self.index = math.floor(phase) + 1

    def phase(self, time):
        phase = self.anchor_phase + self.f_ref * (time - self.anchor_time)
        amplitude, frequency, start = self.modulation
        if amplitude and time > start:
            phase += amplitude * math.sin(2 * math.pi * frequency * (time - start))
        return phase

    def edge_time(self, index):
        time = self.anchor_time + (index - self.anchor_phase) / self.f_ref
        amplitude, frequency, start = self.modulation
        if amplitude and time > start:
            for _ in range(2):
                time -= (self.phase(time) - index) / self.f_ref
        if self.jitter_s:
            time += self.jitter_s * self.gaussian()
        return time

    def rebase(self, time):
        self.anchor_phase = self.phase(time)
        self.anchor_time = time
        self.modulation = (0.0, 0.0, 0.0)


# ----------------------------------------------------------------------------
# Analog loop blocks
# ----------------------------------------------------------------------------

class AnalogModel:
    """Oscillator, injector, dividers, delay_trim and detector, stepped by edge.

    Between events the oscillator phase theta (output cycles, I rising zero
    crossing at whole cycles) advances at the free-running frequency of its
    lagged codes. Each forwarded-clock edge with inj_en high shifts theta by
    the measured phase response at the edge's offset, the oscillator's phase
    in output degrees after its last I rising crossing, modulo 180.
    """

    def __init__(self, params, seed=1, noise=True, f_ref=None, start_phase=None):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self._normals = self.rng.standard_normal(8192)
        self._normal_index = 0

        # Phase response, tabled every 0.1 output degree
        offsets = np.asarray(params["prc_offset_deg"])
        shifts = np.asarray(params["prc_shift_deg"])
        grid = np.arange(1801) / 10.0
        wrapped = np.concatenate((offsets - 180, offsets, offsets + 180))
        self.response = np.interp(grid, wrapped, np.tile(shifts, 3)).tolist()

        # Tuning: log frequency of every band and fine code
        self.log_frequency = tuning_table(params)

        # Codes and their lagged analog values
        self.band = params["band"]
        self.fine = params["fine"]
        self.trim = 128
        self.inj_en = 0
        self.gate_en = 0
        self.prop = 0
        self.prop_target = 0
        self.prop_step = params.get("prop_step")
        self.band_state = float(self.band)
        self.fine_state = float(self.fine)
        band_step = max(params["band_ratio"] - 1, 2e-3)
        self.tau_band = params["settle_band_s"] / math.log(band_step / 1e-3)
        self.tau_fine = params["settle_fine_s"] / math.log(10.0)
        self.scale = 1.0

        # Path delays and their temperature shifts
        self.delay_div16 = params["delay_div16_s"]
        self.delay_div8 = params["delay_div8_s"]
        self.delay_trim = list(params["delay_trim_s"])
        self.delay_tap = params["delay_tap_s"]
        self.detector_offset = params["detector_offset_s"]
        self.strobe_shift = 0.0
        self.tap_shift = 0.0

        # Noise: white and flicker frequency noise of the free-running oscillator
        self.noise = noise
        white, flicker = fit_frequency_noise(params["noise"])
        self.white_cycles2 = white
        self.flicker = FlickerSource(flicker, self.gaussian) if noise and flicker > 0 else None
        ref_jitter = params["noise"]["ref_jitter_s"] if noise else 0.0

        # Start: random oscillator phase, divider states and reference phase
        f_ref = f_ref or params["f_ref"]
        self.t = 0.0
        self.theta = self.rng.uniform(0, 1) if start_phase is None else start_phase
        self.reference = Reference(f_ref, self.rng.uniform(0, 1), ref_jitter, self.gaussian)
        self.div16_count = int(self.rng.integers(0, DIV_REF))
        self.div16_extra = 0
        divider_state = int(self.rng.integers(0, DIV_LOGIC))
        self.logic_threshold = math.floor((self.theta - divider_state) / 4) * 4 + divider_state + 4
        self.logic_level = int(((self.logic_threshold - divider_state) // 4) % 2 == 1)
        self.ref_time = self.reference.edge_time(self.reference.index)
        self.strobe_rise = None

        # Queues
        self.events = []
        self.sequence = 0
        self.rises = deque()
        self.samples = deque()
        self.actions = []
        self.history = deque(maxlen=64)
        self.history.append((self.t, self.theta))

        # Probes
        self.probe_stride = 1
        self.probe_count = 0
        self.probe_time = []
        self.probe_error = []
        self.probe_frequency = []
        self.last_ref_edge = None

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    def gaussian(self):
        if self._normal_index >= len(self._normals):
            self._normals = self.rng.standard_normal(8192)
            self._normal_index = 0
        value = self._normals[self._normal_index]
        self._normal_index += 1
        return float(value)

    def phase_shift(self, offset):
        position = (offset % 180.0) * 10.0
        index = int(position)
        if index >= 1800:
            index = 1799
        fraction = position - index
        return self.response[index] + (self.response[index + 1] - self.response[index]) * fraction

    def frequency(self, band=None, fine=None):
        """Free-running frequency at (possibly fractional) codes."""
        band = self.band_state if band is None else band
        fine = self.fine_state if fine is None else fine
        b = min(max(band, 0.0), 31.0)
        f = min(max(fine, 0.0), 255.0)
        i = min(int(b), 30)
        j = min(int(f), 254)
        u = b - i
        v = f - j
        table = self.log_frequency
        low = table[i][j] + (table[i][j + 1] - table[i][j]) * v
        high = table[i + 1][j] + (table[i + 1][j + 1] - table[i + 1][j]) * v
        return math.exp(low + (high - low) * u) * self.scale

    def running_frequency(self):
        """Frequency at the lagged codes with the proportional tails."""
        if self.prop:
            return self.frequency() * (1 + self.prop_step)
        return self.frequency()

    def push(self, time, kind, value):
        heapq.heappush(self.events, (time, self.sequence, kind, value))
        self.sequence += 1

    def at(self, time, action):
        """Run action(model) once the model reaches time."""
        heapq.heappush(self.actions, (time, self.sequence, action))
        self.sequence += 1

    def theta_at(self, time):
        previous = None
        for point in reversed(self.history):
            if point[0] <= time:
                if previous is None or previous[0] == point[0]:
                    return point[1]
                weight = (time - point[0]) / (previous[0] - point[0])
                return point[1] + (previous[1] - point[1]) * weight
            previous = point
        return self.history[0][1]

    # ------------------------------------------------------------------------
    # Logic side
    # ------------------------------------------------------------------------

    def set_codes(self, band, fine, trim, inj_en, gate_en):
        self.band = band
        self.fine = fine
        self.trim = trim
        self.inj_en = inj_en
        self.gate_en = gate_en

    def set_prop(self, level, time):
        """Proportional tails on or off from time on.

        The logic's prop is read after the model has stepped past the clk_det
        edge, so a time behind the model moves the phase by what the step
        would have given since then.
        """
        if level == self.prop_target:
            return
        if level and self.prop_step is None:
            raise ValueError("prop is high, but the parameter set has no prop_step")
        self.prop_target = level
        if time > self.t:
            self.at(time, lambda model: model._switch_prop(level, model.t))
        else:
            self._switch_prop(level, time)

    def _switch_prop(self, level, time):
        change = level - self.prop
        self.prop = level
        if change and time < self.t:
            self.theta += change * self.prop_step * self.frequency() * (self.t - time)
            self._logic_crossings(self.t, self.theta)
            self.history.append((self.t, self.theta))

    def next_event(self):
        """Advance to the next event for the logic and return it.

        The model never steps past a clk_logic rising edge that the logic has
        not yet seen, so codes written on that edge act from its time on.
        """
        while not self.events or self.events[0][0] > self.t:
            self.step()
        time, _, kind, value = heapq.heappop(self.events)
        if kind == CLK_LOGIC and value == 1:
            self.rises.popleft()
        if kind == CLK_DET_FALL:
            value = value["decision"]
        return time, kind, value

    def run_until(self, stop):
        """Free run without logic, dropping the logic's events."""
        while self.t < stop:
            self.step(stop)
            self.events.clear()
            self.rises.clear()

    # ------------------------------------------------------------------------
    # One step: to the next reference edge, clk_logic edge or action
    # ------------------------------------------------------------------------

    def step(self, stop=math.inf):
        t0 = self.t
        theta0 = self.theta
        frequency = self.running_frequency()

        target = min(self.ref_time, stop)
        if self.rises:
            target = min(target, self.rises[0])
        elif frequency > 0:
            ahead = self.logic_threshold if self.logic_level == 0 else self.logic_threshold + 4
            target = min(target, t0 + (ahead - theta0) / frequency + self.delay_div8)
        if self.actions:
            target = min(target, self.actions[0][0])
        target = max(target, t0)
        dt = target - t0

        # Lagged codes and free-running phase
        if dt > 0:
            if self.band_state != self.band:
                self.band_state += (self.band - self.band_state) * (1 - math.exp(-dt / self.tau_band))
                if abs(self.band - self.band_state) < 1e-4:
                    self.band_state = float(self.band)
            if self.fine_state != self.fine:
                self.fine_state += (self.fine - self.fine_state) * (1 - math.exp(-dt / self.tau_fine))
                if abs(self.fine - self.fine_state) < 1e-4:
                    self.fine_state = float(self.fine)
            frequency = 0.5 * (frequency + self.running_frequency())
            advance = frequency * dt
            if self.noise:
                advance += math.sqrt(self.white_cycles2 * dt) * self.gaussian()
                if self.flicker is not None:
                    advance += self.flicker.step(dt) * dt
            self.theta = theta0 + advance
            self.t = target
            self._logic_crossings(t0, theta0)
            self._take_samples(t0, theta0)
            self.history.append((self.t, self.theta))

        # Scheduled actions
        while self.actions and self.actions[0][0] <= self.t:
            _, _, action = heapq.heappop(self.actions)
            action(self)

        if self.t >= self.ref_time:
            self._reference_edge()

    def _logic_crossings(self, t0, theta0):
        span = self.theta - theta0
        while self.theta >= self.logic_threshold:
            if span > 0 and self.t > t0:
                crossing = t0 + (self.t - t0) * (self.logic_threshold - theta0) / span
            else:
                crossing = self.t
            crossing = max(crossing, t0)
            self.logic_level ^= 1
            time = max(crossing + self.delay_div8, self.t)
            self.push(time, CLK_LOGIC, self.logic_level)
            if self.logic_level == 1:
                self.rises.append(time)
            self.logic_threshold += 4

    def _take_samples(self, t0, theta0):
        while self.samples and self.samples[0][0] <= self.t:
            time, record = self.samples.popleft()
            if time >= t0 and self.t > t0:
                theta = theta0 + (self.theta - theta0) * (time - t0) / (self.t - t0)
            else:
                theta = self.theta_at(time)
            cycle = theta % 1.0
            bb_i = 1 if cycle < 0.5 else 0
            bb_q = 1 if (cycle - 0.25) % 1.0 < 0.5 else 0
            record["decision"] = (bb_i, bb_q)

    def _reference_edge(self):
        reference = self.reference
        time = self.t
        if reference.active:
            self.last_ref_edge = time
            if self.inj_en:
                offset = 360.0 * self.theta
                self.theta += self.phase_shift(offset) / 360.0
                self._logic_crossings(time, self.theta)
                self.history.append((time, self.theta))
            self._divide_reference(time)

        # Probe of the output against the reference
        self.probe_count += 1
        if self.probe_count >= self.probe_stride:
            self.probe_count = 0
            self.probe_time.append(time)
            self.probe_error.append(self.theta - reference.phase(time) / 2)
            self.probe_frequency.append(self.running_frequency())

        reference.index += 1
        if reference.active:
            self.ref_time = max(reference.edge_time(reference.index), time)
        else:
            self.ref_time = time + 1 / reference.f_ref

    def _divide_reference(self, time):
        counts = 1 + self.div16_extra
        self.div16_extra = 0
        for _ in range(counts):
            self.div16_count = (self.div16_count + 1) % DIV_REF
            if self.div16_count == 0:
                self._strobe_edge(time, rising=True)
            elif self.div16_count == DIV_REF // 2:
                self._strobe_edge(time, rising=False)

    def _strobe_edge(self, time, rising):
        strobe = time + self.delay_div16 + self.delay_trim[self.trim] + self.strobe_shift
        if rising:
            record = {"decision": None}
            sample = strobe - self.delay_tap - self.tap_shift - self.detector_offset
            self.samples.append((sample, record))
            self.strobe_rise = record
            self.push(strobe, CLK_DET_RISE, 1)
        elif self.strobe_rise is not None:
            self.push(strobe, CLK_DET_FALL, self.strobe_rise)
            self.strobe_rise = None

    # ------------------------------------------------------------------------
    # Disturbances
    # ------------------------------------------------------------------------

    def stop_reference(self):
        self.reference.active = False
        self.ref_time = self.t + 1 / self.reference.f_ref

    def start_reference(self, f_ref=None, phase_cycles=0.0):
        reference = self.reference
        reference.rebase(self.t)
        if f_ref:
            reference.f_ref = f_ref
        reference.anchor_phase += phase_cycles
        reference.active = True
        reference.index = math.floor(reference.anchor_phase) + 1
        self.ref_time = max(reference.edge_time(reference.index), self.t)

    def step_reference_phase(self, output_degrees):
        self.start_reference(phase_cycles=output_degrees / 180.0)

    def step_reference_frequency(self, f_ref):
        self.start_reference(f_ref=f_ref)

    def modulate_reference(self, output_degrees, frequency):
        self.reference.rebase(self.t)
        self.reference.modulation = (output_degrees / 180.0, frequency, self.t)

    def divider_slip(self, counts):
        """A runt (+1) or a missing edge (-1) at the div16 input."""
        self.div16_extra = counts


# ----------------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------------

def tuning_table(params):
    """Log free-running frequency for every band and fine code.

    Bands and codes follow band_ratio and fine_step from the centre codes, and
    a band with two or more measured points follows them, continued beyond
    its measured span by fine_step.
    """
    bands = np.arange(32)[:, None]
    codes = np.arange(256)[None, :]
    law = (np.log(params["f_free"]) + (bands - params["band"]) * np.log(params["band_ratio"])
           + np.log1p(params["fine_step"] * (codes - params["fine"])
                      .clip(-0.9 / params["fine_step"], None)))
    table = np.array(law, dtype=float)
    by_band = {}
    for band, fine, frequency in params["f_table"]:
        by_band.setdefault(band, {})[fine] = math.log(frequency)
    for band, points in by_band.items():
        if len(points) < 2:
            continue
        fines = np.array(sorted(points))
        logs = np.array([points[code] for code in fines])
        row = np.interp(np.arange(256), fines, logs)
        slope = math.log1p(params["fine_step"])
        row = np.where(np.arange(256) < fines[0], logs[0] + slope * (np.arange(256) - fines[0]), row)
        row = np.where(np.arange(256) > fines[-1], logs[-1] + slope * (np.arange(256) - fines[-1]),
                       row)
        table[band] = row
    return table.tolist()
