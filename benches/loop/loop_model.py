# ============================================================================
# loop_model.py   Model run of the loop start, logic under cocotb
# ============================================================================

import json
import os
from pathlib import Path

import cocotb

from model.analog import AnalogModel
from model.cosim import (BAND, CTRL, DECIM, ENABLE, ENTRY_TRACKING, FINE, MODE_AUTO,
                         RESTART, TRIM, WAIT, Loop)


@cocotb.test()
async def phase_step(dut):
    start = json.loads(Path(os.environ["SUNQUAD_LOOP_START"]).read_text())
    params = start["params"]
    band, fine, trim = params["band"], params["fine"], start["trim"]

    # noiseless, as the transient it is compared with
    model = AnalogModel(params, seed=1, noise=False, f_ref=start["f_ref"], start_phase=0.0)
    loop = Loop(dut, model)
    await loop.reset()

    # The host's registers and start entry 2, as on the transistors
    loop.write(BAND, band)
    loop.write(FINE, fine)
    loop.write(TRIM, trim)
    loop.write(DECIM, start["decim"])
    loop.write(WAIT, start["wait"])
    loop.write(CTRL, ENABLE | MODE_AUTO | RESTART | ENTRY_TRACKING)
    if not await loop.run(2e-6, until=lambda loop: loop.state["inj_en"] == 1):
        raise AssertionError("inj_en never rose after the start entry")

    # The model's band lag is one exponential, which does not follow the band
    # chain's overshoot, so the comparison starts from settled codes, as the
    # transistors' free-running error before injection shows.
    model.band_state, model.fine_state = float(band), float(fine)

    # Phase step as inj_en rises
    error = 360.0 * (model.theta - model.reference.phase(model.t) / 2)
    model.step_reference_phase((error - start["start_phase_deg"]) % 180.0)
    step_time = model.t
    placed = 360.0 * (model.theta - model.reference.phase(model.t) / 2)

    codes = []
    loop.watchers.append(lambda loop, time: codes.append((time - step_time,
                                                          loop.state["fine"])))
    model.probe_time.clear()
    model.probe_error.clear()
    await loop.run(start["duration_s"])

    Path(os.environ["SUNQUAD_LOOP_RESULT"]).write_text(json.dumps({
        "time_s": [0.0] + [time - step_time for time in model.probe_time],
        "phase_deg": [placed] + [360.0 * error for error in model.probe_error],
        "fine": codes,
        "state": loop.state["state"],
    }))
