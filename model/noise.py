# ============================================================================
# noise.py   Oscillator phase noise from kicks and .noise
# ============================================================================

import numpy as np

from model import blocks
from sunquad import measure, noise as kicks
from sunquad.spice import BenchError

OFFSETS        = np.geomspace(1e4, 1e9, 21)

# charge kicks for the ISF
ISF_NODES      = ["osc_ip", "xilo.si_p", "xilo.tail_i"]
ISF_KICKS      = 10         # a node, 30 in one transient
ISF_CHARGE     = 1e-15      # C, a few % of the timing capacitor's swing
ISF_WIDTH      = 20e-12
ISF_SPACING    = 1          # whole output cycles between kicks
ISF_START      = 5e-9
ISF_GUARD      = 0.5
ISF_STEPS      = 100        # trap steps an output cycle

# operating points along the cycle for .noise
INSTANTS       = blocks.CYCLE_POINTS   # a multiple of 4, so half and quarter periods fall on the grid
NOISE_POINTS   = (1e5, 1e7, 1e9)
CORE_NODES     = blocks.CORE_NODES
SENSES         = {"osc_ip": "osc_ip", "tail_i": "xilo.tail_i"}
PROBE          = 1e3        # ohm in series with each held bias line
BOLTZMANN      = 1.380649e-23

# I-stage devices on the p side: source name, drain node, source node; the n
# side repeats them half a period later and the Q stage a quarter later
STAGE_DEVICES = {
    "xmload_ip":  ("loads", "osc_ip", None),
    "xmlatch_ip": ("loads", "osc_ip", None),
    "xmpull_ip":  ("loads", "osc_ip", None),
    "xmrlx_ip":   ("relaxation_pair", "osc_ip", "si_p"),
    "xmsteer_ip": ("steering", "si_p", "tail_i"),
}
TAIL_DEVICES = {
    "xmband_i":   "band_tail",
    "xmfine_i":   "fine_tail",
    "xminj_p":    "injector",
}
SENSE_OF_NODE = {"osc_ip": "osc_ip", "si_p": "tail_i"}

# Held off in the deck, as prop rests low while injection holds the lock; in
# fallback a 30 nA tail switched half the time adds nothing that shows.
PROP_DEVICES = ("xilo.xmprop_", "xilo.xmpsw_", "xilo.xmpref", "xilo.xmpmirror",
                "xilo.xmpnref")

# A device that no group names may carry at most this share of a sense's
# noise, so a new device in the cell cannot drop out of the estimate unseen.
UNNAMED_SHARE = 0.01

# devices outside the core reach both tails together
COMMON_GROUPS = {"xilo.xmbias": "injector", "xilo.xmmirror": "injector",
                 "xilo.xmpbias": "injector", "xilo.xminj_tail": "injector",
                 "xilo.xmrep": "injector", "xilo.xrcm": "injector",
                 "xilo.xrg_": "injector", "xilo.xmtie": "injector"}


# ----------------------------------------------------------------------------
# ISF from charge kicks
# ----------------------------------------------------------------------------

def isf_run(setup, params, bias):
    """ISF of the core nodes from small charge kicks in one transient.

    The ilo and converter run alone, their bias inputs held at the operating
    point of the block run at the same codes, because the kicks need a long,
    finely stepped run and the bias DAC triples its cost. Its noise is taken
    from the .noise runs instead.
    """
    f_free = params["f_free"]
    period = 1.0 / f_free
    vdd = setup["vdd"]
    count = ISF_KICKS * len(ISF_NODES)
    spacing = (ISF_SPACING + 0.618) * period
    starts = [ISF_START + index * spacing for index in range(count)]
    stop = starts[-1] + (ISF_SPACING + 0.5) * period
    current = ISF_CHARGE / ISF_WIDTH
    edge = 2e-12

    sources = []
    for slot, node in enumerate(ISF_NODES):
        points = ["0 0"]
        for start in starts[slot::len(ISF_NODES)]:
            points += [f"{start:.6e} 0", f"{start + edge:.6e} {current:.4g}",
                       f"{start + ISF_WIDTH - edge:.6e} {current:.4g}",
                       f"{start + ISF_WIDTH:.6e} 0"]
        sources.append(f"ikick{slot} 0 {node} pwl({' '.join(points)})")

    held = "\n".join(f"vhold_{name} {name} 0 {bias[f'v({name})']:.6f}"
                     for name in ("v_band", "v_fine", "ibias_inj", "rx_p", "rx_n"))
    body = f"""vdd vdd 0 {vdd}
vinj inj_en 0 0
{held}
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter
{chr(10).join(sources)}
{blocks.start_kick(vdd)}"""
    text = blocks.deck(setup, "ISF of the oscillator core from charge kicks", body)
    text += blocks.control(stop, period / ISF_STEPS, ["v(osc_ip)", "v(osc_in)"])
    wave = blocks.simulate(setup, "isf", text)

    what = "ISF run"
    output = blocks.differential(wave, "osc_ip", "osc_in")
    edges = blocks._measured(what, measure.crossings, wave.time, output, 0.0, "both",
                             start=ISF_START - 3 * period)
    rising = blocks._measured(what, measure.crossings, wave.time, output, 0.0, "rising",
                              start=ISF_START - 3 * period)
    edges = edges[edges >= rising[0]]
    windows = [(start, start + ISF_WIDTH) for start in starts]
    phase, shift = blocks._measured(what, kicks.kick_shifts, edges, windows,
                                    guard=ISF_GUARD * period)
    sensitivity = np.radians(shift) / ISF_CHARGE
    curves = {}
    for slot, node in enumerate(ISF_NODES):
        span = 180.0 if node.endswith("tail_i") else 360.0
        curves[node] = kicks.response_curve(phase[slot::len(ISF_NODES)],
                                            sensitivity[slot::len(ISF_NODES)], span)
    return curves


def isf_at(curves, node, phase_deg):
    """ISF of a node of the I stage at output phases, rad/C."""
    phase = np.asarray(phase_deg, dtype=float)
    if node in ("osc_in", "si_n"):
        node, phase = {"osc_in": "osc_ip", "si_n": "si_p"}[node], phase + 180.0
    key = {"osc_ip": "osc_ip", "si_p": "xilo.si_p", "tail_i": "xilo.tail_i"}[node]
    sample, value = curves[key]
    span = 180.0 if key.endswith("tail_i") else 360.0
    return np.interp(np.mod(phase, span), sample, value, period=span)


# ----------------------------------------------------------------------------
# Device noise at operating points along the cycle
# ----------------------------------------------------------------------------

def held_core(instants):
    """Core nodes held at the first instant, with current senses."""
    lines = []
    for node in CORE_NODES:
        name = node.replace("xilo.", "")
        lines.append(f"vhold_{name} {node} 0 {instants[node][0]:.6f}")
    for label, node in SENSES.items():
        lines.append(f"hsense_{label} sense_{label} 0 vhold_{node.replace('xilo.', '')} 1")
    return "\n".join(lines)


def noise_deck(setup, bias, instants):
    """The ilo with its core held at each instant, one .noise a sense node.

    The bias lines are held at the block run's operating point through
    PROBE ohms, whose thermal noise gives the gain from each line to the
    tail current. The bias DAC's own noise comes from bias_noise_deck.
    """
    vdd = setup["vdd"]
    held = "\n".join(
        [f"vhold_{name} {name}_source 0 {bias[f'v({name})']:.6f}\n"
         f"rprobe_{name} {name}_source {name} {PROBE:g}" for name in ("v_band", "v_fine")]
        + [f"vhold_{name} {name} 0 {bias[f'v({name})']:.6f}"
           for name in ("ibias_inj", "rx_p", "rx_n")])
    runs, plot = [], 1
    for index in range(INSTANTS):
        runs += [f"alter vhold_{node.replace('xilo.', '')} = {instants[node][index]:.6f}"
                 for node in CORE_NODES]
        for label in SENSES:
            runs += [f"noise v(sense_{label}) vnoise_in dec 1 {NOISE_POINTS[0]:g} "
                     f"{NOISE_POINTS[-1]:g} 1",
                     f"setplot noise{plot}", f"write noise_{index}_{label}.raw"]
            plot += 2
    body = f"""vdd vdd 0 {vdd}
vinj inj_en 0 0
{held}
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo
xconverter osc_ip osc_in osc_qp osc_qn cmos_ip cmos_in cmos_qp cmos_qn tap_i tap_q vdd 0
+ quad_converter
{held_core(instants)}
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k"""
    text = blocks.deck(setup, "device noise with the core held along the cycle", body)
    return text + f""".control
set num_threads=1
set filetype=ascii
{chr(10).join(runs)}
.endc
.end
"""


def bias_noise_deck(setup, params, instants, fine_weight, receiver=True):
    """Noise of the bias lines and the receiver output, core held at one instant.

    v_band and v_fine share the reference and the band chain, so their noise
    is taken together, as v_band plus fine_weight times v_fine, the two
    lines weighted by their gains into the tails. The receiver's bias does
    not follow the codes, so its run can be left out for all but one set.
    """
    body = blocks.oscillator_block(params["band"], params["fine"], setup["vdd"],
                                   blocks.quiet_pins(), inj_en=False)
    body += "\n" + held_core(instants) + "\nvnoise_in noise_in 0 dc 0 ac 1\nrnoise_in noise_in 0 1k"
    body += f"\ne_lines_band lines_band 0 v_band 0 1\ne_lines lines lines_band v_fine 0 {fine_weight:.6g}"
    text = blocks.deck(setup, "bias line and receiver noise", body)
    rx = """noise v(rx_p, rx_n) vnoise_in dec 5 1e5 2e10
setplot noise3
write noise_receiver.raw
""" if receiver else ""
    return text + f""".control
set num_threads=1
set filetype=ascii
noise v(lines) vnoise_in dec 5 1e3 1e9
setplot noise1
write noise_lines.raw
{rx}.endc
.end
"""


def read_noise(path):
    try:
        return kicks.read_raw(path)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None


def device_totals(data):
    try:
        return kicks.device_densities(data, NOISE_POINTS)
    except measure.MeasurementError as error:
        raise BenchError(f"{error}; the noise command needs its points-per-summary "
                         "field") from None


# ----------------------------------------------------------------------------
# Phase noise by source
# ----------------------------------------------------------------------------

def oscillator_noise(setup, params, tuning, rx_slew, instants, curves, receiver=True):
    """Free-running L(f) by source, dBc/Hz, and the reference-path jitter.

    instants holds the core node voltages at INSTANTS points of one cycle.
    Also returns the tuning gains of v_band and v_fine in Hz/V. With
    receiver False the receiver noise of an earlier call is read again.
    """
    bias = tuning.bias[params["band"], params["fine"]]
    run = setup["run"]
    for old in run.glob("noise_*.raw"):
        if receiver or old.name != "noise_receiver.raw":
            old.unlink()
    tag = f"{params['f_ref'] / 1e9:.2f}g"
    blocks.spice(setup, f"noise_{tag}", noise_deck(setup, bias, instants))

    senses = []
    for index in range(INSTANTS):
        per_sense = {}
        for label in SENSES:
            path = run / f"noise_{index}_{label}.raw"
            if not path.exists():
                raise BenchError(f"noise run wrote no {path.name}, see {run / f'noise_{tag}.log'}")
            per_sense[label] = device_totals(read_noise(path))
        senses.append(per_sense)

    unnamed_devices(senses)

    phases = 360.0 * np.arange(INSTANTS) / INSTANTS
    quarter = INSTANTS // 4
    power = {}

    def add(source, level):
        power[source] = power.get(source, 0.0) + 10 ** (level / 10)

    # core devices: p side, n side half a period later, Q stage a quarter later
    for device, (source, drain, source_node) in STAGE_DEVICES.items():
        label = SENSE_OF_NODE[drain]
        name = _find(senses[0][label], f"xilo.{device}")
        densities = np.array([senses[index][label][name] for index in range(INSTANTS)])
        white, flicker = np.transpose([kicks.white_and_flicker(row[0], row[2], NOISE_POINTS[0], NOISE_POINTS[2])
                                       for row in densities])
        isf = isf_at(curves, drain, phases)
        if source_node:
            isf = isf - isf_at(curves, source_node, phases)
        level = kicks.phase_noise(OFFSETS, isf, white, flicker)
        add(source, level + 10 * np.log10(4))

    # tail devices: the two tails share the period's halves, the Q tail a quarter later
    for device, source in TAIL_DEVICES.items():
        name = _find(senses[0]["tail_i"], f"xilo.{device}")
        densities = np.array([senses[index]["tail_i"][name] for index in range(INSTANTS)])
        white, flicker = np.transpose([kicks.white_and_flicker(row[0], row[2], NOISE_POINTS[0], NOISE_POINTS[2])
                                       for row in densities])
        level = kicks.phase_noise(OFFSETS, isf_at(curves, "tail_i", phases), white, flicker)
        add(source, level + 10 * np.log10(2))

    # sources common to both tails: the tail_q gain is the tail_i gain a quarter later
    tail_i = isf_at(curves, "tail_i", phases)
    tail_q = isf_at(curves, "tail_i", phases - 90.0)

    def common(amplitude):
        return float(np.mean(tail_i * amplitude + tail_q * np.roll(amplitude, quarter)))

    rates = {}
    for device in senses[0]["tail_i"]:
        group = next((label for prefix, label in COMMON_GROUPS.items()
                      if device.startswith(prefix)), None)
        if group is None:
            continue
        densities = np.array([senses[index]["tail_i"].get(device, np.zeros(3))
                              for index in range(INSTANTS)])
        white, flicker = np.transpose([kicks.white_and_flicker(row[0], row[1], NOISE_POINTS[0], NOISE_POINTS[1])
                                       for row in densities])
        rate = common(np.sqrt(white)) ** 2 + common(np.sqrt(flicker)) ** 2 / OFFSETS
        rates[group] = rates.get(group, 0.0) + rate

    # Bias lines: the probe resistor's 4kTR gives the gain from line to tail.
    # A rising line draws more tail current, which is charge out of the node.
    probe = 4 * BOLTZMANN * (273.15 + blocks.header_temperature(setup)) * PROBE
    gains, weights = {}, {}
    for line in ("v_band", "v_fine"):
        name = _find(senses[0]["tail_i"], f"rprobe_{line}")
        gain = np.sqrt(np.array([senses[index]["tail_i"][name][0]
                                 for index in range(INSTANTS)]) / probe)
        gains[line] = -common(gain) / (2 * np.pi)
        weights[line] = common(gain)
    blocks.spice(setup, f"bias_noise_{tag}",
                 bias_noise_deck(setup, params, instants, weights["v_fine"] / weights["v_band"],
                                 receiver))
    data = read_noise(run / "noise_lines.raw")
    frequency, density = data["frequency"], data["onoise_spectrum"] ** 2
    line_noise = 10 ** np.interp(np.log10(OFFSETS), np.log10(frequency), np.log10(density))
    rates["bias_dac"] = weights["v_band"] ** 2 * line_noise

    for group, rate in rates.items():
        add(group, 10 * np.log10(rate / (2 * np.pi * OFFSETS) ** 2 / 2))

    result = {"offsets_hz": [float(value) for value in OFFSETS]}
    for source, level in sorted(power.items()):
        result[source] = [float(value) for value in 10 * np.log10(level)]
    result["total"] = [float(value) for value in 10 * np.log10(sum(power.values()))]
    result["ref_jitter_s"] = reference_jitter(run, params["f_ref"], rx_slew)
    return result, gains


def named_prefixes():
    """Every device prefix the estimate counts or leaves out on purpose."""
    prefixes = []
    for device in STAGE_DEVICES:
        stem = device.rsplit("_", 1)[0]
        prefixes += [f"xilo.{stem}_{side}" for side in ("ip", "in", "qp", "qn")]
    for device in TAIL_DEVICES:
        stem, side = device.rsplit("_", 1)
        other = {"i": "q", "p": "n"}[side]
        prefixes += [f"xilo.{stem}_{side}", f"xilo.{stem}_{other}"]
    return prefixes + list(COMMON_GROUPS) + list(PROP_DEVICES) + ["rprobe_"]


def unnamed_devices(senses):
    """Stop on any device that no group names and that carries noise that shows."""
    prefixes = named_prefixes()
    for index, per_sense in enumerate(senses):
        for label, devices in per_sense.items():
            total = sum(float(np.max(value)) for value in devices.values())
            for name, value in devices.items():
                if any(name.startswith(prefix) for prefix in prefixes):
                    continue
                if float(np.max(value)) > UNNAMED_SHARE * total:
                    raise BenchError(f"noise run: {name} carries "
                                     f"{100 * float(np.max(value)) / total:.1f} % of the noise "
                                     f"at sense {label}, instant {index}, and no source group "
                                     "names it")


def _find(devices, prefix):
    for name in devices:
        if name.startswith(prefix + ".") or name == prefix:
            return name
    raise BenchError(f"noise run has no contribution of {prefix}")


def reference_jitter(run, f_ref, slew):
    """rms jitter, 100 kHz to 100 MHz, of the receiver's output edges.

    The receiver's output noise over its whole band, over the slew of
    rx_p - rx_n at its crossings, gives the jitter of each edge. Spread
    evenly up to f_ref / 2, the part from 100 kHz to 100 MHz is kept. The
    injection-locked oscillator follows it within its locking bandwidth, so
    this is an upper bound at the output.
    """
    data = read_noise(run / "noise_receiver.raw")
    frequency, density = data["frequency"], data["onoise_spectrum"]
    variance = np.trapezoid(density ** 2, frequency)
    if not slew > 0:
        raise BenchError("no receiver slew measured for the reference jitter")
    edge = np.sqrt(variance) / slew
    return float(edge * np.sqrt((1e8 - 1e5) / (f_ref / 2)))
