"""Parameters of the behavioural model, fitted from the block runs of the model bench."""

import math
import re

import numpy as np

import waveform
from waveform import WaveformError

SETTLED = 0.02            # wake-up: within 2% of final
FINAL_WINDOW = 3e-6       # mean over the last 3 us of a phase
SHAPE_WINDOW = 6e-6       # onset fitted over this long after the command
STEP = 2e-9               # integration step of the model's onset
GAIN_NAMES = ["i_hi_cath", "i_hi_anod", "i_lo_anod", "i_lo_cath", "dac_hi", "dac_lo"]
ONSET_COLUMNS = ["v(pdh)", "v(dish)", "v(cathh)", "v(anodh)", "ie", "idac", "v(e1)", "v(e2)"]
UNITS = 10


def measures(text, names):
    """Values that ngspice's meas printed ("name = value"), each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise WaveformError(f"meas {name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise WaveformError(f"meas {name} printed {values[0]!r}") from None
        if not math.isfinite(found[name]):
            raise WaveformError(f"meas {name} is not finite")
    return found


def gains(values):
    """Electrode current per DAC unit in each range and the anodic over cathodic ratio."""
    # Cathodic current leaves the tissue through E1, so its meas is negative.
    phase = {"hi_cath": -values["i_hi_cath"], "hi_anod": values["i_hi_anod"],
             "lo_cath": -values["i_lo_cath"], "lo_anod": values["i_lo_anod"]}
    for name, current in phase.items():
        if current <= 0:
            raise WaveformError(f"the {name} current is {current:.3g} A, not in the phase's direction")
    for name in ("dac_hi", "dac_lo"):
        if values[name] >= 0:
            raise WaveformError(f"{name} is {values[name]:.3g} A, so VDAC does not supply the DAC")
    return {
        "unit_hi": phase["hi_cath"] / UNITS,
        "unit_lo": phase["lo_cath"] / UNITS,
        "anodic_gain": phase["hi_anod"] / phase["hi_cath"],
        "anodic_gain_lo": phase["lo_anod"] / phase["lo_cath"],
        "dac_unit": -values["dac_hi"] / UNITS,
    }


def edges(wave):
    """Command edges of the onset run, at half the highest command level."""
    time = wave["time"]
    level = 0.5 * np.max(wave["v(pdh)"])
    found = {}
    found["pd_fall"] = waveform.edge(time, wave["v(pdh)"], level, "fall", "PDH")
    found["cath_rise"] = waveform.edge(time, wave["v(cathh)"], level, "rise", "CATHH", found["pd_fall"])
    found["cath_fall"] = waveform.edge(time, wave["v(cathh)"], level, "fall", "CATHH", found["cath_rise"])
    found["anod_rise"] = waveform.edge(time, wave["v(anodh)"], level, "rise", "ANODH", found["cath_fall"])
    found["anod_fall"] = waveform.edge(time, wave["v(anodh)"], level, "fall", "ANODH", found["anod_rise"])
    found["dis_rise"] = waveform.edge(time, wave["v(dish)"], level, "rise", "DISH", found["anod_fall"])
    return found


def settling_time(time, values, start, stop, final):
    """Time from start until values enter and stay within SETTLED of final, up to stop."""
    moments, samples = waveform.window(time, values, start, stop)
    outside = np.nonzero(np.abs(samples - final) > SETTLED * abs(final))[0]
    if len(outside) == 0:
        raise WaveformError("the current is settled already at the start of the window")
    last = outside[-1]
    if last >= len(samples) - 2:
        raise WaveformError("the current does not settle within the window")
    band = final + SETTLED * abs(final) * (1 if samples[last] > final else -1)
    t0, t1 = moments[last], moments[last + 1]
    v0, v1 = samples[last], samples[last + 1]
    return float(t0 + (band - v0) * (t1 - t0) / (v1 - v0) - start)


def onset_response(time, tau_rise, omega, zeta):
    """Step response of the model's onset: a first-order envelope and a second-order section."""
    steps = int(math.ceil(time[-1] / STEP)) + 1
    grid = np.arange(steps) * STEP
    envelope, output, rate = 0.0, 0.0, 0.0
    trace = np.empty(steps)
    # Backward Euler on each state, as the model's ddt under gear would take it.
    for index in range(steps):
        trace[index] = output
        envelope = (envelope + STEP / tau_rise) / (1 + STEP / tau_rise)
        determinant = 1 + 2 * zeta * omega * STEP + (omega * STEP) ** 2
        output, rate = (
            (output * (1 + 2 * zeta * omega * STEP) + omega * STEP * (rate + omega * STEP * envelope)) / determinant,
            (rate + omega * STEP * (envelope - output)) / determinant,
        )
    return np.interp(time, grid, trace)


def fit_phase(time, current, rise, fall, next_edge):
    """Onset and turn-off of one phase: final current, its time constants and its shape."""
    final = waveform.mean(time, current, fall - FINAL_WINDOW, fall)
    if final <= 0:
        raise WaveformError(f"the phase's final current is {final:.3g} A, not in its direction")
    if fall - rise < SHAPE_WINDOW + FINAL_WINDOW:
        raise WaveformError("the phase is too short to fit its onset")
    moments, samples = waveform.window(time, current / final, rise, fall)
    lost = float(np.sum(np.diff(moments) * (2 - samples[1:] - samples[:-1]) / 2))
    tail = waveform.integral(time, current / final, fall, next_edge)
    if lost <= 0 or tail <= 0:
        raise WaveformError(f"onset area {lost:.3g} s and turn-off area {tail:.3g} s must both be positive")

    # The shape is fitted on a coarse grid of natural frequency and damping, and the envelope
    # time constant then gives the onset exactly its lost charge.
    shape_time = np.linspace(0, SHAPE_WINDOW, 400)
    target = np.interp(rise + shape_time, time, current / final)
    best = None
    for frequency in np.geomspace(0.1e6, 5e6, 24):
        omega = 2 * math.pi * frequency
        for zeta in (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0):
            tau_rise = lost - 2 * zeta / omega
            if tau_rise < 20e-9:
                continue
            error = float(np.mean((onset_response(shape_time, tau_rise, omega, zeta) - target) ** 2))
            if best is None or error < best[0]:
                best = (error, tau_rise, omega, zeta)
    if best is None:
        raise WaveformError(f"no onset shape gives the lost area of {lost * 1e6:.3g} us")
    error, tau_rise, omega, zeta = best
    return {
        "final": final,
        "lost": lost,
        "tail": tail,
        "tau_on": tau_rise,
        "tau_off": max(tail - 2 * zeta / omega, 20e-9),
        "f_onset": omega / (2 * math.pi),
        "zeta": zeta,
        "shape_rms": math.sqrt(error),
    }


def discharge_resistance(wave, found, stop):
    """Each discharge switch's resistance from the electrode current that the double layer drives."""
    time = wave["time"]
    start = stop - 2e-6
    current = waveform.mean(time, wave["ie"], start, stop)
    if current <= 0:
        raise WaveformError(f"the discharge current is {current:.3g} A, not out of the double layer")
    low = -waveform.mean(time, wave["v(e1)"], start, stop) / current
    high = waveform.mean(time, wave["v(e2)"], start, stop) / current
    if low <= 0 or high <= 0:
        raise WaveformError(f"discharge switch resistances {low:.3g} and {high:.3g} Ohm are not both positive")
    return low, high


def fit(gain_log, onset_wave):
    """Every parameter of the model from the two block runs."""
    parameters = gains(measures(gain_log, GAIN_NAMES))
    found = edges(onset_wave)
    time = onset_wave["time"]
    dac = waveform.mean(time, onset_wave["idac"], found["cath_fall"] - FINAL_WINDOW, found["cath_fall"])
    wake = settling_time(time, onset_wave["idac"], found["pd_fall"], found["cath_fall"], dac)
    parameters["tau_wake"] = wake / math.log(1 / SETTLED)
    cathodic = fit_phase(time, -onset_wave["ie"], found["cath_rise"], found["cath_fall"], found["anod_rise"])
    anodic = fit_phase(time, onset_wave["ie"], found["anod_rise"], found["anod_fall"], found["dis_rise"])
    parameters.update({key: cathodic[key] for key in ("tau_on", "tau_off", "f_onset", "zeta")})
    parameters["tau_on_anod"] = anodic["lost"] - 2 * cathodic["zeta"] / (2 * math.pi * cathodic["f_onset"])
    parameters["tau_off_anod"] = max(anodic["tail"] - 2 * cathodic["zeta"] / (2 * math.pi * cathodic["f_onset"]), 20e-9)
    if parameters["tau_on_anod"] < 20e-9:
        raise WaveformError(f"the anodic onset loses {anodic['lost'] * 1e6:.3g} us, less than the cathodic shape")
    low, high = discharge_resistance(onset_wave, found, time[-1])
    parameters["r_discharge"] = (low + high) / 2
    return parameters, {"cathodic": cathodic, "anodic": anodic, "r_low": low, "r_high_side": high}


def model_card(name, parameters):
    fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model {name} camtide_model {fields}\n"
