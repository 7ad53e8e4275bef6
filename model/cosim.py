# ============================================================================
# cosim.py   sunquad_ctrl under cocotb, closed around the model
# ============================================================================

import math
from collections import deque

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from model.analog import CLK_DET_FALL, CLK_DET_RISE, CLK_LOGIC, PROP_DELAY, AnalogModel
from model.figures import count_slips

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CTRL = 0
BAND = 1
FINE = 2
TRIM = 3
KP = 4
KI = 5
DECIM = 6
LOSS = 7
STATUS = 8
CODE = 9
COUNT = 10
LOOP = 11
WINDOW = 12
WAIT = 13
EDGES = 14
RATIO = 15

ENABLE = 0x01
MODE_AUTO = 0 << 1
MODE_FALLBACK = 1 << 1
MODE_MANUAL = 2 << 1
RESTART = 0x08
ENTRY_COLD = 0 << 4
ENTRY_INJECTION = 1 << 4
ENTRY_TRACKING = 2 << 4
MANUAL_INJ = 0x40
MANUAL_GATE = 0x80
PROP_OFF = 0x100

STATE_SEARCH = 2
STATE_TRACK = 10
STATE_FALLBACK = 11
STATE_HOLD = 12
STATE_FAIL = 13


def window(low, high):
    return (high << 8) | low


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

class Loop:
    """Steps the model and hands its clock and detector edges to the logic.

    Model time 0 is the simulation time at which the loop is made. After
    every clk_logic rising edge the logic's outputs are read in the ReadOnly
    phase and given to the model, which has stopped at that edge.
    """

    OUTPUTS = ("band", "fine", "trim", "inj_en", "gate_en", "prop", "locked", "ref_lost",
               "cal_fail")

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.base = round(get_sim_time("ps"))
        self.now = self.base
        self.read_only = False
        self.pending = None
        self.writes = deque()
        self.watchers = []
        self.state = dict({name: 0 for name in self.OUTPUTS}, status=0, state=0)
        self.cycles = 0
        self.reads = {}

    def write(self, address, value):
        self.writes.append((address, value))

    # ------------------------------------------------------------------------
    # Event loop
    # ------------------------------------------------------------------------

    async def run(self, duration, until=None):
        """Run for duration seconds of model time, or until until(loop) is true."""
        stop = self.model.t + duration
        while True:
            if self.pending is None:
                self.pending = self.model.next_event()
            time, kind, value = self.pending
            if time > stop:
                return False
            self.pending = None
            await self._apply(time, kind, value)
            if until is not None and kind == CLK_LOGIC and value == 1 and until(self):
                return True

    async def _apply(self, time, kind, value):
        dut = self.dut
        ps = self.base + round(time * 1e12)
        if self.read_only and ps <= self.now:
            ps = self.now + 1
        if ps > self.now:
            await Timer(ps - self.now, unit="ps")
            self.now = ps
            self.read_only = False

        if kind == CLK_LOGIC:
            if value == 0:
                self._register_port()
            dut.clk_logic.value = value
            if value == 1:
                await ReadOnly()
                self.read_only = True
                self._outputs(time)
        elif kind == CLK_DET_RISE:
            dut.clk_det.value = 1
            await ReadOnly()
            self.read_only = True
            self.model.set_prop(int(dut.prop.value), time + PROP_DELAY)
        elif kind == CLK_DET_FALL:
            # trim changes on the rising edge of clk_det, so the strobe after
            # it takes the new code even before the next clk_logic edge
            self.model.trim = int(dut.trim.value)
            dut.bb_i.value, dut.bb_q.value = value
            dut.clk_det.value = 0

    def _register_port(self):
        dut = self.dut
        if self.writes:
            address, value = self.writes.popleft()
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0
            dut.reg_addr.value = next(iter(self.reads), STATUS)

    def _outputs(self, time):
        dut = self.dut
        state = self.state
        for name in self.OUTPUTS:
            state[name] = int(getattr(dut, name).value)
        self.cycles += 1

        # The register port rests on STATUS unless a read is asked for
        if not int(dut.reg_write.value):
            address = int(dut.reg_addr.value)
            value = int(dut.reg_rdata.value)
            if address == STATUS:
                state["status"] = value
                state["state"] = (value >> 8) & 0xF
            elif address in self.reads:
                self.reads[address] = value

        self.model.set_codes(state["band"], state["fine"], state["trim"], state["inj_en"],
                             state["gate_en"])
        self.model.set_prop(state["prop"], time)
        for watcher in self.watchers:
            watcher(self, time)

    # ------------------------------------------------------------------------
    # Reset and registers
    # ------------------------------------------------------------------------

    async def writable(self):
        """Leave the ReadOnly phase so that the bench may drive the logic."""
        if self.read_only:
            await Timer(1, unit="ps")
            self.now += 1
            self.read_only = False

    async def reset(self, cycles=4):
        """Hold rst_n low for some clk_logic cycles with the clocks running."""
        dut = self.dut

        # A loop made after another one may start inside its ReadOnly phase
        await Timer(1, unit="ps")
        self.now += 1
        self.read_only = False
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.bb_i.value = 0
        dut.bb_q.value = 0
        start = self.cycles
        await self.run(1e-6, until=lambda loop: loop.cycles - start >= cycles)
        await self.writable()
        dut.rst_n.value = 1
        release = self.model.t

        # Writes before the reset synchroniser releases are lost
        start = self.cycles
        await self.run(1e-6, until=lambda loop: loop.cycles - start >= 3)
        return release

    async def read(self, address, timeout=1e-6):
        if address == STATUS:
            raise ValueError("STATUS is read on every cycle, see state")
        self.reads = {address: None}
        await self.run(timeout, until=lambda loop: loop.reads.get(address) is not None)
        value = self.reads.pop(address)
        if value is None:
            raise RuntimeError(f"register {address} was not read back")
        return value

    async def settle_writes(self, timeout=2e-6):
        await self.run(timeout, until=lambda loop: not loop.writes)
        await self.run(timeout, until=lambda loop: True)


# ----------------------------------------------------------------------------
# Steps shared by the logic bench and the model bench
# ----------------------------------------------------------------------------

async def start_loop(dut, params, seed, f_ref=None, noise=True):
    """A fresh model around the logic, reset with the codes at reset values."""
    model = AnalogModel(params, seed=seed, f_ref=f_ref, noise=noise)
    model.band_state, model.fine_state = 16.0, 128.0
    model.band, model.fine = 16, 128
    loop = Loop(dut, model)
    await loop.reset()
    return loop


def tracking(loop):
    return loop.state["state"] == STATE_TRACK


def code_recorder(loop, name="fine"):
    codes = []
    loop.watchers.append(lambda loop, time: codes.append(loop.state[name]))
    return codes


def centre_error_pct(loop, codes):
    """Free-running frequency at the mean fine code against f_ref/2, %."""
    model = loop.model
    fine = sum(codes) / len(codes)
    return 100 * (model.frequency(loop.state["band"], fine) / (model.reference.f_ref / 2) - 1)


async def run_to_track(loop, limit, settle=2e-6, average=1e-6, until=tracking):
    """Run to tracking, settle, then average the fine code.

    Returns the time to tracking and the centre error in %, or infinities
    when tracking is not reached within twice the limit.
    """
    start = loop.model.t
    if not await loop.run(2 * limit, until=until):
        return math.inf, math.inf
    lock_time = loop.model.t - start
    await loop.run(settle)
    codes = code_recorder(loop)
    await loop.run(average)
    loop.watchers.remove(loop.watchers[-1])
    return lock_time, centre_error_pct(loop, codes)


async def loss_flag_cycles(loop, timeout=2e-6):
    """Stop the reference; divided cycles from its last edge to ref_lost."""
    model = loop.model
    model.stop_reference()
    last = model.last_ref_edge
    await loop.run(timeout, until=lambda loop: loop.state["ref_lost"] == 1)
    if not loop.state["ref_lost"]:
        return math.inf
    return (model.t - last) * model.reference.f_ref / 16


def ramp(model, name, start, stop, begin, end, steps=200):
    """Move a model attribute linearly from start to stop in steps."""
    for index in range(steps + 1):
        value = start + (stop - start) * index / steps
        model.at(begin + (end - begin) * index / steps,
                 lambda model, value=value: setattr(model, name, value))


def path_shifts(params, end):
    """Strobe and tap shifts of the drift scenario's cold or hot end."""
    drift = params["drift"]
    strobe = params["delay_div16_s"] + params["delay_trim_s"][128]
    return drift[f"strobe_{end}_s"] - strobe, drift[f"tap_{end}_s"] - params["delay_tap_s"]


def ramp_paths(model, params, duration):
    """Ramp both path shifts from where they stand to the hot end's."""
    strobe, tap = path_shifts(params, "hot")
    begin = model.t
    ramp(model, "strobe_shift", model.strobe_shift, strobe, begin, begin + duration)
    ramp(model, "tap_shift", model.tap_shift, tap, begin, begin + duration)
    return begin


async def holdover_error_pct(loop, duration=10e-6):
    """Loss flag, then the largest frequency error over the holdover, signed."""
    cycles = await loss_flag_cycles(loop)
    model = loop.model
    lost = model.t
    await loop.run(duration)
    nominal = model.reference.f_ref / 2
    errors = [100 * (frequency / nominal - 1)
              for time, frequency in zip(model.probe_time, model.probe_frequency) if time >= lost]
    return cycles, max(errors, key=abs)


def output_slips(model, since):
    errors = [error for time, error in zip(model.probe_time, model.probe_error) if time >= since]
    return count_slips(errors) if len(errors) > 1 else 0
