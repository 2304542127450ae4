"""Model bench: fits the behavioural model from block runs at one corner, runs it for 1000 pulses
and compares one pulse of it with one transistor pulse of the whole circuit."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

import model_fit
import pulse_figures
import waveform
from waveform import WaveformError

PULSES = 1000
PERIOD = 5e-3             # 5000 cycles of the 1 MHz clock
FIRST_START = 50e-6       # first pulse of benches/model/sequence.spice
DISCHARGE_END = 2.728e-3  # from the start of a pulse to the end of its discharge
PULSE_STOP = 280e-6       # two microseconds past DIS rising, where the anodic charge ends
FULL_SCALE = ".param range_bit=1 amp3=1 amp2=0 amp1=1 amp0=0\n"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


def inline(path, root):
    """A deck body with its relative .include lines replaced by the files, and $ROOT set."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                lines.append(inline(os.path.join(os.path.dirname(path), match.group(1)), root))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def write_deck(folder, name, title, includes, body, settings=""):
    text = [title + "\n"]
    text += [f".include {path}\n" for path in includes]
    if settings:
        text += [".control\n", settings, ".endc\n"]
    text += [body, ".end\n"]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("".join(text))
    return path


def start(folder, deck):
    """One ngspice run in the bench's folder, started in the background."""
    log = open(deck[:-3] + ".log", "w")
    process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, deck


def finish(run):
    """The log of a run, or an error if it did not finish."""
    process, log, deck = run
    status = process.wait()
    log.close()
    log_path = deck[:-3] + ".log"
    with open(log_path) as handle:
        text = handle.read()
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {os.path.basename(deck)}, see {log_path}")
    for failure in ("Timestep too small", "simulation(s) aborted", "doAnalyses: ", "Error:"):
        if failure in text:
            raise BenchError(f"ngspice reports '{failure.strip()}' on {os.path.basename(deck)}, see {log_path}")
    iterations = re.findall(r"Transient iterations\s*=\s*(\d+)", text)
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", text)
    if len(iterations) != 1 or len(points) != 1:
        raise BenchError(f"no transient statistics in {log_path}")
    print(f"# {os.path.basename(deck)}: {points[0]} time points, {iterations[0]} Newton iterations")
    return text, int(iterations[0])


def simulate(folder, deck):
    return finish(start(folder, deck))


def phase_charges(wave):
    """Charge of each phase as the pulse testbenches count it, from the command's rise to the next one."""
    time, found = wave["time"], pulse_figures.edges(wave)
    return (waveform.integral(time, -wave["ie"], found["cath_rise"], found["anod_rise"]),
            waveform.integral(time, wave["ie"], found["anod_rise"], found["dis_rise"]))


def discharge_ends(time, dis, level):
    """The double-layer samples are taken where DIS falls after a discharge, not a predischarge."""
    rises = waveform.crossings(time, dis, level, "rise")
    falls = waveform.crossings(time, dis, level, "fall")
    ends = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after and after[0] - rise > 1e-3:
            ends.append(after[0])
    return ends


def train_ends(path, wave, level):
    """End of every discharge of the train, which must hold exactly PULSES of them."""
    ends = discharge_ends(wave["time"], wave["v(dis)"], level)
    if len(ends) != PULSES:
        raise WaveformError(f"{path}: {len(ends)} discharges end in the run, {PULSES} expected")
    return ends


def train_figure(path, vddl):
    wave = waveform.read(path, ["v(dis)", "vdl"])
    ends = train_ends(path, wave, 0.5 * vddl)
    return [float(np.interp(end, wave["time"], wave["vdl"])) for end in ends]


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    except (KeyError, ValueError) as error:
        raise BenchError(f"the bench needs signoff's environment: {error}") from None
    model = os.path.join(root, "build", "camtide.osdi")
    for path in [model, header, netlist] + [os.path.join(kit, "libs.tech/ngspice/osdi", name) for name in KIT_OSDI]:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.write(f"setcs sourcepath = ( $sourcepath {kit}/libs.ref/sg13g2_stdcell/spice )\n")
        for name in KIT_OSDI:
            handle.write(f"osdi {kit}/libs.tech/ngspice/osdi/{name}\n")
        handle.write(f"osdi {model}\n")
    benches = os.path.join(root, "benches")
    stdcell = os.path.join(kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    # TRANSISTOR PULSE
    # The longest run of the bench, so it starts first and runs beside the block runs and the
    # model's runs, which together take less time.
    # The top level is copied beside the deck, so that the folder keeps what ran after a
    # planted fault's copy of the project is gone.
    top = os.path.join(folder, "camtide.spice")
    shutil.copyfile(os.path.join(root, "ip/camtide.spice"), top)
    deck = write_deck(folder, "pulse.sp", "Camtide pulse, high range, full scale, for the model",
                      [header, netlist, top, stdcell],
                      FULL_SCALE + inline(os.path.join(benches, "pulse.spice"), root),
                      f"set tstep = 0.2u\nset tstop = {PULSE_STOP}\n")
    transistors = start(folder, deck)
    try:
        figures = fit_and_run(folder, root, header, netlist, vddl)
    except BaseException:
        transistors[0].kill()
        raise
    circuit_cost = figures.pop("circuit_iterations") + finish(transistors)[1]
    report(folder, figures, circuit_cost)


def fit_and_run(folder, root, header, netlist, vddl):
    """The block runs, the fit and the model's runs, with what the figures need of them."""
    benches = os.path.join(root, "benches")
    circuit_cost, model_cost = 0, 0

    # BLOCK RUNS
    deck = write_deck(folder, "gain.sp", "Camtide model fit, DAC and sink gain", [header, netlist],
                      inline(os.path.join(benches, "model/gain.spice"), root))
    gain_log, cost = simulate(folder, deck)
    circuit_cost += cost
    deck = write_deck(folder, "onset.sp", "Camtide model fit, reference, onset and discharge", [header, netlist],
                      inline(os.path.join(benches, "model/onset.spice"), root))
    circuit_cost += simulate(folder, deck)[1]
    onset_wave = waveform.read(os.path.join(folder, "onset.txt"), model_fit.ONSET_COLUMNS)

    # FIT
    parameters, details = model_fit.fit(gain_log, onset_wave)
    card = model_fit.model_card("camtide_fit", parameters)
    with open(os.path.join(folder, "camtide_fit.model"), "w") as handle:
        handle.write(card)

    # MODEL RUNS
    deck = write_deck(folder, "model_pulse.sp", "Camtide model, one pulse", [header], card
                      + inline(os.path.join(benches, "model/pulse.spice"), root),
                      f"set tstep = 0.2u\nset tstop = {PULSE_STOP}\n")
    model_cost += simulate(folder, deck)[1]
    stop = FIRST_START + (PULSES - 1) * PERIOD + DISCHARGE_END + 1e-6
    deck = write_deck(folder, "train.sp", "Camtide model, 1000 pulses", [header], card
                      + inline(os.path.join(benches, "model/train.spice"), root),
                      f"set tstep = 1u\nset tstop = {stop:.6f}\nset tmax = 50u\n")
    model_cost += simulate(folder, deck)[1]
    residues = train_figure(os.path.join(folder, "train.txt"), vddl)
    return {"parameters": parameters, "details": details, "residues": residues,
            "circuit_iterations": circuit_cost, "model_iterations": model_cost}


def report(folder, figures, circuit_cost):
    parameters, details, residues = figures["parameters"], figures["details"], figures["residues"]
    columns = ["v(pd)", "v(cath)", "v(anod)", "v(dis)", "ie"]
    circuit = phase_charges(waveform.read(os.path.join(folder, "pulse.txt"), columns))
    model = phase_charges(waveform.read(os.path.join(folder, "model_pulse.txt"), columns))
    print(f"vdl_mv = {residues[-1] * 1e3:.6g}")
    for ours, theirs in zip(model, circuit):
        print(f"q_error_pct = {(ours / theirs - 1) * 100:.6g}")
    print(f"q_circuit_nc = {circuit[0] * 1e9:.6g}")
    print(f"q_circuit_nc = {circuit[1] * 1e9:.6g}")
    print(f"vdl_peak_mv = {max(abs(value) for value in residues) * 1e3:.6g}")
    for key in ("unit_hi", "unit_lo", "dac_unit"):
        print(f"{key}_ua = {parameters[key] * 1e6:.6g}")
    for key in ("tau_wake", "delay_first", "tau_first", "delay", "tau_tail", "delay_first_lo", "tau_first_lo",
                "tau_tail_lo"):
        print(f"{key}_us = {parameters[key] * 1e6:.6g}")
    print(f"f_onset_mhz = {parameters['f_onset'] * 1e-6:.6g}")
    print(f"zeta = {parameters['zeta']:.6g}")
    print(f"first_step = {parameters['first']:.6g}")
    print(f"r_discharge_ohm = {parameters['r_discharge']:.6g}")
    print(f"circuit_iterations = {circuit_cost}")
    print(f"model_iterations = {figures['model_iterations']}")
    print(f"onset_shape_rms = {details['onset']['shape_rms']:.6g}")
    print(f"onset_lo_shape_rms = {details['onset_lo']['shape_rms']:.6g}")
    print(f"onset_lo_q_error_pct = {details['onset_lo']['q_error_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
