"""Synthetic pulse waveforms with known figures, written as ngspice's wrdata writes them."""

import numpy as np

STEP = 0.05e-6
PD_FALL, CATH_RISE, CATH_FALL = 2.5e-6, 5.5e-6, 105.5e-6
ANOD_RISE, ANOD_FALL, DIS_RISE = 125.5e-6, 225.5e-6, 227.5e-6
END = 262e-6


def logic(time, intervals, high=1.2):
    level = np.zeros_like(time)
    for start, stop in intervals:
        level[(time >= start) & (time < stop)] = high
    return level


TURN_OFF = 0.5e-6


def phase(time, start, stop, amps, rise=1e-6, spike=0.0):
    """A phase of amps, rising linearly over rise and lasting TURN_OFF past its command, with an optional spike
    just after the rise."""
    shape = np.clip((time - start) / rise, 0, 1) * ((time >= start) & (time < stop + TURN_OFF))
    bump = spike * ((time >= start + rise) & (time < start + rise + 0.2e-6))
    return amps * shape + bump


def make(cath=1.5e-3, anod=1.5e-3, dac=150e-6, cath_spike=0.0, anod_spike=0.0, settle_at=None, vdl_end=0.0,
         discharge_first=False):
    time = np.arange(0, END, STEP)
    ie = -phase(time, CATH_RISE, CATH_FALL, cath, spike=cath_spike) + phase(time, ANOD_RISE, ANOD_FALL, anod, spike=anod_spike)
    if settle_at is not None:
        # 5% low until settle_at, then final
        low = (time >= CATH_RISE) & (time < settle_at)
        ie[low] = -0.95 * cath
    awake = (time >= PD_FALL) & (time < DIS_RISE)
    return {
        "time": time,
        "v(pd)": 1.2 - logic(time, [(PD_FALL, DIS_RISE)]),
        "v(cath)": logic(time, [(CATH_RISE, CATH_FALL)]),
        "v(anod)": logic(time, [(ANOD_RISE, ANOD_FALL)]),
        "v(dis)": logic(time, [(0.5e-6, PD_FALL)] * discharge_first + [(DIS_RISE, END + 1)]),
        "ie": ie,
        "idd": np.abs(ie) + 200e-6 * awake,
        "idac": dac * awake,
        "iddl": np.full_like(time, 1e-6),
        "v(e1)": 0.5 + 0 * time,
        "v(e2)": 2.5 * ((time >= CATH_RISE) & (time < CATH_FALL)) + 0.1,
        "vdl": np.full_like(time, vdl_end),
    }


def write(path, wave, names=None):
    names = names or list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path
