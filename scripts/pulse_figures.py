"""Figures of one biphasic pulse from the waveforms that the pulse testbenches write."""

import argparse
import os

import numpy as np

import waveform
from waveform import WaveformError

RATIO = {"hi": 10, "lo": 1}
FINAL_WINDOW = 5e-6       # mean over the last 5 us of a phase
SETTLED = 0.02            # wake-up: within 2% of final
DISCHARGE_PROBE = 30e-6   # electrode voltages this far into discharge
LEAD_LEVEL = 0.5          # lead charge: up to half of one unit
COLUMNS = ["v(pd)", "v(cath)", "v(anod)", "v(dis)", "ie", "idd", "idac", "iddl", "v(e1)", "v(e2)", "vdl"]


def edges(wave):
    """Command edges at the IP's pins, in the order the sequencer gives them."""
    time = wave["time"]
    level = 0.5 * max(np.max(wave["v(pd)"]), np.max(wave["v(cath)"]))
    found = {}
    found["pd_fall"] = waveform.edge(time, wave["v(pd)"], level, "fall", "PD")
    found["cath_rise"] = waveform.edge(time, wave["v(cath)"], level, "rise", "CATH", found["pd_fall"])
    found["cath_fall"] = waveform.edge(time, wave["v(cath)"], level, "fall", "CATH", found["cath_rise"])
    found["anod_rise"] = waveform.edge(time, wave["v(anod)"], level, "rise", "ANOD", found["cath_fall"])
    found["anod_fall"] = waveform.edge(time, wave["v(anod)"], level, "fall", "ANOD", found["anod_rise"])
    found["dis_rise"] = waveform.edge(time, wave["v(dis)"], level, "rise", "DIS", found["anod_fall"])
    return found


def settling(time, current, final, start, stop):
    """Time from start until current enters and stays within SETTLED of final, up to stop."""
    moments, samples = waveform.window(time, current, start, stop)
    band = SETTLED * abs(final)
    outside = np.nonzero(np.abs(samples - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(samples) - 1:
        raise WaveformError("the current never settles within 2% of its final value")

    # The entry is interpolated on the band edge that was crossed, so that the figure does not
    # move with the spacing of the simulator's time points.
    edge = final + band if samples[last] > final else final - band
    t0, t1 = moments[last], moments[last + 1]
    v0, v1 = samples[last], samples[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def lead_charge(time, current, rise, stop, level):
    """Charge moved in either direction from rise until current first reaches level."""
    moments, samples = waveform.window(time, current, rise, stop)
    above = np.nonzero(samples >= level)[0]
    if len(above) == 0:
        raise WaveformError(f"the current never reaches {level * 1e6:.3g} uA")
    first = above[0]
    if first == 0:
        return 0.0
    t0, t1 = moments[first - 1], moments[first]
    v0, v1 = samples[first - 1], samples[first]
    reach = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return waveform.integral(time, np.abs(current), rise, reach)


def figures(wave, ratio, vdd=None):
    """Figures of one pulse; the electrode figures against the rails only when the supply vdd is given."""
    time, found = wave["time"], edges(wave)
    # Cathodic current leaves the tissue through E1, so it is the negative of ie.
    phases = {
        "cath": (-wave["ie"], found["cath_rise"], found["cath_fall"], found["anod_rise"]),
        "anod": (wave["ie"], found["anod_rise"], found["anod_fall"], found["dis_rise"]),
    }
    charge, final, dac, overshoot, peak_off, highest, lowest, lead = {}, {}, {}, {}, {}, {}, {}, {}
    for phase, (current, rise, fall, next_edge) in phases.items():
        charge[phase] = waveform.integral(time, current, rise, next_edge)
        final[phase] = waveform.mean(time, current, fall - FINAL_WINDOW, fall)
        if final[phase] <= 0:
            raise WaveformError(f"the {phase} phase's final current is {final[phase]:.3g} A, not in its direction")
        dac[phase] = waveform.mean(time, wave["idac"], fall - FINAL_WINDOW, fall)
        overshoot[phase] = waveform.peak(time, current, rise, fall) / final[phase] - 1
        peak_off[phase] = waveform.peak(time, wave["idd"], fall, min(fall + FINAL_WINDOW, next_edge))
        highest[phase] = max(waveform.peak(time, wave["v(e1)"], rise, next_edge), waveform.peak(time, wave["v(e2)"], rise, next_edge))
        lowest[phase] = -max(waveform.peak(time, -wave["v(e1)"], rise, next_edge), waveform.peak(time, -wave["v(e2)"], rise, next_edge))
        lead[phase] = lead_charge(time, current, rise, fall, LEAD_LEVEL * final[phase] / ratio)
    start, stop = found["cath_fall"] - FINAL_WINDOW, found["cath_fall"]
    supply = wave["idd"] + wave["idac"] + wave["iddl"] - np.abs(wave["ie"])
    probe = found["dis_rise"] + DISCHARGE_PROBE
    if probe > time[-1]:
        raise WaveformError(f"the run ends {(probe - time[-1]) * 1e6:.3g} us before the discharge probe")
    result = []
    for phase in phases:
        result.append(("q_phase_nc", charge[phase] * 1e9))
    result.append(("mismatch_pct", (charge["cath"] - charge["anod"]) / ((charge["cath"] + charge["anod"]) / 2) * 100))
    for phase in phases:
        result.append(("fs_error_pct", (final[phase] / (ratio * dac[phase]) - 1) * 100))
    for phase in phases:
        result.append(("overshoot_pct", overshoot[phase] * 100))
    result.append(("wakeup_us", settling(time, phases["cath"][0], final["cath"], found["pd_fall"], found["cath_fall"]) * 1e6))
    result.append(("overhead_ua", waveform.mean(time, supply, start, stop) * 1e6))
    result.append(("final_cath_ua", final["cath"] * 1e6))
    result.append(("final_anod_ua", final["anod"] * 1e6))
    result.append(("idac_ua", dac["cath"] * 1e6))
    result.append(("idd_peak_cath_off_ma", peak_off["cath"] * 1e3))
    result.append(("idd_peak_anod_off_ma", peak_off["anod"] * 1e3))
    result.append(("idd_peak_discharge_ma", waveform.peak(time, wave["idd"], found["dis_rise"], probe) * 1e3))
    result.append(("v_high_cath_v", highest["cath"]))
    result.append(("v_high_anod_v", highest["anod"]))
    for phase in phases:
        result.append(("q_lead_pc", lead[phase] * 1e12))
    for phase in phases:
        result.append(("e_lowest_mv", lowest[phase] * 1e3))
    # The excursion above VDD is zero for an electrode that stays at or below the supply.
    if vdd is not None:
        for phase in phases:
            result.append(("e_above_vdd_mv", max(highest[phase] - vdd, 0.0) * 1e3))
    result.append(("v_e1_discharge_mv", float(np.interp(probe, time, wave["v(e1)"])) * 1e3))
    result.append(("v_e2_discharge_mv", float(np.interp(probe, time, wave["v(e2)"])) * 1e3))
    result.append(("vdl_discharge_mv", float(np.interp(probe, time, wave["vdl"])) * 1e3))
    return result


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(RATIO), required=True)
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("file", nargs="?", help="wrdata file (default: pulse.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pulse.txt")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise WaveformError("no supply: give --vdd or set SIGNOFF_VDD") from None
    if not 1.0 < vdd < 5.0:
        raise WaveformError(f"a supply of {vdd:g} V is not this IP's")
    return figures(waveform.read(path, COLUMNS), RATIO[args.range], vdd)


if __name__ == "__main__":
    waveform.main(measure)
