#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a multi-finger transistor, and every unit of a capacitor array, as a
device of its own: ea's 56 transistors come out as 226 fingers. The kit's models take a whole device
per instance (w is the total width and ng the number of fingers; as, ad, ps and pd are totals), so
fingers with the same gate, bulk, model and length whose drain and source join the same two nets are
one device. Simulating them as one is what the schematic does, and it is what the extraction means:
nothing is dropped, the widths, diffusion areas and perimeters add, and every parasitic capacitor and
every other line passes through unchanged. Capacitor units with the same nets and size become one
instance with m. usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"a device line with a loose word {word!r}: {line}")
        key, text = word.split("=", 1)
        found[key.lower()] = text
    return found


def merge(lines):
    """The netlist's lines with parallel fingers and capacitor units merged."""
    out = []
    groups = {}
    order = []
    for line in lines:
        words = line.split()
        if not words or not words[0][:1] in "Xx" or line.lstrip().startswith("*"):
            out.append(line)
            continue
        if len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            p = parameters(words[6:], line)
            for key in ("w", "l"):
                if key not in p:
                    raise ValueError(f"a transistor with no {key}: {line}")
            if int(value(p.get("ng", "1"))) != 1 or "m" in p:
                raise ValueError(f"a transistor already merged: {line}")
            first, second = sorted((drain, source))
            key = ("mos", model, gate, bulk, first, second, p["l"])
            # areas and perimeters of the side on the first net go to the merged drain
            a_first, p_first = ("ad", "pd") if drain == first else ("as", "ps")
            a_second, p_second = ("as", "ps") if drain == first else ("ad", "pd")
            finger = {"w": value(p["w"]),
                      "ad": value(p.get(a_first, "0")), "pd": value(p.get(p_first, "0")),
                      "as": value(p.get(a_second, "0")), "ps": value(p.get(p_second, "0")),
                      "extra": {k: v for k, v in p.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
        elif len(words) >= 4 and words[3] == "cap_cmim":
            p = parameters(words[4:], line)
            if "m" in p:
                raise ValueError(f"a capacitor already merged: {line}")
            key = ("cap", words[1], words[2], p.get("w"), p.get("l"))
            finger = None
        else:
            out.append(line)
            continue
        if key not in groups:
            groups[key] = {"name": words[0], "fingers": []}
            order.append(key)
            out.append(key)
        groups[key]["fingers"].append(finger)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        if item[0] == "cap":
            _, top, bottom, w, l = item
            text.append(f"{group['name']} {top} {bottom} cap_cmim w={w} l={l} m={len(group['fingers'])}")
            continue
        _, model, gate, bulk, first, second, length = item
        fingers = group["fingers"]
        extras = {tuple(sorted(f["extra"].items())) for f in fingers}
        if len(extras) != 1:
            raise ValueError(f"fingers of {group['name']} differ in {extras}")
        total = {k: sum(f[k] for f in fingers) for k in ("w", "ad", "pd", "as", "ps")}
        rest = " ".join(f"{k}={v}" for k, v in sorted(fingers[0]["extra"].items()))
        text.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={total['w']:.6g} l={length} "
                    f"ng={len(fingers)} ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
                    f"ps={total['ps']:.6g} {rest}".rstrip())
    return text


def main(source, target):
    lines = open(source).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* {target}: generated by tools/merge_fingers.py from {source}; parallel fingers merged\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
