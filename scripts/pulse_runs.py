import os

import numpy as np

import pulse_figures
import waveform
from waveform import WaveformError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BENCHES = {"hi": "pulse_hi", "lo": "pulse_lo"}
LOW_SUPPLY = "vdd_3.0"   # folder suffix of the runs at 3.0 V that row fullscale_hi adds
SLOW_CORNERS = ["ss_cold", "ss_hot"]   # already at 3.0 V, so no run is added


def low_supply(corner):
    """The folder of a corner's pulse_hi run at 3.0 V."""
    return corner if corner in SLOW_CORNERS else f"{corner}_{LOW_SUPPLY}"


def path(run, bench, corner):
    found = os.path.join(run, "spec", bench, corner, "pulse.txt")
    if not os.path.isfile(found):
        raise WaveformError(f"no waveform {found}")
    return found


def read(found):
    return waveform.read(found, pulse_figures.COLUMNS)


def onsets(wave, before, after):
    """Each phase's current in its own direction from before its command edge to after it, with time
    taken from the edge, and the phase's final current and overshoot."""
    time, found = wave["time"], pulse_figures.edges(wave)
    phases = {
        "cath": (-wave["ie"], found["cath_rise"], found["cath_fall"]),
        "anod": (wave["ie"], found["anod_rise"], found["anod_fall"]),
    }
    result = {}
    for phase, (current, rise, fall) in phases.items():
        if rise + after > fall:
            raise WaveformError(f"the {phase} phase ends {(rise + after - fall) * 1e6:.3g} us inside the plotted onset")
        final = waveform.mean(time, current, fall - pulse_figures.FINAL_WINDOW, fall)
        if final <= 0:
            raise WaveformError(f"the {phase} phase's final current is {final:.3g} A, not in its direction")
        moments, samples = waveform.window(time, current, rise - before, rise + after)
        result[phase] = {
            "time": moments - rise,
            "current": samples,
            "final": final,
            "overshoot": waveform.peak(time, current, rise, fall) / final - 1,
        }
    return result


def finals(wave, ratio):
    """Final current of each phase and the DAC current times the range's ratio, from the pulse's own figures."""
    found = dict(pulse_figures.figures(wave, ratio))
    return {
        "cath": found["final_cath_ua"] * 1e-6,
        "anod": found["final_anod_ua"] * 1e-6,
        "dac": found["idac_ua"] * 1e-6 * ratio,
    }


def spread(values, reference="tt"):
    """Each corner's value against the reference corner's, in percent."""
    if values.get(reference, 0) <= 0:
        raise WaveformError(f"no positive value at {reference} to compare the corners with")
    return {corner: (value / values[reference] - 1) * 100 for corner, value in values.items()}


def span(values):
    ordered = np.array(list(values.values()))
    return float(np.min(ordered)), float(np.max(ordered))
