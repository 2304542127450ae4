"""Newton iterations of every ngspice run of sign-off runs, weighted by each run's MOS count."""

import argparse
import os
import re
import sys

SINGLE_CHANNEL_MOS = 513   # MOS instances of the camtide schematic
MOS_SUBCIRCUIT = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$", re.IGNORECASE)
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)
CIRCUIT = re.compile(r"^Circuit: ", re.MULTILINE)
RESET = re.compile(r"^\s*reset\s*$", re.MULTILINE | re.IGNORECASE)


class CountError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw:
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def netlist(deck):
    """Subcircuit bodies and top-level instances of a deck and the files it includes."""
    subcircuits, top, models = {}, [], []
    pending, seen = [os.path.abspath(deck)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                included = words[1].strip("'\"")
                if not os.path.isabs(included):
                    included = os.path.join(os.path.dirname(path), included)
                if not os.path.isfile(included):
                    raise CountError(f"{path} includes {included}, which is missing")
                pending.append(os.path.abspath(included))
            elif keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif keyword[0] in "xn":
                # The kit's MOS are subcircuits; an OSDI instance in a project file is the model.
                body = top if current is None else subcircuits[current]
                if keyword[0] == "n":
                    models.append(words[0])
                else:
                    names = [word for word in words[1:] if "=" not in word]
                    if not names:
                        raise CountError(f"{path}: instance without a subcircuit: {line}")
                    body.append(names[-1].lower())
    return subcircuits, top, models


def mos_count(deck):
    """MOS instances that the deck simulates, and whether it holds the Verilog-A model."""
    subcircuits, top, models = netlist(deck)
    memo = {}

    def count(name):
        if MOS_SUBCIRCUIT.match(name):
            return 1
        if name not in subcircuits:
            return 0
        if name not in memo:
            memo[name] = 0
            memo[name] = sum(count(child) for child in subcircuits[name])
        return memo[name]

    return sum(count(name) for name in top), bool(models)


def iterations(log, deck):
    """Newton iterations of one ngspice run from the rusage statistics in its log.

    A deck that resets before each analysis prints the statistics of each, and they add up;
    otherwise the statistics grow over the run, and the last print holds them all."""
    with open(log, errors="replace") as handle:
        text = handle.read()
    counts = [int(value) for value in ITERATIONS.findall(text)]
    if not counts:
        raise CountError(f"{log} has no Newton iteration count (rusage)")
    with open(deck, errors="replace") as handle:
        resets = bool(RESET.search(handle.read()))
    return sum(counts) if resets else counts[-1]


def ngspice_logs(folder):
    """Every ngspice log of a sign-off output folder, each with its deck."""
    if not os.path.isdir(folder):
        raise CountError(f"no sign-off output in {folder}")
    found = []
    for directory, subfolders, files in os.walk(folder):
        subfolders.sort()
        if "spec" not in directory.split(os.sep):
            continue
        for name in sorted(files):
            if not name.endswith(".log"):
                continue
            log = os.path.join(directory, name)
            with open(log, errors="replace") as handle:
                if not CIRCUIT.search(handle.read()):
                    continue
            deck = os.path.join(directory, name[:-4] + ".sp")
            if not os.path.isfile(deck):
                raise CountError(f"{log} is an ngspice log without its deck {os.path.basename(deck)}")
            found.append((log, deck))
    return found


def tally(folders):
    """Runs, raw and MOS-weighted iterations of the transistor runs; and of the model's runs."""
    total = {"circuit": [0, 0, 0.0], "model": [0, 0, 0.0]}
    rows = []
    for folder in folders:
        logs = ngspice_logs(folder)
        if not logs:
            raise CountError(f"{folder} holds no ngspice run")
        for log, deck in logs:
            mos, model = mos_count(deck)
            count = iterations(log, deck)
            kind = "model" if model or mos == 0 else "circuit"
            weighted = count * mos / SINGLE_CHANNEL_MOS
            total[kind][0] += 1
            total[kind][1] += count
            total[kind][2] += weighted
            rows.append((os.path.relpath(log, folder), kind, mos, count, weighted))
    return total, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders (build/signoff/NAME)")
    parser.add_argument("--runs", help="write each run's count to this file")
    arguments = parser.parse_args()
    try:
        total, rows = tally(arguments.folders)
    except (CountError, OSError) as error:
        print(f"newton_sum: {error}", file=sys.stderr)
        return 1
    if arguments.runs:
        with open(arguments.runs, "w") as handle:
            handle.write("log kind mos iterations weighted\n")
            for row in rows:
                handle.write(f"{row[0]} {row[1]} {row[2]} {row[3]} {row[4]:.0f}\n")
    runs, raw, weighted = total["circuit"]
    print(f"transistor runs: {runs}, Newton iterations {raw:,}, "
          f"weighted by MOS count over {SINGLE_CHANNEL_MOS}: {weighted:,.0f}")
    runs, raw, weighted = total["model"]
    print(f"model and RTL runs, counted apart: {runs}, Newton iterations {raw:,}, "
          f"weighted by MOS count: {weighted:,.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
