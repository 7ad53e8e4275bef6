# ============================================================================
# cases.py   Self-checking cases of sunquad_ctrl around the model
# ============================================================================

import math
import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge

from model import cosim
from model.figures import lock_offset
from model.params import synthetic, synthetic_frequency

COLD_START_LIMIT = 20e-6
CENTRE_LIMIT = 0.5
LOSS_LIMIT = 8
HOLDOVER_LIMIT = 1.0
DIVIDER_WINDOW = 100e-6

# Band window of the synthetic typical tuning: 0.4 to 0.6 GHz outputs with
# about 10 % to spare at the process corners.
WINDOW_LOW = 5
WINDOW_HIGH = 25


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def report(name, passed, detail):
    print(f"case: {name:<26} {'pass' if passed else 'MISS'}   {detail}", flush=True)
    assert passed, detail


async def start(dut, f_ref, seed, params=None):
    return await cosim.start_loop(dut, params or synthetic(f_ref), seed, f_ref=f_ref)


async def cold_start(loop, settle=2e-6):
    return await cosim.run_to_track(loop, COLD_START_LIMIT, settle=settle)


def watch_low(loop, name):
    """Times of the clk_logic cycles from now on with the output name low."""
    low = []
    loop.watchers.append(lambda loop, time: low.append(time) if not loop.state[name] else None)
    return low


async def cold_start_case(dut, name, f_ref, seed):
    loop = await start(dut, f_ref, seed)
    lock_time, error = await cold_start(loop)
    state = loop.state
    held = state["locked"] == 1 and state["gate_en"] == 1 and state["cal_fail"] == 0
    passed = lock_time <= COLD_START_LIMIT and abs(error) <= CENTRE_LIMIT and held
    report(name, passed, f"track at {lock_time * 1e6:.2f} us, centre error {error:+.3f} %, "
                         f"locked {state['locked']}, gate {state['gate_en']}, "
                         f"cal_fail {state['cal_fail']}")


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

@cocotb.test()
async def cold_start_0g8(dut):
    await cold_start_case(dut, "cold_start_0g8", 0.8e9, 11)


@cocotb.test()
async def cold_start_1g0(dut):
    await cold_start_case(dut, "cold_start_1g0", 1.0e9, 12)


@cocotb.test()
async def cold_start_1g2(dut):
    await cold_start_case(dut, "cold_start_1g2", 1.2e9, 13)


@cocotb.test()
async def cold_start_between_bands(dut):
    middle = math.sqrt(synthetic_frequency(16, 128) * synthetic_frequency(17, 128))
    await cold_start_case(dut, "cold_start_between_bands", 2 * middle, 14)


# ----------------------------------------------------------------------------
# Loss and return of the reference
# ----------------------------------------------------------------------------

@cocotb.test()
async def loss_and_return(dut):
    loop = await start(dut, 1.2e9, 21)
    model = loop.model
    lock_time, _ = await cold_start(loop)
    cycles = await cosim.loss_flag_cycles(loop)
    await loop.run(0.1e-6)
    injection_off = loop.state["inj_en"] == 0
    gate_low = watch_low(loop, "gate_en")
    await loop.run(3e-6)
    gate_held = not gate_low and loop.state["gate_en"] == 1
    loop.watchers.clear()
    model.start_reference(phase_cycles=0.37)
    relock, error = await cold_start(loop)
    passed = (cycles <= LOSS_LIMIT and injection_off and gate_held
              and relock <= COLD_START_LIMIT and abs(error) <= CENTRE_LIMIT)
    report("loss_and_return", passed,
           f"flag after {cycles:.2f} divided cycles, inj_en off {injection_off}, gate held "
           f"{gate_held}, relock {relock * 1e6:.2f} us after return "
           f"(first lock {lock_time * 1e6:.2f} us), centre error {error:+.3f} %")


@cocotb.test()
async def loss_in_band_search(dut):
    # A 0.62 GHz forwarded clock makes the search try the lowest bands
    loop = await start(dut, 0.62e9, 22)
    reached = await loop.run(20e-6, until=lambda loop: loop.state["state"] == cosim.STATE_SEARCH
                             and loop.state["band"] <= 1)
    band = loop.state["band"]
    cycles = await cosim.loss_flag_cycles(loop) if reached else math.inf
    report("loss_in_band_search", reached and cycles <= LOSS_LIMIT,
           f"lost while band {band} was tried, flag after {cycles:.2f} divided cycles")


@cocotb.test()
async def loss_at_half_ratio(dut):
    # Band 0 in manual mode against a 1.2 GHz forwarded clock runs clk_logic at
    # about half the div_ref rate, the slowest the bands allow.
    loop = await start(dut, 1.2e9, 23)
    loop.write(cosim.BAND, 0)
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_MANUAL)
    await loop.run(3e-6)
    ratio = (await loop.read(cosim.RATIO)) & 0xFF
    cycles = await cosim.loss_flag_cycles(loop)
    report("loss_at_half_ratio", ratio <= 17 and cycles <= LOSS_LIMIT,
           f"ratio count {ratio} in 32 strobes, flag after {cycles:.2f} divided cycles")


# ----------------------------------------------------------------------------
# References outside the window and beyond every band
# ----------------------------------------------------------------------------

async def outside_case(dut, name, f_ref, seed, low=WINDOW_LOW, high=WINDOW_HIGH):
    loop = await start(dut, f_ref, seed)
    opened = []

    def watch_gate(loop, time):
        if loop.state["gate_en"]:
            opened.append(time)

    loop.watchers.append(watch_gate)
    loop.write(cosim.WINDOW, cosim.window(low, high))
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_AUTO | cosim.RESTART | cosim.ENTRY_COLD)
    failed = await loop.run(40e-6, until=lambda loop: loop.state["cal_fail"] == 1)
    fail_time = loop.model.t
    cleared = watch_low(loop, "cal_fail")
    await loop.run(2e-6)
    held = not cleared
    passed = failed and held and not opened
    report(name, passed, f"cal_fail {int(failed and held)} from {fail_time * 1e6:.2f} us, "
                         f"band {loop.state['band']}, window {low} to {high}, "
                         f"gate_en high {len(opened)} cycles")


@cocotb.test()
async def outside_window_1g4(dut):
    await outside_case(dut, "outside_window_1g4", 1.4e9, 31)


@cocotb.test()
async def outside_window_0g7(dut):
    await outside_case(dut, "outside_window_0g7", 0.7e9, 32)


# The whole band range is open here, so the failure must come from the count
# at the last band rather than from the window.
@cocotb.test()
async def beyond_every_band_2g0(dut):
    await outside_case(dut, "beyond_every_band_2g0", 2.0e9, 33, low=0, high=31)


@cocotb.test()
async def below_every_band_0g5(dut):
    await outside_case(dut, "below_every_band_0g5", 0.5e9, 34, low=0, high=31)


# ----------------------------------------------------------------------------
# Divider slips during tracking
# ----------------------------------------------------------------------------

async def divider_case(dut, name, counts, seed):
    loop = await start(dut, 1.0e9, seed)
    model = loop.model
    await cold_start(loop)
    await loop.run(1e-6)
    before = loop.state["fine"]
    since = model.t
    model.divider_slip(counts)
    codes = cosim.code_recorder(loop)
    unlocked = watch_low(loop, "locked")
    await loop.run(DIVIDER_WINDOW)
    spread = max(abs(code - before) for code in codes)
    slips = cosim.output_slips(model, since)
    still = cosim.tracking(loop)
    passed = spread <= 2 and slips == 0 and still and not unlocked
    report(name, passed, f"fine within {spread} LSB of {before} over "
                         f"{DIVIDER_WINDOW * 1e6:.0f} us, {slips} output slips, tracking {still}, "
                         f"unlocked {len(unlocked)} cycles")


@cocotb.test()
async def runt_in_tracking(dut):
    await divider_case(dut, "runt_in_tracking", 1, 41)


@cocotb.test()
async def missing_edge_in_tracking(dut):
    await divider_case(dut, "missing_edge_in_tracking", -1, 42)


# ----------------------------------------------------------------------------
# Holdover after drift
# ----------------------------------------------------------------------------

@cocotb.test()
async def holdover_after_path_ramp(dut):
    # Centred at the cold end's strobe and tap delays, tracked while both ramp
    # to the hot end over 30 us, then the reference is lost
    f_ref = 1.0e9
    params = synthetic(f_ref)
    loop = await start(dut, f_ref, 53, params)
    model = loop.model
    model.strobe_shift, model.tap_shift = cosim.path_shifts(params, "cold")
    lock_time, _ = await cold_start(loop, settle=1e-6)

    begin = cosim.ramp_paths(model, params, 30e-6)
    await loop.run(34e-6)
    slips = cosim.output_slips(model, begin)
    followed = loop.state["locked"] == 1 and cosim.tracking(loop)
    cycles, worst = await cosim.holdover_error_pct(loop)
    passed = (lock_time <= COLD_START_LIMIT and abs(worst) <= HOLDOVER_LIMIT
              and cycles <= LOSS_LIMIT and loop.state["gate_en"] == 1 and slips == 0 and followed)
    report("holdover_after_path_ramp", passed,
           f"track at {lock_time * 1e6:.2f} us, {slips} output slips and tracking locked "
           f"{int(followed)} after the ramp, largest error {worst:+.3f} % over 10 us, flag after "
           f"{cycles:.2f} divided cycles, gate {loop.state['gate_en']}")


async def holdover_case(dut, name, seed, fallback):
    loop = await start(dut, 1.0e9, seed)
    model = loop.model
    if fallback:
        loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_FALLBACK | cosim.RESTART
                   | cosim.ENTRY_COLD)
        until = lambda loop: loop.state["state"] == cosim.STATE_FALLBACK and loop.state["locked"]
        await cosim.run_to_track(loop, COLD_START_LIMIT, until=until)
    else:
        await cold_start(loop)

    # The free-running frequency drifts 1.5 % before the reference is lost,
    # slower than the loop can slew: 1 LSB in 64 detections with injection,
    # Ki of 4/256 LSB a detection in fallback.
    begin = model.t
    duration = 150e-6 if fallback else 45e-6
    cosim.ramp(model, "scale", 1.0, 1.015, begin, begin + duration)
    await loop.run(duration + 5e-6)
    slips = cosim.output_slips(model, begin)
    followed = loop.state["locked"] == 1
    cycles, worst = await cosim.holdover_error_pct(loop)
    passed = (abs(worst) <= HOLDOVER_LIMIT and cycles <= LOSS_LIMIT and loop.state["gate_en"] == 1
              and slips == 0 and followed)
    report(name, passed, f"{slips} output slips and locked {int(followed)} after the drift, "
                         f"largest error {worst:+.3f} % over 10 us, flag after {cycles:.2f} "
                         f"divided cycles, gate {loop.state['gate_en']}")


@cocotb.test()
async def holdover_after_drift(dut):
    await holdover_case(dut, "holdover_after_drift", 51, fallback=False)


@cocotb.test()
async def holdover_fallback(dut):
    await holdover_case(dut, "holdover_fallback", 52, fallback=True)


# ----------------------------------------------------------------------------
# Direct proportional path
# ----------------------------------------------------------------------------

@cocotb.test()
async def prop_fallback_and_injection(dut):
    f_ref = 1.0e9
    params = synthetic(f_ref)
    loop = await start(dut, f_ref, 61, params)
    loop.write(cosim.BAND, params["band"])
    loop.write(cosim.FINE, params["fine"])
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_FALLBACK | cosim.RESTART
               | cosim.ENTRY_TRACKING)
    locked = await loop.run(15e-6, until=lambda loop: loop.state["state"]
                            == cosim.STATE_FALLBACK and loop.state["locked"] == 1)

    # prop follows the decisions of the locked fallback loop
    levels = []
    loop.watchers.append(lambda loop, time: levels.append(loop.state["prop"]))
    await loop.run(2e-6)
    loop.watchers.clear()
    toggles = sum(first != second for first, second in zip(levels, levels[1:]))
    high = sum(levels) / max(len(levels), 1)

    # Auto mode at the tracking entry: prop low from inj_en on
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_AUTO | cosim.RESTART | cosim.ENTRY_TRACKING)
    injected = await loop.run(5e-6, until=lambda loop: loop.state["inj_en"] == 1)
    with_injection = []
    loop.watchers.append(lambda loop, time: with_injection.append(loop.state["prop"])
                         if loop.state["inj_en"] else None)
    await loop.run(3e-6)
    loop.watchers.clear()
    held = injected and len(with_injection) > 100 and not any(with_injection)
    passed = locked and toggles >= 20 and 0.3 <= high <= 0.7 and held and loop.model.prop == 0
    report("prop_fallback_and_injection", passed,
           f"fallback locked {int(locked)}, prop toggled {toggles} times in 2 us, high "
           f"{100 * high:.0f} % of cycles; with injection high in {sum(with_injection)} of "
           f"{len(with_injection)} cycles")


# ----------------------------------------------------------------------------
# Cold starts swept across a band gap
# ----------------------------------------------------------------------------

async def sweep_starts(dut, clocks, seed, band_ratio=None):
    """Cold starts at each clock: worst time, worst centre error and the misses."""
    worst_time, worst_error, misses = 0.0, 0.0, []
    for index, f_ref in enumerate(clocks):
        params = synthetic(f_ref, band_ratio=band_ratio) if band_ratio else None
        loop = await start(dut, f_ref, seed + index, params)
        lock_time, error = await cold_start(loop, settle=1e-6)
        worst_time = max(worst_time, lock_time)
        worst_error = max(worst_error, abs(error))
        if lock_time > COLD_START_LIMIT or abs(error) > CENTRE_LIMIT:
            misses.append(f"{f_ref / 1e9:.4f} GHz ({lock_time * 1e6:.2f} us)")
    text = f"worst {worst_time * 1e6:.2f} us and {worst_error:.3f} %"
    return not misses, text + (f", missed at {', '.join(misses)}" if misses else "")


@cocotb.test()
async def band_gap_sweep(dut):
    middle = math.sqrt(synthetic_frequency(20, 128) * synthetic_frequency(21, 128))
    clocks = [2 * middle * (1 + 0.001 * step) for step in range(-5, 6)]
    passed, text = await sweep_starts(dut, clocks, 95)
    report("band_gap_sweep", passed, f"11 starts 0.1 % apart, {text}")


# Bands 4.8 % apart, the widest step of the schematic's tuning at tt in the
# low end of the range, so half a step lies beyond the old check limit of
# 1.76 %. The starts cover the whole gap between bands 12 and 13.
@cocotb.test()
async def wide_band_gap_sweep(dut):
    ratio = 1.048
    low = synthetic_frequency(12, 128, ratio)
    clocks = [2 * low * ratio ** (step / 10) for step in range(11)]
    passed, text = await sweep_starts(dut, clocks, 120, band_ratio=ratio)
    report("wide_band_gap_sweep", passed, f"11 starts across a 4.8 % band gap, {text}")


# ----------------------------------------------------------------------------
# Start entry at injection from a band away from the reset band
# ----------------------------------------------------------------------------

@cocotb.test()
async def entry_three_bands_away(dut):
    # The reference sits three bands above the reset band 16, and the band
    # settles as slowly as the slowest transistor run (129 ns to 0.1 %).
    f_ref = 2 * synthetic_frequency(19, 120)
    params = synthetic(f_ref)
    params["settle_band_s"] = 129e-9
    loop = await start(dut, f_ref, 61, params)
    model = loop.model
    loaded, injected = [], []

    def watch_entry(loop, time):
        if not loaded and loop.state["band"] == params["band"]:
            loaded.append(time)
        if loaded and not injected and loop.state["inj_en"]:
            injected.append((time, model.band_state))

    loop.watchers.append(watch_entry)
    loop.write(cosim.BAND, params["band"])
    loop.write(cosim.FINE, params["fine"])
    loop.write(cosim.TRIM, 128)
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_AUTO | cosim.RESTART
               | cosim.ENTRY_INJECTION)
    lock_time, error = await cold_start(loop)
    loop.watchers.remove(watch_entry)

    wait = await loop.read(cosim.WAIT) & 0xFF
    if injected:
        strobes = (injected[0][0] - loaded[0]) * f_ref / 16
        band_error = 100 * (model.frequency(injected[0][1], params["fine"])
                            / model.frequency(params["band"], params["fine"]) - 1)
    else:
        strobes, band_error = 0.0, math.inf
    state = loop.state
    passed = (params["band"] - 16 == 3 and strobes >= wait and abs(band_error) <= 0.1
              and lock_time <= COLD_START_LIMIT and abs(error) <= CENTRE_LIMIT
              and state["locked"] == 1 and state["gate_en"] == 1)
    report("entry_three_bands_away", passed,
           f"band 16 to {params['band']}, inj_en {strobes:.1f} strobes after the band "
           f"(WAIT {wait}), band error then {band_error:+.3f} %, track at "
           f"{lock_time * 1e6:.2f} us, centre error {error:+.3f} %, locked {state['locked']}")


# ----------------------------------------------------------------------------
# Locked phase away from the detector's zero
# ----------------------------------------------------------------------------

@cocotb.test()
async def locked_phase_offsets(dut):
    f_ref = 1.0e9
    results, misses = [], []
    for lock_range in (1.0, 2.0):
        for degrees in (0, 5, 30, 60):
            params = synthetic(f_ref, lock_hi_pct=lock_range, lock_lo_pct=lock_range)

            # The tap delay puts the injection-locked phase degrees away from
            # the detector's zero with trim at its reset code.
            strobe = params["delay_div16_s"] + params["delay_trim_s"][128]
            params["delay_tap_s"] = strobe + (lock_offset(params) - degrees) / 360 / (f_ref / 2)
            loop = await start(dut, f_ref, 200 + degrees, params)
            await loop.run(0.2e-6)
            start_fine = params["fine"] + round(0.4 * lock_range / 100 / params["fine_step"])
            loop.write(cosim.BAND, params["band"])
            loop.write(cosim.FINE, start_fine)
            loop.write(cosim.TRIM, 128)
            loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_AUTO | cosim.RESTART
                       | cosim.ENTRY_INJECTION)
            lock_time, error = await cold_start(loop)
            results.append(f"{lock_range:.0f} %/{degrees} deg {error:+.3f}")
            if lock_time > COLD_START_LIMIT or abs(error) > CENTRE_LIMIT:
                misses.append(f"{lock_range:.0f} %/{degrees} deg")
    report("locked_phase_offsets", not misses,
           "centre error " + ", ".join(results) + (f"; missed {', '.join(misses)}" if misses else ""))


# ----------------------------------------------------------------------------
# Trim writes on a running strobe
# ----------------------------------------------------------------------------

@cocotb.test()
async def trim_writes_at_many_phases(dut):
    # Manual mode 1 % off the reference with injection off, so clk_logic walks
    # across the strobe and the writes land at every phase of it
    f_ref = 1.0e9
    params = synthetic(f_ref)
    loop = await start(dut, f_ref, 71, params)
    model = loop.model
    period_ps = 16 / f_ref * 1e12
    loop.write(cosim.BAND, params["band"])
    loop.write(cosim.FINE, params["fine"] + round(0.01 / params["fine_step"]))
    loop.write(cosim.CTRL, cosim.ENABLE | cosim.MODE_MANUAL)
    await loop.run(2e-6)

    front = dut.u_front
    edges, requests, rises = [], [], [0]

    async def watch_edges():
        while True:
            await RisingEdge(dut.clk_det)
            rises[0] = get_sim_time("ps")
            await ReadOnly()
            edges.append((rises[0], int(dut.trim.value), int(front.strobe_count.value),
                          int(front.phase_count.value), int(front.quadrant_count.value),
                          int(front.skip_count.value), int(front.primed.value)))

    async def watch_trim():
        while True:
            await dut.trim.value_change
            requests.append(("change", get_sim_time("ps") - rises[0]))

    async def watch_requests():
        while True:
            await dut.u_trim.held.value_change
            requests.append(("request", (get_sim_time("ps") - rises[0]) / period_ps))

    tasks = [cocotb.start_soon(watch()) for watch in (watch_edges, watch_trim, watch_requests)]
    rng = random.Random(71)
    writes, readbacks, latency = 120, [], 0.0
    for index in range(writes):
        code = rng.randrange(256)
        if code == loop.state["trim"]:
            code ^= 1
        loop.write(cosim.TRIM, code)
        written = model.t
        await loop.run(1e-6, until=lambda loop: loop.state["trim"] == code)
        latency = max(latency, (model.t - written) * f_ref / 16)

        # The readback follows once the acknowledge is back on clk_logic
        cycles = loop.cycles
        await loop.run(1e-6, until=lambda loop: loop.cycles - cycles >= 3)
        readback = (await loop.read(cosim.RATIO)) >> 8
        readbacks.append(readback == code == loop.state["trim"])
        await loop.run((index % 5) * 16 / f_ref)
    await loop.run(0.2e-6)
    for task in tasks:
        task.cancel()

    changes = [offset for kind, offset in requests if kind == "change"]
    off_edge = sum(offset != 0 for offset in changes)
    bins = {int(8 * (phase % 1.0)) for kind, phase in requests if kind == "request"}
    used = 0
    for before, changed, after in zip(edges, edges[1:], edges[2:]):
        if changed[1] != before[1]:
            counted = after[3:6] != changed[3:6] or after[6] != 0
            counted = counted or after[2] != (changed[2] + 1) % 16
            used += counted
    passed = (len(changes) == writes and off_edge == 0 and len(bins) == 8 and used == 0
              and all(readbacks))
    report("trim_writes_at_many_phases", passed,
           f"{writes} writes, {len(changes)} trim changes, {off_edge} off a clk_det rise, "
           f"requests in {len(bins)} of 8 strobe phases, {used} detections after a change "
           f"counted, readback {sum(readbacks)} of {writes} in force, trim out {latency:.1f} "
           f"strobes after a write at most")
