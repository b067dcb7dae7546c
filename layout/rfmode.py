"""Put the RF transistors back into an extracted netlist.

Usage: rfmode.py SCHEMATIC.spice EXTRACTED.spice OUT.spice

Magic writes every finger of a multi-finger device as its own one-finger
transistor, and the kit's RF model (rfmode=1) adds its gate resistance once per
instance, so Magic's netlist of M1 shows a tenth of the drawn gate resistance.
This script regroups the fingers of each rfmode=1 device of the schematic into
instances of the schematic's finger count, summing their junction areas and
perimeters, and keeps every other line, so every parasitic capacitor stays.
"""

import re
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def parse_device(line):
    words = line.split()
    nets = words[1:5]
    model = words[5]
    params = dict(word.split("=", 1) for word in words[6:])
    return words[0], nets, model, params


def rf_devices(schematic):
    """Return (gate, {drain, source}, bulk, finger width, l, fingers) of every rfmode=1 instance."""
    devices = []
    for line in open(schematic):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "rfmode=1" not in words:
            continue
        name, (drain, gate, source, bulk), model, params = parse_device(line)
        fingers = int(params.get("ng", "1"))
        finger_w = number(params["w"]) / fingers
        devices.append({"name": name, "model": model, "drain": drain, "gate": gate,
                        "source": source, "bulk": bulk, "finger_w": finger_w,
                        "l": number(params["l"]), "fingers": fingers})
    if not devices:
        raise SystemExit(f"FAIL: no rfmode=1 device in {schematic}")
    return devices


def same(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b))


def regroup(schematic, extracted, out):
    devices = rf_devices(schematic)

    # Group the schematic's RF instances by nets and size
    groups = defaultdict(list)
    for device in devices:
        key = (device["model"], device["gate"], frozenset((device["drain"], device["source"])),
               device["bulk"], round(device["finger_w"] * 1e9), round(device["l"] * 1e9))
        groups[key].append(device)

    # Collect the matching fingers from Magic's netlist
    fingers = defaultdict(list)
    kept = []
    for line in open(extracted):
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 6 and "=" not in words[5]:
            name, (drain, gate, source, bulk), model, params = parse_device(line)
            w = number(params["w"]) if "w" in params else None
            l = number(params["l"]) if "l" in params else None
            match = None
            for key, members in groups.items():
                ref = members[0]
                if (model == ref["model"] and gate == ref["gate"] and bulk == ref["bulk"]
                        and {drain, source} == {ref["drain"], ref["source"]}
                        and int(params.get("ng", "1")) == 1
                        and same(w, ref["finger_w"]) and same(l, ref["l"])):
                    match = key
            if match is not None:
                fingers[match].append((drain, params))
                continue
        kept.append(line)

    # Write one instance per schematic device, each with its own fingers
    lines = []
    for key, members in groups.items():
        found = fingers[key]
        wanted = sum(member["fingers"] for member in members)
        if len(found) != wanted:
            raise SystemExit(f"FAIL: {len(found)} extracted fingers for {len(members)} instances "
                             f"of {wanted} fingers in all ({members[0]['name']} and its copies)")
        print(f"regrouping {len(found)} fingers into {len(members)} rfmode=1 instances")
        start = 0
        for member in members:
            share = found[start:start + member["fingers"]]
            start += member["fingers"]
            totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            for drain, params in share:
                flip = drain != member["drain"]
                totals["ad"] += number(params["as" if flip else "ad"])
                totals["as"] += number(params["ad" if flip else "as"])
                totals["pd"] += number(params["ps" if flip else "pd"])
                totals["ps"] += number(params["pd" if flip else "ps"])
            w = member["finger_w"] * member["fingers"]
            lines.append(
                f"X{member['name'][1:]}_rf {member['drain']} {member['gate']} {member['source']} "
                f"{member['bulk']} {member['model']} w={w * 1e6:.4g}u l={member['l'] * 1e6:.4g}u "
                f"ng={member['fingers']} ad={totals['ad']:.6g} as={totals['as']:.6g} "
                f"pd={totals['pd']:.6g} ps={totals['ps']:.6g} pre_layout=0 rfmode=1\n")

    # Keep the header and subcircuit line first, the RF instances after them
    head = 0
    while head < len(kept) and not kept[head].lower().startswith(".subckt"):
        head += 1
    if head == len(kept):
        raise SystemExit(f"FAIL: no .subckt line in {extracted}")
    text = kept[:head + 1] + [f"* {sum(len(f) for f in fingers.values())} fingers regrouped by layout/rfmode.py\n"] \
        + lines + kept[head + 1:]
    with open(out, "w") as handle:
        handle.writelines(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    regroup(*sys.argv[1:])
