# ============================================================================
# scenarios.py   Model runs with the logic for the model bench
# ============================================================================

import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np

from model import cosim
from model.figures import FigureError, bandwidth_3db, phase_series_jitter, tone_amplitude
from model.params import check_sets, nearest_codes

COLD_START_LIMIT = 20e-6
DITHER_TIME = 10.24e-6
TONE_DEGREES = 10.0
FALLBACK_LOCK_LIMIT = 15e-6
FALLBACK_TONES = (0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6)
INJECTION_TONES = (1e6, 3e6, 10e6, 30e6, 100e6)
TRACKING_STEP_DEGREES = 6.0


def parameter_sets(cold_start_only=False):
    """The main sets, or the sets made for a cold start alone."""
    sets = check_sets(json.loads(Path(os.environ["SUNQUAD_MODEL_PARAMS"]).read_text()))
    return {f_ref: params for f_ref, params in sets.items()
            if bool(params.get("cold_start_only")) == cold_start_only}


def record(f_ref, **figures):
    path = Path(os.environ["SUNQUAD_MODEL_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results.setdefault(f"{f_ref:.6e}", {}).update(figures)
    path.write_text(json.dumps(results, indent=1))


def seed_of(f_ref, offset):
    return offset + round(f_ref / 1e8)


def failed(f_ref, scenario, error):
    """Record why a scenario stopped at one f_ref, leaving its later figures out.

    A FigureError means that the logic and model did something a figure
    cannot be taken from (no tracking, no 3 dB point). That is a result of
    the design, so the other frequencies and scenarios still run.
    """
    record(f_ref, **{f"{scenario}_error": str(error)})


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def probes_since(model, since):
    time = np.asarray(model.probe_time)
    keep = time >= since
    return time[keep], np.asarray(model.probe_error)[keep], np.asarray(model.probe_frequency)[keep]


def dither_ps(model, since):
    time, error, _ = probes_since(model, since)
    return 1e12 * phase_series_jitter(time, error, model.reference.f_ref / 2)


async def tone_gains(loop, tones):
    """Gain from the reference phase to the output phase at each tone."""
    model = loop.model
    amplitude = TONE_DEGREES / 360
    gains = []
    for frequency in tones:
        model.modulate_reference(TONE_DEGREES, frequency)
        begin = model.t
        settle = max(1 / frequency, 1e-6)
        span = max(2 / frequency, 2e-6)
        await loop.run(settle + span)
        time, error, _ = probes_since(model, begin + settle)
        output = error + amplitude * np.sin(2 * np.pi * frequency * (time - begin))
        gains.append(tone_amplitude(time, output, frequency) / amplitude)
        model.reference.rebase(model.t)
    return gains


def rise_time(time, values):
    """10 to 90 % rise time of a step response, smoothed over 0.5 us."""
    width = max(1, int(0.5e-6 / np.mean(np.diff(time))))
    smooth = np.convolve(values, np.ones(width) / width, mode="valid")
    time = time[width - 1:]
    final = np.mean(smooth[-width:])
    if abs(final) < 1e-9:
        raise FigureError("the step response did not move")
    level = smooth / final
    ten = time[np.argmax(level >= 0.1)]
    ninety = time[np.argmax(level >= 0.9)]
    if ninety <= ten:
        raise FigureError("no rise from 10 to 90 %")
    return ninety - ten


# ----------------------------------------------------------------------------
# Cold start, centring, dither, loss and holdover
# ----------------------------------------------------------------------------

@cocotb.test()
async def nominal(dut):
    for f_ref, params in parameter_sets().items():
        try:
            await nominal_at(dut, f_ref, params)
        except FigureError as error:
            failed(f_ref, "nominal", error)


async def nominal_at(dut, f_ref, params):
    loop = await cosim.start_loop(dut, params, seed_of(f_ref, 1000), noise=False)
    model = loop.model
    lock_time, centre = await cosim.run_to_track(loop, COLD_START_LIMIT)
    if math.isinf(lock_time):
        raise FigureError(f"no tracking at {f_ref / 1e9:.2f} GHz within 40 us")
    record(f_ref, cold_start_us=lock_time * 1e6, centre_error_pct=centre)

    begin = model.t
    await loop.run(DITHER_TIME)
    record(f_ref, dither_injection_ps=dither_ps(model, begin))

    cycles, error = await cosim.holdover_error_pct(loop)
    record(f_ref, loss_flag_tracking=cycles, holdover_error_pct=abs(error))


# ----------------------------------------------------------------------------
# Cold start alone, at clocks between two bands
# ----------------------------------------------------------------------------

def state_trace(loop):
    """(time, state, band) at every change of sequencer state or band."""
    trace = []

    def watch(loop, time):
        now = (loop.state["state"], loop.state["band"])
        if not trace or trace[-1][1:] != now:
            trace.append((time, *now))

    loop.watchers.append(watch)
    return trace


@cocotb.test()
async def cold_start(dut):
    for f_ref, params in parameter_sets(cold_start_only=True).items():
        loop = await cosim.start_loop(dut, params, 6000 + round(f_ref / 1e7), noise=False)
        trace = state_trace(loop)
        begin = loop.model.t
        lock_time, centre = await cosim.run_to_track(loop, COLD_START_LIMIT)
        if math.isinf(lock_time):
            failed(f_ref, "cold_start", f"no tracking at {f_ref / 1e9:.3f} GHz within 40 us")
            lock_time = centre = None
        record(f_ref, cold_start_us=None if lock_time is None else lock_time * 1e6,
               cold_centre_error_pct=centre,
               trace=[(round((time - begin) * 1e6, 3), state, band)
                      for time, state, band in trace])


# ----------------------------------------------------------------------------
# Centring at -40 C, tracking to 125 C, tracking step, injection transfer
# ----------------------------------------------------------------------------

@cocotb.test()
async def drift(dut):
    for f_ref, params in parameter_sets().items():
        try:
            await drift_at(dut, f_ref, params)
        except FigureError as error:
            failed(f_ref, "drift", error)


async def track_through_ramp(dut, f_ref, params, seed):
    """Track from the cold end's path delays through a 30 us ramp to the hot end's."""
    loop = await cosim.start_loop(dut, params, seed, noise=False)
    model = loop.model
    model.strobe_shift, model.tap_shift = cosim.path_shifts(params, "cold")
    lock_time, _ = await cosim.run_to_track(loop, COLD_START_LIMIT, settle=1e-6)
    if math.isinf(lock_time):
        raise FigureError(f"no tracking at the cold end's delays, {f_ref / 1e9:.2f} GHz")

    cosim.ramp_paths(model, params, 30e-6)
    await loop.run(34e-6)
    return loop


async def drift_at(dut, f_ref, params):
    loop = await track_through_ramp(dut, f_ref, params, seed_of(f_ref, 2000))
    model = loop.model
    codes = cosim.code_recorder(loop)
    await loop.run(1e-6)
    record(f_ref, drift_error_pct=cosim.centre_error_pct(loop, codes),
           drift_tracking=int(cosim.tracking(loop)))

    # Tracking loop: step the strobe delay and time the locked phase's move
    begin = model.t
    model.strobe_shift += TRACKING_STEP_DEGREES / 360 / (f_ref / 2)
    await loop.run(15e-6)
    time, error, _ = probes_since(model, begin)
    record(f_ref, bandwidth_tracking_mhz=0.35 / rise_time(time, error - error[0]) / 1e6)

    # Injection jitter transfer from small reference phase tones
    gains = await tone_gains(loop, INJECTION_TONES)
    record(f_ref, injection_gains=gains)
    record(f_ref, injection_bandwidth_mhz=bandwidth_3db(INJECTION_TONES, gains) / 1e6)


# ----------------------------------------------------------------------------
# Holdover after tracking through the temperature ramp
# ----------------------------------------------------------------------------

@cocotb.test()
async def holdover_drift(dut):
    for f_ref, params in parameter_sets().items():
        try:
            await holdover_drift_at(dut, f_ref, params)
        except FigureError as error:
            failed(f_ref, "holdover_drift", error)
            record(f_ref, holdover_error_pct=None)


async def holdover_drift_at(dut, f_ref, params):
    """Reference lost after the drift scenario's ramp; the row takes the worse case."""
    loop = await track_through_ramp(dut, f_ref, params, seed_of(f_ref, 5000))
    if not cosim.tracking(loop):
        raise FigureError(f"tracking lost during the ramp at {f_ref / 1e9:.2f} GHz")

    _, error = await cosim.holdover_error_pct(loop)
    error = abs(error)

    # A centred case that gave no figure leaves the row without one
    path = Path(os.environ["SUNQUAD_MODEL_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {}
    centred = results.get(f"{f_ref:.6e}", {}).get("holdover_error_pct")
    record(f_ref, holdover_drift_error_pct=error, holdover_centred_error_pct=centred,
           holdover_error_pct=max(centred, error) if centred is not None else None)


# ----------------------------------------------------------------------------
# Fallback: dither, jitter transfer and loss
# ----------------------------------------------------------------------------

@cocotb.test()
async def fallback(dut):
    for f_ref, params in parameter_sets().items():
        try:
            await fallback_at(dut, f_ref, params)
        except FigureError as error:
            failed(f_ref, "fallback", error)


async def fallback_at(dut, f_ref, params):
    loop = await cosim.start_loop(dut, params, seed_of(f_ref, 3000), noise=False)
    model = loop.model
    band, fine = nearest_codes(f_ref / 2, frequency=model.frequency)
    loop.write(cosim.BAND, band)
    loop.write(cosim.FINE, fine)
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_FALLBACK | cosim.RESTART
               | cosim.ENTRY_TRACKING)

    # The PLL stages run 4 to 5 us from the entry at 0.8 GHz, so the window
    # opens once the logic has left them and reports lock
    settled = await loop.run(FALLBACK_LOCK_LIMIT, until=lambda loop: (
        loop.state["state"] == cosim.STATE_FALLBACK and loop.state["locked"] == 1))
    if not settled:
        raise FigureError(f"fallback at {f_ref / 1e9:.2f} GHz: no lock in the FALLBACK "
                          f"state within {FALLBACK_LOCK_LIMIT * 1e6:.0f} us of the entry "
                          f"(state {loop.state['state']}, locked {loop.state['locked']})")
    begin = model.t
    await loop.run(DITHER_TIME)
    record(f_ref, dither_fallback_ps=dither_ps(model, begin))
    gains = await tone_gains(loop, FALLBACK_TONES)
    record(f_ref, fallback_gains=gains)
    record(f_ref, bandwidth_fallback_mhz=bandwidth_3db(FALLBACK_TONES, gains) / 1e6)
    record(f_ref, loss_flag_fallback=await cosim.loss_flag_cycles(loop),
           fallback_state=loop.state["state"])


# ----------------------------------------------------------------------------
# Loss during the band search
# ----------------------------------------------------------------------------

@cocotb.test()
async def loss_in_search(dut):
    for f_ref, params in parameter_sets().items():
        loop = await cosim.start_loop(dut, params, seed_of(f_ref, 4000), noise=False)
        searching = await loop.run(10e-6, until=lambda loop: loop.state["state"]
                                   == cosim.STATE_SEARCH)
        if not searching:
            failed(f_ref, "loss_in_search", "the band search never started")
            continue
        await loop.run(0.3e-6)
        record(f_ref, loss_flag_search=await cosim.loss_flag_cycles(loop))
