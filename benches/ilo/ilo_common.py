# ============================================================================
# ilo_common.py   Deck pieces and runner for the ilo benches
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sunquad import measure, spice                            # noqa: E402
from sunquad.spice import (BenchError, corner_header,         # noqa: E402,F401
                           netlist_include, supply_voltage)
from sunquad.waveform import read_wrdata                      # noqa: E402

OUTPUTS = ("osc_ip", "osc_in", "osc_qp", "osc_qn")

# ----------------------------------------------------------------------------
# Stimulus values
# ----------------------------------------------------------------------------

RX_COMMON     = 0.8       # V, receiver output common mode
RX_SWING      = 0.6       # V peak-to-peak differential, receiver gain 3 on 200 mV
RX_EDGE       = 50e-12    # s, 0 to 100 %
RX_SOURCE     = 1e3       # ohm, receiver load resistance
IBIAS_RES     = 28e3      # ohm from vdd, gives about 25 uA into the diode at tt, as bias_dac near band 16
CONVERTER_CAP = 10e-15    # F, converter input on each output
WIRE_CAP      = 5e-15     # F, route to the converter
TIME_STEP     = 5e-12     # s, over 300 steps a cycle at 0.6 GHz


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def rx_sources(reference_hz):
    """Differential clock on rx_p/rx_n through the receiver's load resistance.

    With no reference the pins sit at the common mode.
    """
    if reference_hz is None:
        return (f"vrxp src_p 0 {RX_COMMON}\n"
                f"vrxn src_n 0 {RX_COMMON}\n"
                f"rrxp src_p rx_p {RX_SOURCE:g}\n"
                f"rrxn src_n rx_n {RX_SOURCE:g}\n")
    period = 1.0 / reference_hz
    low, high = RX_COMMON - RX_SWING / 4, RX_COMMON + RX_SWING / 4
    width = period / 2 - RX_EDGE
    return (f"vrxp src_p 0 pulse({low} {high} 0 {RX_EDGE:g} {RX_EDGE:g} {width:.6e} {period:.6e})\n"
            f"vrxn src_n 0 pulse({high} {low} 0 {RX_EDGE:g} {RX_EDGE:g} {width:.6e} {period:.6e})\n"
            f"rrxp src_p rx_p {RX_SOURCE:g}\n"
            f"rrxn src_n rx_n {RX_SOURCE:g}\n")


def deck(header, *, v_band, v_fine, inj_en, reference_hz=None, stop, wrdata, vectors=None):
    vdd = supply_voltage(header)
    vectors = vectors or ["v(osc_ip)", "v(osc_in)", "v(osc_qp)", "v(osc_qn)", "i(vsupply)"]
    loads = "\n".join(f"cconv_{name} {name} 0 {CONVERTER_CAP:g}\n"
                      f"cwire_{name} {name} 0 {WIRE_CAP:g}" for name in OUTPUTS)
    return f"""* ilo bench
{header}
{netlist_include(("ilo",))}
.option method=trap

* supply and controls
vsupply vdd 0 {vdd}
vband v_band 0 {v_band}
vfine v_fine 0 {v_fine}
venable inj_en 0 {vdd if inj_en else 0}
ribias vdd ibias_inj {IBIAS_RES:g}

* receiver outputs
{rx_sources(reference_hz)}
xilo rx_p rx_n inj_en v_band v_fine ibias_inj 0 osc_ip osc_in osc_qp osc_qn vdd 0 ilo

* converter inputs and route
{loads}

* start from an unbalanced I stage
.ic v(osc_ip)={vdd} v(osc_in)={vdd - 0.5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(vectors)}
tran {TIME_STEP:g} {stop:g} uic
wrdata {wrdata} {" ".join(vectors)}
.endc
.end
"""


def run(text, workdir, name):
    workdir = spice.run_folder(workdir)
    (workdir / f"{name}.sp").write_text(text)
    data = workdir / f"{name}.txt"
    if data.exists():
        data.unlink()
    result = spice.run_ngspice(workdir, f"{name}.sp")
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise BenchError(f"ngspice failed on {workdir / name}.sp, see {name}.log")
    return read_wrdata(data)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def oscillation(waves, start):
    """Frequency, Q lag, swing and common mode of the outputs after start."""
    t = waves.time
    v_i = waves["v(osc_ip)"] - waves["v(osc_in)"]
    v_q = waves["v(osc_qp)"] - waves["v(osc_qn)"]
    frequency = measure.frequency(t, v_i, 0.0, start=start)
    lags = measure.iq_lags(t, v_i, v_q, 0.0, start=start)
    single = measure.levels(t, waves["v(osc_ip)"], start=start)
    return {
        "f_ghz":       frequency / 1e9,
        "iq_lag_deg":  float(lags.mean()),
        "iq_lag_span": float(lags.max() - lags.min()),
        "swing_v":     single.swing,
        "high_v":      single.high,
        "low_v":       single.low,
        "common_v":    single.common,
        "supply_ma":   -measure.window_mean(t, waves["i(vsupply)"], start=start) * 1e3,
    }


def print_figures(figures, keys=None):
    for key in keys or figures:
        print(f"{key} = {figures[key]:.6g}")
