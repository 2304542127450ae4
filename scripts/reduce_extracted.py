#!/usr/bin/env python3
"""Reduce a flat extracted netlist as a parasitic extractor's reduction step does.

Magic writes one MOS instance a finger. Fingers of one device share all four nets, so the
simulator evaluates the same equations once a finger. This script writes each such group as
one instance with m equal to the number of fingers, and drops dummies whose four terminals
are one net (no voltage across them, so they carry no current and no charge). Everything else
is copied as it stands: the capacitors, the MIM capacitors and every net name.

The merge keeps each net's junction area and perimeter: a finger's ad and pd belong to its
drain net and its as and ps to its source net, and PSP is symmetric in drain and source, so the
group's totals on each net are divided by its number of fingers. The kit scales each
instance's mismatch of threshold and mobility by 1/sqrt(m w l), so a merged instance keeps the
spread of the fingers' mean. A finger without a drain or source area stops the script: the kit
computes the junctions of an instance whose source area is zero, which a merge would change.

Usage: reduce_extracted.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix, as Magic writes them."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}[m.group(2)]
    return float(m.group(1)) * scale


def logical_lines(text):
    """Join continuation lines; keep comments and blank lines as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, params) of a MOS instance line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    positional = [t for t in tokens[1:] if "=" not in t]
    if not any(MOS.match(t) for t in positional):
        return None
    if len(positional) != 5 or not MOS.match(positional[4]):
        raise NetlistError(f"MOS instance without four nets and a model: {line}")
    if any("=" in t for t in tokens[1:6]):
        raise NetlistError(f"parameter among the nets: {line}")
    params = OrderedDict()
    for t in tokens[6:]:
        key, sep, value = t.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"unreadable parameter {t!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS without {key}: {line}")
        spice_number(params[key])
    for key in JUNCTION + ("m",):
        if key in params:
            spice_number(params[key])
    return tokens[0], tokens[1:5], tokens[5], params


def reduce(text):
    out = []
    groups = OrderedDict()
    inside = False
    dropped = merged = 0

    def flush():
        for (model, g, b, nets, fixed), members in groups.items():
            count = sum(spice_number(p.get("m", "1")) for _, _, p in members)
            area = {}
            for _, (d, s), p in members:
                mult = spice_number(p.get("m", "1"))
                for net, a, per in ((d, "ad", "pd"), (s, "as", "ps")):
                    acc = area.setdefault(net, [0.0, 0.0])
                    acc[0] += mult * spice_number(p.get(a, "0"))
                    acc[1] += mult * spice_number(p.get(per, "0"))
            name = members[0][0]
            d, s = nets
            if d == s:
                ad = as_ = area[d][0] / 2 / count
                pd = ps = area[d][1] / 2 / count
            else:
                ad, pd = area[d][0] / count, area[d][1] / count
                as_, ps = area[s][0] / count, area[s][1] / count
            fields = [name, d, g, s, b, model]
            fields += [f"{k}={v}" for k, v in fixed]
            fields += [f"ad={ad:.9g}", f"pd={pd:.9g}", f"as={as_:.9g}", f"ps={ps:.9g}",
                       f"m={count:g}"]
            out.append(" ".join(fields))
        groups.clear()

    for line in logical_lines(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"MOS outside a subcircuit: {line}")
        name, (d, g, s, b), model, params = mos
        if d == g == s == b:
            dropped += 1
            continue
        if any(spice_number(params.get(k, "0")) <= 1e-50 for k in ("ad", "as")):
            # The kit computes all four junction values of an instance whose source area is
            # zero, so such a finger, or a merged one that ends with no area on its source
            # side, would not keep its junctions.
            raise NetlistError(f"finger without a drain or source area: {line}")
        fixed = tuple((k, v) for k, v in params.items() if k not in JUNCTION + ("m",))
        key = (model, g, b, tuple(sorted((d, s))), fixed)
        groups.setdefault(key, []).append((name, (d, s), params))
        merged += 1
    if inside:
        raise NetlistError("no .ends")
    if merged == 0:
        raise NetlistError("no MOS instance found")
    return "\n".join(out) + "\n", dropped, merged


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        reduced, dropped, fingers = reduce(text)
    except (OSError, NetlistError) as e:
        print(f"reduce_extracted: {e}", file=sys.stderr)
        return 1
    instances = sum(1 for l in reduced.splitlines() if parse_mos(l))
    header = (f"* Generated by scripts/reduce_extracted.py from {argv[1]}: {fingers} MOS fingers "
              f"as {instances} instances, {dropped} shorted dummies dropped\n")
    with open(argv[2], "w") as f:
        f.write(header + reduced)
    print(header.strip()[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
