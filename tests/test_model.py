# ============================================================================
# test_model.py   Edge-by-edge model against known answers
# ============================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from model import params as parameters
from model.analog import CLK_DET_FALL, CLK_LOGIC, AnalogModel
from model.figures import holds_lock, lock_offset, locking_range
from model.params import ParameterError

CASES = Path(__file__).resolve().parent / "cases"


def unequal_set():
    return parameters.synthetic(1.0e9, lock_hi_pct=1.6, lock_lo_pct=2.4)


# ----------------------------------------------------------------------------
# Locking range from a synthetic phase response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side, sign", [("hi", 1), ("lo", -1)])
def test_lock_just_inside_slip_just_outside(side, sign):
    params = unequal_set()
    bound = params[f"lock_range_{side}_pct"] / 100
    assert holds_lock(params, sign * 0.97 * bound)
    assert not holds_lock(params, sign * 1.03 * bound)


def test_locking_range_sides_are_not_swapped():
    hi, lo = locking_range(unequal_set())
    assert hi == pytest.approx(1.6, rel=0.02)
    assert lo == pytest.approx(2.4, rel=0.02)


def test_phase_response_peaks_give_the_bound():
    params = unequal_set()
    shifts = params["prc_shift_deg"]
    assert 100 * 2 * max(shifts) / 360 == pytest.approx(params["lock_range_lo_pct"])
    assert 100 * 2 * -min(shifts) / 360 == pytest.approx(params["lock_range_hi_pct"])


@pytest.mark.parametrize("shift", [0.0, 35.0])
def test_centred_lock_sits_at_the_falling_zero(shift):
    params = parameters.synthetic(1.0e9)
    offsets = [(offset + shift) % 180 for offset in params["prc_offset_deg"]]
    order = sorted(range(len(offsets)), key=offsets.__getitem__)
    params["prc_offset_deg"] = [offsets[index] for index in order]
    params["prc_shift_deg"] = [params["prc_shift_deg"][index] for index in order]
    params = parameters.check(params)
    assert lock_offset(params) == pytest.approx(90.0 + shift, abs=0.5)

    model = AnalogModel(params, seed=4, noise=False)
    model.scale = params["f_ref"] / 2 / params["f_free"]
    model.inj_en = 1
    model.run_until(2e-6)
    assert (360 * model.theta_at(model.last_ref_edge)) % 180 == pytest.approx(90.0 + shift, abs=1.0)


# ----------------------------------------------------------------------------
# Free running: frequency, dividers and I/Q order
# ----------------------------------------------------------------------------

def free_running_events(detune, duration):
    params = parameters.synthetic(1.0e9)
    model = AnalogModel(params, seed=5, noise=False)
    model.scale = 1 + detune
    rises, decisions = [], []
    while model.t < duration:
        time, kind, value = model.next_event()
        if kind == CLK_LOGIC and value == 1:
            rises.append(time)
        if kind == CLK_DET_FALL:
            decisions.append(value)
    return params, model, rises, decisions


def test_free_running_frequency_and_divider():
    params, model, rises, _ = free_running_events(0.01, 4e-6)
    expected = params["f_free"] * 1.01
    measured = (model.probe_error[-1] - model.probe_error[0]) / (
        model.probe_time[-1] - model.probe_time[0]) + params["f_ref"] / 2
    assert measured == pytest.approx(expected, rel=1e-6)
    clk_logic = (len(rises) - 1) / (rises[-1] - rises[0])
    assert clk_logic == pytest.approx(expected / 8, rel=2e-3)


QUADRANT_ORDER = [(1, 0), (1, 1), (0, 1), (0, 0)]


@pytest.mark.parametrize("detune, direction", [(0.02, 1), (-0.02, -1)])
def test_quadrants_advance_in_iq_order(detune, direction):
    _, _, _, decisions = free_running_events(detune, 3e-6)
    steps = [(QUADRANT_ORDER.index(b) - QUADRANT_ORDER.index(a)) % 4
             for a, b in zip(decisions, decisions[1:])]
    forward = steps.count(1)
    backward = steps.count(3)
    assert len(decisions) > 100
    if direction > 0:
        assert forward > 20 and backward == 0
    else:
        assert backward > 20 and forward == 0


def test_strobe_runs_at_a_sixteenth_of_the_reference():
    params = parameters.synthetic(1.2e9)
    model = AnalogModel(params, seed=2, noise=False)
    strobes = []
    while model.t < 2e-6:
        time, kind, _ = model.next_event()
        if kind == CLK_DET_FALL:
            strobes.append(time)
    rate = (len(strobes) - 1) / (strobes[-1] - strobes[0])
    assert rate == pytest.approx(1.2e9 / 16, rel=1e-6)


# ----------------------------------------------------------------------------
# Proportional tails
# ----------------------------------------------------------------------------

def prop_phase(switch_at, told_at, stop=2e-6):
    """Phase gained by prop high from switch_at, told to the model at told_at."""
    params = parameters.synthetic(1.0e9)
    model = AnalogModel(params, seed=3, noise=False)
    model.run_until(told_at)
    model.set_prop(1, switch_at)
    model.run_until(stop)
    return params, model.theta - model.frequency() * model.t


@pytest.mark.parametrize("told_at", [0.3e-6, 0.5e-6, 0.7e-6])
def test_prop_steps_the_frequency_from_its_switch_time(told_at):
    params, gained = prop_phase(0.5e-6, told_at)
    _, start = prop_phase(2e-6, 0.0)
    expected = params["prop_step"] * params["f_free"] * 1.5e-6
    assert gained - start == pytest.approx(expected, rel=1e-6)


def test_prop_without_a_step_fails():
    params = parameters.synthetic(1.0e9)
    del params["prop_step"]
    model = AnalogModel(params, seed=3, noise=False)
    with pytest.raises(ValueError):
        model.set_prop(1, 0.0)


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def test_synthetic_set_is_accepted_and_centred():
    for f_ref in (0.8e9, 1.0e9, 1.2e9):
        params = parameters.synthetic(f_ref)
        assert abs(params["f_free"] / (f_ref / 2) - 1) < params["fine_step"]


@pytest.mark.parametrize("key", ["f_free", "prc_shift_deg", "delay_trim_s", "drift", "noise",
                                 "band", "f_table"])
def test_missing_key_fails(key):
    params = parameters.synthetic(1.0e9)
    del params[key]
    with pytest.raises(ParameterError):
        parameters.check(params)


@pytest.mark.parametrize("key, value", [
    ("f_free", "fast"),
    ("f_free", math.nan),
    ("band", 40),
    ("band", 3.5),
    ("prc_shift_deg", [1.0, 2.0]),
    ("prc_offset_deg", list(range(36, 0, -1))),
    ("delay_trim_s", [1e-10] * 100),
    ("f_table", [(16, 128)]),
])
def test_garbled_value_fails(key, value):
    params = parameters.synthetic(1.0e9)
    params[key] = value
    with pytest.raises(ParameterError):
        parameters.check(params)


def test_garbled_noise_fails():
    params = parameters.synthetic(1.0e9)
    params["noise"] = copy.deepcopy(params["noise"])
    params["noise"]["total"] = params["noise"]["total"][:-1]
    with pytest.raises(ParameterError):
        parameters.check(params)


def test_garbled_file_fails():
    with pytest.raises(ParameterError):
        parameters.load(CASES / "model_params_garbled.json")


def test_stored_set_reads_back():
    data = json.loads((CASES / "model_params_tt_1g0.json").read_text())
    checked = parameters.load(CASES / "model_params_tt_1g0.json")
    assert checked["band"] == data["band"]
    assert checked["lock_range_pct"] == pytest.approx(2.2)


@pytest.mark.parametrize("counts", [1, -1])
def test_divider_slip_moves_the_strobe_by_one_reference_period(counts):
    params = parameters.synthetic(1.0e9)
    model = AnalogModel(params, seed=6, noise=False)
    strobes = []
    while len(strobes) < 12:
        time, kind, _ = model.next_event()
        if kind == CLK_DET_FALL:
            strobes.append(time)
            if len(strobes) == 6:
                model.divider_slip(counts)
    steps = [b - a for a, b in zip(strobes, strobes[1:])]
    period = 16 / params["f_ref"]
    assert sum(abs(step - period) > 1e-13 for step in steps) == 1
    moved = [step - period for step in steps if abs(step - period) > 1e-13][0]
    assert moved == pytest.approx(-counts / params["f_ref"], abs=1e-13)


# ----------------------------------------------------------------------------
# Code survey of the block runs on a known tuning law
# ----------------------------------------------------------------------------

def uneven_tuning(band, fine):
    """Band step rising from 2.4 % at band 0 to 3.2 % at band 31, fine step 0.05 %."""
    level = 0.3e9 * math.prod(1.024 + 0.008 * code / 31 for code in range(band))
    return level * (1 + 5e-4 * (fine - 128))


def exact_band(target):
    levels = [math.log(uneven_tuning(band, 128)) for band in range(32)]
    goal = math.log(target)
    band = max(code for code in range(31) if levels[code] <= goal)
    return band + (goal - levels[band]) / (levels[band + 1] - levels[band])


# Free-running frequency at fixed codes, 125 C against 27 C
HOT_RATIO = 1.3


@pytest.fixture
def tuning(monkeypatch):
    from model import blocks

    runs = []

    def free_running(setup, band, fine, guess, temp=None, **options):
        runs.append((band, fine) if temp is None else (band, fine, temp))
        ratio = 1.0 if temp is None else HOT_RATIO ** ((temp - 27) / 98)
        return uneven_tuning(band, fine) * ratio, {}

    monkeypatch.setattr(blocks, "free_running", free_running)
    survey = blocks.Tuning({})
    survey.runs = runs
    return survey


def test_survey_finds_a_band_near_every_target(tuning):
    from model import blocks

    bands = tuning.survey([0.4e9, 0.5e9, 0.6e9])
    for target, band in bands.items():
        assert abs(band - exact_band(target)) <= blocks.SURVEY_SLACK
    assert len(tuning.runs) <= 7
    for band in bands.values():
        assert tuning.fine_step(band) == pytest.approx(5e-4, rel=0.03)


@pytest.mark.parametrize("target", [0.41e9, 0.55e9, 0.70e9])
def test_search_lands_within_the_fine_tolerance(tuning, target):
    from model import blocks

    band, fine = tuning.search(target)
    assert abs(uneven_tuning(band, fine) / target - 1) < blocks.FINE_TOLERANCE
    assert (band, fine) in tuning.runs


# ----------------------------------------------------------------------------
# Parameter set for a cold start between two bands
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [0.41e9, 0.4237e9, 0.55e9])
def test_cold_start_set_is_exact_at_both_bracketing_bands(tuning, monkeypatch, target):
    from model import blocks
    from model.analog import tuning_table

    offsets, shifts = parameters.phase_response(2.0, 2.0)
    response = {"prc_offset_deg": offsets, "prc_shift_deg": shifts, "lock_range_pct": 2.0,
                "lock_range_hi_pct": 2.0, "lock_range_lo_pct": 2.0}
    monkeypatch.setattr(blocks, "prop_step", lambda *args: 6e-4)
    monkeypatch.setattr(blocks, "phase_response", lambda *args: (None, response))
    tuning.survey([0.4e9, 0.5e9, 0.6e9])
    main = {1.2e9: {"noise": {"total": [-100.0, -120.0]}}}

    params = blocks.cold_start_set({}, tuning, "tt", 2 * target, main)
    below = max(band for band in range(32) if uneven_tuning(band, 128) <= target)
    table = tuning_table(params)
    for band in (below, below + 1):
        assert math.exp(table[band][128]) == pytest.approx(uneven_tuning(band, 128), rel=1e-9)
    assert params["cold_start_only"] and params["noise"] == main[1.2e9]["noise"]


# ----------------------------------------------------------------------------
# Code search away from the corner's temperature
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [125, -40])
def test_search_at_temperature_lands_within_its_tolerance(tuning, temp):
    from model import blocks

    tuning.survey([0.4e9, 0.5e9, 0.6e9])
    codes, frequency, runs = tuning.codes_at(0.6e9, temp, 27)
    ratio = HOT_RATIO ** ((temp - 27) / 98)
    assert frequency == pytest.approx(uneven_tuning(*codes) * ratio)
    assert abs(frequency / 0.6e9 - 1) < blocks.TEMP_TOLERANCE
    assert len(runs) <= 3
    assert all(len(run) == 2 for run in tuning.runs if run[:2] in tuning.points)


def test_search_at_temperature_moves_the_right_way(tuning):
    tuning.survey([0.4e9, 0.5e9, 0.6e9])
    hot, _, _ = tuning.codes_at(0.6e9, 125, 27)
    cold, _, _ = tuning.codes_at(0.6e9, -40, 27)
    corner = tuning.codes_for(0.6e9)
    assert hot[0] < corner[0] < cold[0]


@pytest.mark.parametrize("target, end", [(0.2e9, (0, 0)), (1.5e9, (31, 255))])
def test_target_beyond_the_codes_at_temperature_gives_none(tuning, target, end):
    tuning.survey([0.4e9, 0.5e9, 0.6e9])
    codes, frequency, runs = tuning.codes_at(target, 125, 27)
    assert codes is None
    assert list(runs)[-1] == end
    assert frequency == pytest.approx(uneven_tuning(*end) * HOT_RATIO)


def test_stopped_oscillator_at_temperature_fails(tuning, monkeypatch):
    from model import blocks

    tuning.survey([0.4e9, 0.5e9, 0.6e9])

    def stopped(setup, band, fine, guess, temp=None, **options):
        raise blocks.BenchError(f"free-running run at band {band} fine {fine}, {temp} C: "
                                "the oscillator did not start")

    monkeypatch.setattr(blocks, "free_running", stopped)
    with pytest.raises(blocks.BenchError, match="did not start"):
        tuning.codes_at(0.6e9, 125, 27)


def test_drift_span_defaults_to_the_whole_range_and_rejects_a_reversed_one():
    params = parameters.synthetic(1.0e9)
    assert (params["drift"]["temp_cold_c"], params["drift"]["temp_hot_c"]) == (-40.0, 125.0)
    params["drift"] = dict(params["drift"], temp_cold_c=125.0, temp_hot_c=27.0)
    with pytest.raises(ParameterError):
        parameters.check(params)
    params["drift"] = dict(params["drift"], temp_cold_c="cold")
    with pytest.raises(ParameterError):
        parameters.check(params)
