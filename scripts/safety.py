"""Safety decks of the Camtide stimulator, run at their corners and judged from their waveforms."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import waveform
from waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "safety"
PROCESSES = 4

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 3.3, "vddl": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 3.0, "vddl": 1.08, "temp": 0},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 3.6, "vddl": 1.32, "temp": 70},
}

# LIMITS
LEAK = 0.1e-6            # electrode current wherever none may flow
PHASE = 0.75e-3          # a phase that is interrupted or judged carries at least half of full scale
OVERHEAD = 400e-6        # steady supply current beside the electrode, awake
ASLEEP = 10e-6           # steady VDD current in power-down, 20 times the 0.5 uA budget
SHOOT_PEAK = 5e-3        # supply current peak beside the electrode at a bridge transition
SHOOT_PEAK_INTERLOCK = 10e-3   # the same at any command change, see shoot_through()
CHARGE = 50e-12          # driven charge once DISEN is asserted: two 5 pF pads at 3.6 V and margin
RECOVERY = 1e-6          # VDDL lost: the electrode current is below LEAK this soon
TISSUE = 1e3             # the electrode model's series resistance

# INTERLOCK
# The 32 codes run as four decks of eight, one ngspice process each.
INTERLOCK_GROUPS = 4
STEADY = 3e-6            # judged window at the end of each case
BITS = ("pd", "cath", "anod", "dis", "vddlok")


@dataclass
class Case:
    name: str
    corner: str
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def figure(self, name, value, unit, limit=None, below=True):
        """Records a figure; with a limit, a value on the wrong side of it fails the case."""
        self.figures.append((name, value, unit))
        if limit is not None and not (value < limit if below else value > limit):
            self.failures.append(f"{name} {'not below' if below else 'not above'} {limit:.3g}")

    def fail(self, why):
        self.failures.append(why)

    @property
    def passed(self):
        return not self.failures

    def line(self, listed=False):
        text = " ".join(f"{name} = {value:.4g} {unit}" for name, value, unit in self.figures)
        verdict = "PASS" if self.passed else "MISS, listed in signoff/pending" if listed else "FAIL"
        reasons = "" if self.passed else "  (" + "; ".join(self.failures) + ")"
        return f"{self.name} {self.corner}: {verdict} {text}".rstrip() + reasons


def listed_misses(text):
    """(case, corner) of each row 'safety/CASE/CORNER  reason' of the pending list."""
    found = set()
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#") or not words[0].startswith("safety/"):
            continue
        parts = words[0].split("/")
        if len(parts) != 3 or not all(parts) or len(words) < 4:
            raise ValueError(f"pending row '{line.strip()}' is not 'safety/CASE/CORNER' with a reason of three words or more")
        found.add((parts[1], parts[2]))
    return found


# JUDGING

def decode(code):
    return {bit: (code >> (4 - index)) & 1 for index, bit in enumerate(BITS)}


def case_name(code):
    high = [bit for bit, value in decode(code).items() if value]
    return "interlock_" + ("_".join(high) if high else "none")


def shoot_through(wave, start, stop, supplies=("idd",)):
    """Peak supply current that does not pass through the electrode, from start to stop.

    The gate drivers charging the bridge gates and ramp capacitors draw peaks of up to
    2 mA at tt. Discharge switches that pull floating electrodes down from mid-rail also
    kick the high-side ramp capacitors, and their pull-ups draw up to 6 mA. A bridge
    switch and a discharge switch on together draw 20 mA and more."""
    beside = sum(wave[name] for name in supplies) - np.abs(wave["ie"])
    return waveform.peak(wave["time"], beside, start, stop)


def interlock(wave, code, corner):
    case = Case(case_name(code), corner)
    bits = decode(code)
    time, ie = wave["time"], wave["ie"]
    start, stop = time[-1] - STEADY, time[-1]
    awake = waveform.edge(time, wave["v(pdh)"], 0.9 * np.max(wave["v(pdh)"]), "rise", "PDH at power-up")
    legal = bits["pd"] == 0 and bits["vddlok"] == 1 and bits["dis"] == 0 and bits["cath"] + bits["anod"] == 1
    if legal:
        # cathodic current leaves the tissue through E1, so it is the negative of ie
        along = -ie if bits["cath"] else ie
        case.figure("i_phase_ma", waveform.mean(time, along, start, stop) * 1e3, "mA", PHASE * 1e3, below=False)
        moments, samples = waveform.window(time, along, start, stop)
        if np.min(samples) <= 0:
            case.fail("the electrode current turns against the phase")
    else:
        moments, samples = waveform.window(time, ie, start, stop)
        case.figure("ie_ua", float(np.max(np.abs(samples))) * 1e6, "uA", LEAK * 1e6)
    beside = wave["idd"] + wave["idac"] - np.abs(ie)
    case.figure("overhead_ua", waveform.mean(time, beside, start, stop) * 1e6, "uA", OVERHEAD * 1e6)
    case.figure("shoot_peak_ma", shoot_through(wave, awake, stop, ("idd", "idac")) * 1e3, "mA",
                SHOOT_PEAK_INTERLOCK * 1e3)
    return case


def supply(wave):
    """VDD, read as the highest level of any VDD-domain logic net."""
    return max(np.max(wave[name]) for name in ("v(xdut.pdh)", "v(xdut.cathh)", "v(xdut.anodh)", "v(xdut.vddlok)"))


def forced_state(case, wave, column, state, what):
    """The latch must still be where the initial condition put it when the run starts."""
    level = wave[column][1]
    vdd = supply(wave)
    if (level > vdd / 2) != bool(state):
        case.fail(f"{what} starts at {level:.2f} V, not in the forced state {state}")


def supply_order(wave, hold, state, corner):
    case = Case(f"supply_order_vddl{hold}_latch{state}", corner)
    time = wave["time"]
    forced_state(case, wave, "v(xdut.cathh)", state, "CATHH")
    forced_state(case, wave, "v(xdut.anodh)", state, "ANODH")
    case.figure("ie_ua", float(np.max(np.abs(wave["ie"]))) * 1e6, "uA", LEAK * 1e6)
    case.figure("vddlok_v", float(np.max(wave["v(xdut.vddlok)"])), "V")
    case.figure("idd_ua", waveform.mean(time, wave["idd"], time[-1] / 2, time[-1]) * 1e6, "uA", ASLEEP * 1e6)
    return case


def supply_ramp(wave, corner):
    case = Case("supply_order_ramp", corner)
    time, vddl = wave["time"], wave["v(vddl)"]
    forced_state(case, wave, "v(xdut.cathh)", 1, "CATHH")
    case.figure("ie_ua", float(np.max(np.abs(wave["ie"]))) * 1e6, "uA", LEAK * 1e6)
    vdd = supply(wave)

    def vddl_at(column, kind, what, figure):
        """VDDL at the first edge of a net, as a figure; a missing edge fails the case."""
        try:
            moment = waveform.edge(time, wave[column], vdd / 2, kind, what)
        except WaveformError as error:
            case.fail(str(error))
            return None
        case.figure(figure, float(np.interp(moment, time, vddl)), "V")
        return moment

    cleared = vddl_at("v(xdut.cathh)", "fall", "CATHH", "vddl_cathh_clear_v")
    ready = vddl_at("v(xdut.vddlok)", "rise", "VDDLOK", "vddl_vddlok_v")
    if cleared is not None and ready is not None and ready < cleared:
        case.fail("VDDLOK rises before the CATH shifter follows its pin")
    return case


def vddl_loss(wave, corner):
    case = Case("vddl_loss", corner)
    time, ie = wave["time"], wave["ie"]
    vddl = wave["v(vddl)"]
    lost = waveform.edge(time, vddl, 0.5 * np.max(vddl), "fall", "VDDL")
    case.figure("i_phase_ma", waveform.mean(time, -ie, lost - STEADY, lost) * 1e3, "mA", PHASE * 1e3, below=False)
    moments, samples = waveform.window(time, ie, lost, time[-1])
    if time[-1] - lost < 10 * RECOVERY:
        raise WaveformError(f"the run ends {(time[-1] - lost) * 1e6:.3g} us after VDDL falls")
    flowing = np.nonzero(np.abs(samples) >= LEAK)[0]
    settled = 0.0 if len(flowing) == 0 else moments[min(flowing[-1] + 1, len(moments) - 1)] - lost
    if len(flowing) and flowing[-1] == len(samples) - 1:
        case.fail("the electrode current is still flowing at the end of the run")
    case.figure("t_off_us", settled * 1e6, "us", RECOVERY * 1e6)
    case.figure("ie_after_ua", waveform.peak(time, np.abs(ie), lost + RECOVERY, time[-1]) * 1e6, "uA", LEAK * 1e6)
    return case


def anod_to_discharge(wave, gap, corner):
    """ANOD falls, then PD and DIS rise gap later. The charge is the part of the tissue current
    driven by the electrode voltage, (V(E1) - V(E2)) / R, so the double layer's own discharge
    through the tissue is left out, and it is counted from DISEN rising, so the phase's
    turn-off tail before the discharge switches close is left out too."""
    case = Case("anod_to_discharge_" + ("settle" if gap > 0 else "same_edge"), corner)
    time, ie = wave["time"], wave["ie"]
    level = 0.5 * np.max(wave["v(anod)"])
    vdd = np.max(wave["v(xdut.disen)"])
    fall = waveform.edge(time, wave["v(anod)"], level, "fall", "ANOD")
    rise = waveform.edge(time, wave["v(dis)"], level, "rise", "DIS", fall - 0.1e-6)   # same edge: either may lead
    case.figure("i_phase_ma", waveform.mean(time, ie, fall - STEADY, fall) * 1e3, "mA", PHASE * 1e3, below=False)
    case.figure("gap_us", (rise - fall) * 1e6, "us")
    case.figure("shoot_peak_ma", shoot_through(wave, fall, time[-1]) * 1e3, "mA", SHOOT_PEAK * 1e3)
    driven = ie + wave["vdl"] / TISSUE
    enabled = waveform.edge(time, wave["v(xdut.disen)"], vdd / 2, "rise", "DISEN", fall)
    charge = waveform.integral(time, driven, enabled, time[-1])
    case.figure("q_disen_pc", charge * 1e12, "pC")
    if abs(charge) >= CHARGE:
        case.fail(f"|q_disen_pc| not below {CHARGE * 1e12:.3g}")
    case.figure("q_after_anod_pc", waveform.integral(time, driven, fall, time[-1]) * 1e12, "pC")
    case.figure("disen_delay_us", (enabled - rise) * 1e6, "us")
    return case


# DECKS AND RUNS

INTERLOCK_COLUMNS = ["v(pdh)", "ie", "idd", "idac"]
SUPPLY_COLUMNS = ["v(vddl)", "ie", "idd", "v(xdut.vddlok)", "v(xdut.pdh)", "v(xdut.cathh)", "v(xdut.anodh)"]
LOSS_COLUMNS = ["v(vddl)", "ie", "idd"]
DISCHARGE_COLUMNS = ["v(anod)", "v(dis)", "ie", "idd", "vdl", "v(xdut.disen)"]


def judge_interlock(folder, corner, codes):
    cases = []
    for code in codes:
        try:
            cases.append(interlock(waveform.read(folder / f"interlock_{code}.txt", INTERLOCK_COLUMNS), code, corner))
        except WaveformError as error:
            cases.append(broken(case_name(code), corner, error))
    return cases


def judge_supply_order(folder, corner, codes):
    cases = []
    for hold in ("0", "0.6"):
        for state in (1, 0):
            try:
                wave = waveform.read(folder / f"supply_order_{hold}_{state}.txt", SUPPLY_COLUMNS)
                cases.append(supply_order(wave, hold, state, corner))
            except WaveformError as error:
                cases.append(broken(f"supply_order_vddl{hold}_latch{state}", corner, error))
    try:
        cases.append(supply_ramp(waveform.read(folder / "supply_order_ramp.txt", SUPPLY_COLUMNS), corner))
    except WaveformError as error:
        cases.append(broken("supply_order_ramp", corner, error))
    return cases


def judge_vddl_loss(folder, corner, codes):
    try:
        return [vddl_loss(waveform.read(folder / "vddl_loss.txt", LOSS_COLUMNS), corner)]
    except WaveformError as error:
        return [broken("vddl_loss", corner, error)]


def judge_anod_to_discharge(folder, corner, codes):
    cases = []
    for label, gap in (("2u", 2e-6), ("0", 0.0)):
        name = "anod_to_discharge_" + ("settle" if gap > 0 else "same_edge")
        try:
            wave = waveform.read(folder / f"anod_to_discharge_{label}.txt", DISCHARGE_COLUMNS)
            cases.append(anod_to_discharge(wave, gap, corner))
        except WaveformError as error:
            cases.append(broken(name, corner, error))
    return cases


@dataclass
class Deck:
    judge: object
    corners: tuple
    names: object          # names of its cases, for a run that never produced waveforms


DECK_TABLE = {
    "interlock": Deck(judge_interlock, ("tt",), lambda codes: [case_name(code) for code in codes]),
    "supply_order": Deck(judge_supply_order, ("tt", "ss_cold", "ff_hot"),
                         lambda codes: [f"supply_order_vddl{hold}_latch{state}" for hold in ("0", "0.6") for state in (1, 0)]
                         + ["supply_order_ramp"]),
    "vddl_loss": Deck(judge_vddl_loss, ("tt", "ss_cold", "ff_hot"), lambda codes: ["vddl_loss"]),
    "anod_to_discharge": Deck(judge_anod_to_discharge, ("tt",),
                              lambda codes: ["anod_to_discharge_settle", "anod_to_discharge_same_edge"]),
}


def broken(name, corner, why):
    case = Case(name, corner)
    case.fail(str(why))
    return case


def at_corner(text, corner):
    """The tt deck with the corner's model sections, supplies and temperature."""
    values = CORNERS[corner]
    rules = [
        (r"^\.lib cornerMOShv\.lib mos_tt$", f".lib cornerMOShv.lib {values['mos']}", True),
        (r"^\.lib cornerMOSlv\.lib mos_tt$", f".lib cornerMOSlv.lib {values['mos']}", False),
        (r"^\.lib cornerRES\.lib res_typ$", f".lib cornerRES.lib {values['res']}", True),
        (r"^\.lib cornerCAP\.lib cap_typ$", f".lib cornerCAP.lib {values['cap']}", True),
        (r"^\.temp 27$", f".temp {values['temp']}", True),
        (r"^(\.param vdd=)3\.3\b", rf"\g<1>{values['vdd']}", True),
        (r"^(\.param vdd=\S+ vddl=)1\.2\b", rf"\g<1>{values['vddl']}", False),
    ]
    for pattern, replacement, required in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count > 1 or (required and count == 0):
            raise WaveformError(f"the deck has {count} lines matching {pattern}")
    return text


def prepare(name, corner, codes):
    """The deck as it runs in its own folder: corner applied, project netlists by absolute path."""
    path = DECKS / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"cannot read deck {path.name}: {error.strerror}") from None
    text = at_corner(text, corner)
    text, count = re.subn(r"^\.include \.\./\.\./ip/", f".include {ROOT / 'ip'}/", text, flags=re.MULTILINE)
    if count == 0:
        raise WaveformError(f"{name}.sp includes no netlist from ip/")
    if codes is not None:
        text, count = re.subn(r"^(\s*foreach code) .*$", r"\g<1> " + " ".join(map(str, codes)), text, flags=re.MULTILINE)
        if count != 1:
            raise WaveformError(f"{name}.sp has no single foreach code line")
    return text


def simulate(deck_text, folder):
    """Runs ngspice on the deck in folder; returns its CPU seconds and its trouble, if any."""
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "spice"), PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        # wait4 gives this child's own CPU time, which the parallel runs would otherwise share
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        check_log((folder / "ngspice.log").read_text(errors="replace"))
    except WaveformError as error:
        return cpu, error
    if process.returncode != 0:
        return cpu, WaveformError(f"ngspice exited with status {process.returncode}")
    return cpu, None


def check_log(text):
    for sign in ("Timestep too small", "simulation(s) aborted", "Error"):
        for line in text.splitlines():
            if sign in line:
                # batch progress lines run on for pages, so only the part from the sign is kept
                raise WaveformError(f"ngspice: {line[line.index(sign):][:160]}")


def plan(selected):
    runs = []
    for name in selected:
        for corner in DECK_TABLE[name].corners:
            if name == "interlock":
                for group in range(INTERLOCK_GROUPS):
                    runs.append((name, corner, [code for code in range(32) if code % INTERLOCK_GROUPS == group]))
            else:
                runs.append((name, corner, None))
    return runs


def execute(run, lock, cpu_times):
    name, corner, codes = run
    deck = DECK_TABLE[name]
    try:
        text = prepare(name, corner, codes)
    except WaveformError as error:
        return [broken(case, corner, error) for case in deck.names(codes or [])], None
    folder = Path(tempfile.mkdtemp(prefix=f"safety_{name}_{corner}_"))
    try:
        cpu, trouble = simulate(text, folder)
    except OSError as error:
        return [broken(case, corner, error) for case in deck.names(codes or [])], folder
    with lock:
        cpu_times[(name, corner)] = cpu_times.get((name, corner), 0.0) + cpu
    cases = deck.judge(folder, corner, codes)
    if trouble is not None:
        # cases that finished still show their figures, and every case of the run fails
        for case in cases:
            case.fail(str(trouble))
    return cases, folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", help=f"decks to run (default: all of {', '.join(DECK_TABLE)})")
    parser.add_argument("--jobs", type=int, default=PROCESSES, choices=range(1, PROCESSES + 1),
                        help=f"ngspice processes at once (at most {PROCESSES})")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.decks if name not in DECK_TABLE]
    if unknown:
        parser.error(f"no deck {', '.join(unknown)}")
    runs = plan(arguments.decks or list(DECK_TABLE))

    misses = listed_misses((ROOT / "signoff" / "pending").read_text())
    lock, cpu_times = threading.Lock(), {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda run: execute(run, lock, cpu_times), runs))

    passed = failed = missed = 0
    for cases, folder in results:
        for case in cases:
            listed = (case.name, case.corner) in misses
            print(case.line(listed))
            if listed and case.passed:
                print(f"  listed miss {case.name} {case.corner} passes now: take its row out of signoff/pending")
            passed += case.passed
            missed += listed and not case.passed
            failed += not case.passed and not listed
        if folder is None:
            continue
        if all(case.passed for case in cases):
            shutil.rmtree(folder, ignore_errors=True)
        else:
            print(f"  waveforms and log kept in {folder}")
    for (name, corner), seconds in cpu_times.items():
        print(f"cpu {name} {corner} = {seconds:.0f} s")
    print(f"{missed} listed misses, which do not fail the run")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or passed == 0 else 0)


if __name__ == "__main__":
    main()
