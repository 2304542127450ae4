import os
import re
import resource
import shutil
import subprocess
import sys
import time

RTL = "rtl/seq.sv"
CHECKER = "benches/seq_check.sv"
RESET = "benches/seq_reset.sv"
DECK = "benches/sequencer.sp"
MODEL = "build/camtide.osdi"
NGSPICE_TROUBLE = ("error", "warning", "timestep too small", "aborted", "failed!", "doanalyses")


class BenchError(Exception):
    pass


def one_line(text, key, pattern, what):
    """The numbers of the single line that matches pattern; any other line that starts with key is garbled."""
    found, garbled = [], []
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(pattern, line)
        if match:
            found.append(match.groups())
        elif line.startswith(key):
            garbled.append(line)
    if garbled:
        raise BenchError(f"{what}: unreadable line '{garbled[0]}'")
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} summary lines, one expected")
    return [int(value) for value in found[0]]


def reset_figure(text):
    return one_line(text, "unknown_outputs =", r"unknown_outputs = (\d+)", "reset test")[0]


def checker_summary(text):
    """Pulses started, comparisons made and checks failed, from the Icarus checker's last line."""
    return one_line(text, "seq_check:", r"seq_check: (\d+) pulses, (\d+) comparisons, (\d+) failed", "checker")


def charge_summary(text):
    """Phases measured and charge checks failed, from the deck's last line."""
    return one_line(text, "charge:", r"charge: (\d+) phases, (\d+) failed", "charge check")


def failures(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith("failed:")]


def errors(text):
    """Failed checks of the co-simulation run: the checker's and the charge checks, which must tally
    with the lines that report them."""
    pulses, comparisons, checker_failed = checker_summary(text)
    phases, charge_failed = charge_summary(text)
    if pulses == 0 or comparisons == 0 or phases == 0:
        raise BenchError("the checker or the charge check ran on no pulse")
    total = checker_failed + charge_failed
    if len(failures(text)) != total:
        raise BenchError(f"{len(failures(text))} failure lines for {total} failed checks")
    return total


def ngspice_trouble(text):
    """Lines in which ngspice reports an error, a warning or a failed measurement."""
    return [line.strip() for line in text.splitlines()
            if any(word in line.lower() for word in NGSPICE_TROUBLE) and not line.strip().startswith("failed:")]


def ngspice_cost(text):
    """Time points and Newton iterations of the transient, from rusage."""
    points = one_line(text, "Transient timepoints =", r"Transient timepoints = (\d+)", "ngspice rusage")[0]
    iterations = one_line(text, "Transient iterations =", r"Transient iterations = (\d+)", "ngspice rusage")[0]
    return points, iterations


def run(command, folder, name):
    """One tool run in the bench's folder, its output kept in NAME.log and NAME.err."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    with open(os.path.join(folder, name + ".err"), "w") as handle:
        handle.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} on {name}, see {folder}/{name}.err")
    return result.stdout, result.stderr


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "sequencer")
    os.makedirs(folder, exist_ok=True)
    model = os.path.join(root, MODEL)
    if not os.path.isfile(model):
        raise BenchError(f"{MODEL} is missing; make model builds it")
    for path in (RTL, CHECKER, RESET, DECK):
        if not os.path.isfile(os.path.join(root, path)):
            raise BenchError(f"{path} is missing")

    # BUILD
    start = time.time()
    flags = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
    run(flags + ["-o", "seq_check.vvp", os.path.join(root, RTL), os.path.join(root, CHECKER)], folder, "build_check")
    run(flags + ["-o", "seq_reset.vvp", os.path.join(root, RTL), os.path.join(root, RESET)], folder, "build_reset")

    # RESET TEST
    output = run(["vvp", "-n", "seq_reset.vvp"], folder, "reset")[0]
    unknown = reset_figure(output)
    reset_lines = failures(output)
    if len(reset_lines) != unknown:
        raise BenchError(f"{len(reset_lines)} failure lines for {unknown} unknown outputs")

    # CO-SIMULATION WITH THE MODEL
    shutil.copyfile(model, os.path.join(folder, "camtide.osdi"))
    # The deck runs from a copy beside its log, so that the run's folder holds what ran.
    shutil.copyfile(os.path.join(root, DECK), os.path.join(folder, "sequencer.sp"))
    output, progress = run(["ngspice", "-b", "sequencer.sp"], folder, "sequencer")
    trouble = ngspice_trouble(output + progress)
    if trouble:
        raise BenchError(f"ngspice reports '{trouble[0]}', see {folder}/sequencer.log")
    points, iterations = ngspice_cost(output)
    total = errors(output)
    wall = time.time() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in failures(output) + reset_lines:
        print(line)
    print(f"# ngspice: {points} time points, {iterations} Newton iterations")
    print(f"# Icarus and ngspice: {used.ru_utime + used.ru_stime:.1f} s CPU, {wall:.1f} s wall")
    print(f"errors = {total}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
