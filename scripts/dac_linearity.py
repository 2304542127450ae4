import argparse
import math
import os
import re
import sys

import numpy as np

RANGES = ("hi", "lo")
CODES = range(11)
COLUMNS = ["range", "code", "ie_a", "idac_a"]

# ngspice goes on after an operating point that did not converge, or that it finished as a
# transient, so the log is read for both.
FAILURES = re.compile(r"transient op|aborted|too small|singular|error|iteration limit", re.IGNORECASE)


class TableError(Exception):
    pass


def read(path):
    """Per-code currents of both ranges, as {range: {code: {column: value}}}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line does not name the columns {' '.join(COLUMNS)}")

    table = {name: {} for name in RANGES}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields, {len(COLUMNS)} expected")
        if fields[0] not in table:
            raise TableError(f"{where}: unknown range {fields[0]}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise TableError(f"{where}: {error}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{where}: a value is not finite")
        code = int(numbers[0])
        if code != numbers[0] or code not in CODES:
            raise TableError(f"{where}: code {fields[1]} is not one of 0 to {CODES[-1]}")
        if code in table[fields[0]]:
            raise TableError(f"{where}: code {code} of range {fields[0]} appears twice")
        table[fields[0]][code] = dict(zip(COLUMNS[2:], numbers[1:]))

    for name in RANGES:
        missing = [code for code in CODES if code not in table[name]]
        if missing:
            raise TableError(f"{path}: range {name} lacks code {', '.join(map(str, missing))}")
    return table


def converged(path, points=len(RANGES) * len(CODES)):
    """Fails on a log that shows an operating point that did not converge, or fewer than points."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURES.search(line):
            raise TableError(f"{path}, line {number}: {line.strip()}")
    solved = text.count("No. of Data Rows : 1")
    if solved != points:
        raise TableError(f"{path}: {solved} operating points, {points} expected")
    if "Total iterations" not in text:
        raise TableError(f"{path}: no iteration count, so the run did not reach its end")


def linearity(currents):
    """LSB, INL at every code and DNL of every step, in LSB against the line through the end points."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise TableError(f"full scale {currents[-1]:.4g} A is not above code 0 ({currents[0]:.4g} A)")
    ideal = currents[0] + lsb * np.arange(len(currents))
    return lsb, (currents - ideal) / lsb, np.diff(currents) / lsb - 1


def spread(tables):
    """INL and DNL of each sample in each range, from {sample: table}, with the worst sample and
    the 3-sigma figure: the largest over the codes (or steps) of the mean's magnitude plus three
    standard deviations of the samples."""
    if len(tables) < 2:
        raise TableError(f"{len(tables)} samples, at least two are needed for a standard deviation")
    names = list(tables)
    result = {}
    for name in RANGES:
        inl, dnl = zip(*(linearity(currents(tables[sample], name))[1:] for sample in names))
        found = {"inl": np.array(inl), "dnl": np.array(dnl)}
        for kind in ("inl", "dnl"):
            values = found[kind]
            worst = np.max(np.abs(values), axis=1)
            found[f"{kind}_worst"] = float(np.max(worst))
            found[f"{kind}_worst_sample"] = names[int(np.argmax(worst))]
            found[f"{kind}_3sigma"] = float(np.max(np.abs(values.mean(axis=0)) + 3 * values.std(axis=0, ddof=1)))
        result[name] = found
    return result


def currents(table, name, column="ie_a"):
    return [table[name][code][column] for code in CODES]


def figures(table):
    result = []
    full_hi, full_lo = currents(table, "hi")[-1], currents(table, "lo")[-1]
    result.append(("ifs_hi_ma", full_hi * 1e3))
    result.append(("ifs_lo_ua", full_lo * 1e6))
    result.append(("idac_fs_ua", table["hi"][CODES[-1]]["idac_a"] * 1e6))
    result.append(("range_ratio_error_pct", (full_hi / (10 * full_lo) - 1) * 100))
    for name in RANGES:
        lsb, inl, dnl = linearity(currents(table, name))
        result.append((f"lsb_{name}_ua", lsb * 1e6))
        result.append((f"zero_{name}_na", currents(table, name)[0] * 1e9))
        result.append((f"inl_{name}_lsb", float(np.max(np.abs(inl)))))
        result.append((f"dnl_{name}_lsb", float(np.max(np.abs(dnl)))))
    return result


def write(table, path):
    with open(path, "w") as handle:
        handle.write("range code ie_ua idac_ua inl_lsb dnl_lsb\n")
        for name in RANGES:
            _, inl, dnl = linearity(currents(table, name))
            for code in CODES:
                row = table[name][code]
                step = f"{dnl[code - 1]:+.4f}" if code > 0 else "-"
                handle.write(f"{name} {code} {row['ie_a'] * 1e6:.4f} {row['idac_a'] * 1e6:.4f} {inl[code]:+.4f} {step}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="End-point INL and DNL of the DAC from the per-code currents of benches/dac_transfer.sp.")
    parser.add_argument("file", nargs="?", help="code table (default: dac_codes.txt in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="ngspice log of the run (default: run.log beside the table)")
    parser.add_argument("--table", help="per-code output table (default: dac_transfer.txt beside the table)")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_codes.txt")
    folder = os.path.dirname(path) or "."
    try:
        converged(args.log or os.path.join(folder, "run.log"))
        table = read(path)
        found = figures(table)
        write(table, args.table or os.path.join(folder, "dac_transfer.txt"))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
