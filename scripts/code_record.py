import argparse
import datetime
import math
import os
import re
import sys

RANGES = {"pulse_code_lo": "low", "pulse_code_hi": "high"}
PHASES = ("cath", "anod")
# Figures that pulse_figures.py prints once for each phase, cathodic first.
TWICE = ("q_phase_nc", "fs_error_pct", "overshoot_pct", "q_lead_pc", "e_lowest_mv", "e_above_vdd_mv")
ONCE = ("mismatch_pct", "wakeup_us", "final_cath_ua", "idac_ua")
COLUMNS = [("range", "{}"), ("corner", "{}"), ("code", "{}"), ("final_cath_ua", "{:.4g}"),
           ("q_cath_nc", "{:.4g}"), ("q_anod_nc", "{:.4g}"), ("mismatch_pct", "{:+.3f}"),
           ("overshoot_cath_pct", "{:.3f}"), ("overshoot_anod_pct", "{:.3f}"), ("wakeup_us", "{:.3f}"),
           ("fs_error_cath_pct", "{:+.3f}"), ("lead_pc", "{:.2f}"), ("e_lowest_mv", "{:.1f}"),
           ("e_above_vdd_mv", "{:.1f}"), ("iterations", "{}")]
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def figures(text):
    """The figures of one pulse from what pulse_figures.py printed, each phase's under its own name."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{match.group(1)} printed {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{match.group(1)} is not finite")
            printed.setdefault(match.group(1), []).append(value)
    found = {}
    for name in TWICE:
        values = printed.get(name, [])
        if len(values) != len(PHASES):
            raise RecordError(f"{name} printed {len(values)} times, {len(PHASES)} expected")
        stem, unit = name.rsplit("_", 1)
        for phase, value in zip(PHASES, values):
            found[f"{stem.replace('_phase', '')}_{phase}_{unit}"] = value
    for name in ONCE:
        values = printed.get(name, [])
        if len(values) != 1:
            raise RecordError(f"{name} printed {len(values)} times, once expected")
        found[name] = values[0]
    # the worst phase of the electrode and lead-charge figures
    found["lead_pc"] = max(found["q_lead_cath_pc"], found["q_lead_anod_pc"])
    found["e_lowest_mv"] = min(found["e_lowest_cath_mv"], found["e_lowest_anod_mv"])
    found["e_above_vdd_mv"] = max(found["e_above_vdd_cath_mv"], found["e_above_vdd_anod_mv"])
    return found


def iterations(text):
    """Newton iterations of the transient, from ngspice's rusage."""
    found = re.findall(r"Transient iterations\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise RecordError("no transient iteration count in the log")
    return int(found[0])


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def pulse(run, bench, corner, code):
    """Figures of one run of the sweep, by the folder that signoff sim gives it."""
    folder = os.path.join(run, "spec", bench, f"{corner}_code_{float(code):.1f}")
    found = figures(read(os.path.join(folder, "post.log")))
    found["iterations"] = iterations(read(os.path.join(folder, "run.log")))
    return found


def table(run, benches, corners, codes):
    """Every line of the record, and the runs that gave no figures with their reason."""
    lines, failed = [], []
    header = [name for name, _ in COLUMNS]
    lines.append(" ".join(f"{name:>{max(len(name), 8)}}" for name in header))
    for bench in benches:
        for corner in corners:
            for code in codes:
                fields = {"range": RANGES[bench], "corner": corner, "code": code}
                try:
                    fields.update(pulse(run, bench, corner, code))
                except RecordError as error:
                    failed.append(f"{RANGES[bench]} range, {corner}, code {code}: {error}")
                    continue
                cells = [form.format(fields[name]) for name, form in COLUMNS]
                lines.append(" ".join(f"{cell:>{max(len(name), 8)}}" for cell, (name, _) in zip(cells, COLUMNS)))
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the pulse figures against code from a run of make codes.")
    parser.add_argument("run", help="folder of the sweep, such as build/signoff/codes")
    parser.add_argument("--benches", nargs="+", default=list(RANGES))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--codes", default="1,2,3,5,10")
    parser.add_argument("--log", help="what signoff sim printed, copied into the record")
    args = parser.parse_args(argv)
    benches = args.benches
    unknown = [bench for bench in benches if bench not in RANGES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    try:
        codes = [int(code) for code in args.codes.split(",")]
    except ValueError:
        parser.error(f"codes {args.codes} are not whole numbers")
    corners = args.corners.split(",")

    lines, failed = table(args.run, benches, corners, codes)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    print(f"Pulse figures against code, written by make codes (scripts/code_record.py) on {today}.")
    print(f"Benches {', '.join(benches)} of signoff/camtide.toml at {', '.join(corners)}, codes {', '.join(map(str, codes))}:")
    print("whole circuit with the drawn core from its extracted layout, every other block from its schematic.")
    print("Charges run from each command to the next, overshoot is the peak over the final current (mean of the")
    print("last 5 us of the phase), wake-up is to within 2% of that final current from PD falling, and iterations")
    print("are ngspice's Newton iterations of the transient. lead_pc, e_lowest_mv and e_above_vdd_mv are the worse")
    print("phase's charge through the tissue ahead of half of one unit, lowest electrode voltage and excursion above")
    print("VDD.")
    print()
    print("\n".join(lines))
    if failed:
        print()
        print("RUNS WITHOUT FIGURES")
        print("\n".join(failed))
    if args.log:
        print()
        print("SUMMARY BY SIGNOFF SIM")
        try:
            print(read(args.log).rstrip())
        except RecordError as error:
            print(error)
    if failed:
        print(f"error: {len(failed)} of {len(benches) * len(corners) * len(codes)} runs gave no figures", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
