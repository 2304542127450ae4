"""Parameters of the behavioural model, fitted from the block runs of the model bench."""

import math
import re

import numpy as np

import waveform
from waveform import WaveformError

SETTLED = 0.02            # wake-up: within 2% of final
FINAL_WINDOW = 3e-6       # mean over the last 3 us of a phase
SHAPE_WINDOW = 6e-6       # onset fitted over this long after the command
STEP = 5e-9               # integration step of the model's onset
FREQUENCIES = np.geomspace(0.3e6, 10e6, 24)      # grid of the onset's natural frequency
DAMPINGS = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0]
GAIN_NAMES = ["i_hi_cath", "i_hi_anod", "i_lo_anod", "i_lo_cath", "dac_hi", "dac_lo"]
ONSET_COLUMNS = ["v(pdh)", "v(dish)", "v(cathh)", "ie", "idac", "v(e1)", "v(e2)"]
UNITS = 10
OPEN = 1e-9               # conductance below which the discharge switches count as open (S)
FLAT = 0.2                # slope below which the onset counts as flat, against the first step's steepest
PHASE = 100e-6            # phase length of the specification's pulse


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
    """Command edges of the onset run, low-range phase first, at half the highest command level."""
    time = wave["time"]
    level = 0.5 * np.max(wave["v(pdh)"])
    found = {}
    found["pd_fall"] = waveform.edge(time, wave["v(pdh)"], level, "fall", "PDH")
    found["lo_rise"] = waveform.edge(time, wave["v(cathh)"], level, "rise", "CATHH", found["pd_fall"])
    found["lo_fall"] = waveform.edge(time, wave["v(cathh)"], level, "fall", "CATHH", found["lo_rise"])
    found["hi_rise"] = waveform.edge(time, wave["v(cathh)"], level, "rise", "CATHH", found["lo_fall"])
    found["hi_fall"] = waveform.edge(time, wave["v(cathh)"], level, "fall", "CATHH", found["hi_rise"])
    found["dis_rise"] = waveform.edge(time, wave["v(dish)"], level, "rise", "DISH", found["hi_fall"])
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


def onset_model(duration, first, delay_first, tau_first, delay, omega, zeta):
    """The model's high-range onset from the command, sampled every STEP for duration. Each
    parameter may be an array, for as many onsets side by side."""
    shape = np.broadcast(first, delay_first, tau_first, delay, omega, zeta).shape
    steps = int(round(duration / STEP)) + 1
    ramp = np.asarray(delay) / math.log(2)
    start_level = 1 - np.exp(-np.asarray(delay_first) / ramp)
    unit, level, rest, rate = (np.zeros(shape) for _ in range(4))
    trace = np.empty((steps,) + shape)
    # Backward Euler on each state, as ngspice's gear takes the model's ddt at small steps.
    for index in range(steps):
        trace[index] = first * unit + (1 - first) * rest
        level = (level + STEP / ramp) / (1 + STEP / ramp)
        start = 0.5 * (1 + np.tanh((level - start_level) / 0.02))
        unit = (unit + start * STEP / tau_first) / (1 + STEP / tau_first)
        gate = 0.5 * (1 + np.tanh((level - 0.5) / 0.02))
        determinant = 1 + 2 * zeta * omega * STEP + (omega * STEP) ** 2
        rest, rate = (
            (rest * (1 + 2 * zeta * omega * STEP) + omega * STEP * (rate + omega * STEP * gate)) / determinant,
            (rate + omega * STEP * (gate - rest)) / determinant,
        )
    return trace


def areas(time, current, rise, fall, next_edge):
    """Final current of a phase, the charge its onset loses and its turn-off adds, in seconds of it."""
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
    return final, lost, tail


def step_timing(grid, target, share):
    """Start and rise time constant of an exponential step to share, from its 50% and 90% points."""
    middle = waveform.crossings(grid, target, 0.5 * share, "rise")
    most = waveform.crossings(grid, target, 0.9 * share, "rise")
    if not middle or not most:
        raise WaveformError(f"the onset never reaches 90% of {share:.3g} of the final current")
    tau = max(float(most[0] - middle[0]) / math.log(5), STEP)
    return max(float(middle[0]) - tau * math.log(2), STEP), tau


def first_step(grid, target):
    """Share of the first step, the units that reach the tissue together ahead of the others,
    read on its plateau, with the time at which it starts and its rise time constant."""
    begin = np.nonzero(target > 0.05)[0]
    if len(begin) == 0:
        raise WaveformError("the onset never reaches 5% of the final current")
    slope = np.gradient(target, grid)[begin[0]:]
    steepest = np.maximum.accumulate(np.maximum(slope, 0))
    flat = (slope < FLAT * steepest) & (steepest > 0)
    if not np.any(flat):
        raise WaveformError("the onset has no plateau after its first step")

    # At the fast corners the next step starts about 0.1 us after the first, before the first
    # has quite settled, so the share is read where the plateau is flattest.
    start = int(np.argmax(flat))
    moving = np.nonzero(~flat[start:])[0]
    stop = start + moving[0] if len(moving) else len(slope)
    flattest = start + int(np.argmin(np.abs(slope[start:stop])))
    share = float(target[begin[0] + flattest])
    if not 0.02 < share < 0.5:
        raise WaveformError(f"the first step carries {share:.3g} of the current")
    return (share,) + step_timing(grid, target, share)


def fit_shape(grid, target, lost, share, delay_first, tau_first, omega, zeta):
    """Delay of the other units that gives the onset exactly its lost charge, for each shape. The
    onset is taken as settled past the window."""
    delay = (lost - share * (delay_first + tau_first)) / (1 - share) - 2 * zeta / omega
    delay = np.maximum(delay, 0.05e-6)
    for _ in range(3):
        trace = onset_model(grid[-1], share, delay_first, tau_first, delay, omega, zeta)
        modelled = np.sum(STEP * (2 - trace[1:] - trace[:-1]) / 2, axis=0)
        delay = np.maximum(delay + (lost - modelled) / (1 - share), 0.05e-6)
    trace = onset_model(grid[-1], share, delay_first, tau_first, delay, omega, zeta)
    error = np.sqrt(np.mean((trace - target.reshape((-1,) + (1,) * np.ndim(delay))) ** 2, axis=0))
    return delay, error


def fit_phase(time, current, start, fall, next_edge):
    """Onset and turn-off of a high-range phase. The second-order shape is fitted on a grid of
    natural frequency and damping. The model lets the first step carry the whole turn-off, which
    keeps its charge whatever units the circuit holds after the command."""
    final, lost, tail = areas(time, current, start, fall, next_edge)
    grid = np.arange(int(round(SHAPE_WINDOW / STEP)) + 1) * STEP
    target = np.interp(start + grid, time, current / final)
    share, delay_first, tau_first = first_step(grid, target)
    frequency, zeta = np.meshgrid(FREQUENCIES, DAMPINGS)
    frequency, zeta = frequency.ravel(), zeta.ravel()
    delay, error = fit_shape(grid, target, lost, share, delay_first, tau_first, 2 * math.pi * frequency, zeta)
    best = int(np.argmin(error))
    omega = 2 * math.pi * frequency[best]
    return {
        "final": final,
        "lost": lost,
        "tail": tail,
        "first": share,
        "delay_first": delay_first,
        "tau_first": tau_first,
        "delay": float(delay[best]),
        "tau_tail": tail / share,
        "f_onset": float(frequency[best]),
        "zeta": float(zeta[best]),
        "shape_rms": float(error[best]),
    }


def fit_low_range(time, current, start, fall, next_edge, delay):
    """Onset and turn-off of a low-range phase, where the first unit is the whole current. The
    shape and the charge that the onset loses are compared with the model's onset, which starts
    on the high-side ramp of the high range's delay."""
    final, lost, tail = areas(time, current, start, fall, next_edge)
    grid = np.arange(int(round(SHAPE_WINDOW / STEP)) + 1) * STEP
    target = np.interp(start + grid, time, current / final)
    delay_first, tau_first = step_timing(grid, target, 1.0)
    trace = onset_model(grid[-1], 1.0, delay_first, tau_first, delay, 0.0, 1.0)
    modelled = float(np.sum(STEP * (2 - trace[1:] - trace[:-1]) / 2))
    return {
        "final": final,
        "lost": lost,
        "tail": tail,
        "delay_first": delay_first,
        "tau_first": tau_first,
        "tau_tail": tail,
        "shape_rms": float(np.sqrt(np.mean((trace - target) ** 2))),
        "q_error_pct": (lost - modelled) / (PHASE - lost + tail) * 100,
    }


def discharge_resistance(wave, stop):
    """Resistance of each discharge switch, from the electrode current that the double layer
    drives through both of them in series. Switches that carry no current read as open."""
    time = wave["time"]
    start = stop - 2e-6
    current = waveform.mean(time, wave["ie"], start, stop)
    across = waveform.mean(time, wave["v(e2)"] - wave["v(e1)"], start, stop)
    if abs(across) < 1e-3 and abs(current) < 1e-6:
        raise WaveformError("the double layer is empty at the discharge, so the switches cannot be read")
    conductance = current / across if across != 0 else math.inf
    return 0.5 / conductance if conductance > OPEN else 0.5 / OPEN


def fit(gain_log, onset_wave):
    """Every parameter of the model from the two block runs."""
    parameters = gains(measures(gain_log, GAIN_NAMES))
    found = edges(onset_wave)
    time = onset_wave["time"]

    # WAKE-UP
    # The settling is read up to 0.1 us before the first command, because the command's own edge
    # and the handover of every onset kick the DAC current out of its band for a few nanoseconds.
    # The DAC current does not depend on the range.
    dac = waveform.mean(time, onset_wave["idac"], found["lo_fall"] - FINAL_WINDOW, found["lo_fall"])
    wake = settling_time(time, onset_wave["idac"], found["pd_fall"], found["lo_rise"] - 0.1e-6, dac)
    parameters["tau_wake"] = wake / math.log(1 / SETTLED)

    # ONSETS
    onset = fit_phase(time, -onset_wave["ie"], found["hi_rise"], found["hi_fall"], found["dis_rise"])
    parameters.update({key: onset[key] for key in ("first", "delay_first", "tau_first", "tau_tail", "delay", "f_onset", "zeta")})
    low = fit_low_range(time, -onset_wave["ie"], found["lo_rise"], found["lo_fall"], found["hi_rise"], onset["delay"])
    parameters.update({f"{key}_lo": low[key] for key in ("delay_first", "tau_first", "tau_tail")})

    parameters["r_discharge"] = discharge_resistance(onset_wave, time[-1])
    return parameters, {"onset": onset, "onset_lo": low}


def model_card(name, parameters):
    fields = " ".join(f"{key}={value:.6g}" for key, value in sorted(parameters.items()))
    return f".model {name} camtide_model {fields}\n"
