#!/usr/bin/env python3
# Finger joining of extracted cells

import re
import sys
from collections import defaultdict
from pathlib import Path

USAGE = "usage: join.py SCHEMATIC.spice EXTRACTED.spice OUT.spice"
MOS_MODEL = re.compile(r"sg13_\w+_[np]mos$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZE_KEYS = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
TOLERANCE = 1e-3


class JoinError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise JoinError(f"{where}: unparsed value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def same(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def spice_lines(path):
    if not Path(path).is_file():
        raise JoinError(f"missing input {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line, where):
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise JoinError(f"{where}: unparsed transistor {line!r}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise JoinError(f"{where}: unparsed transistor {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "params": params, "line": line}


def is_mos(line):
    words = line.split()
    return len(words) > 5 and words[0][:1].upper() == "X" and MOS_MODEL.match(words[5]) is not None


def subckt_name(lines, path):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            return words[1]
    raise JoinError(f"{path}: no .subckt line")


def size(device, key, where, default=None):
    if key not in device["params"]:
        if default is None:
            raise JoinError(f"{where}: {device['name']} has no {key}")
        return default
    return number(device["params"][key], f"{where} {device['name']}")


def read_schematic(path):
    lines = spice_lines(path)
    devices = []
    for line in lines:
        if not is_mos(line):
            continue
        device = parse_mos(line, path)
        fingers = size(device, "ng", path, 1)
        if fingers != int(fingers) or fingers < 1:
            raise JoinError(f"{path}: {device['name']} has ng={device['params']['ng']}")
        if size(device, "m", path, 1) != 1:
            raise JoinError(f"{path}: {device['name']} has m={device['params']['m']}; "
                            "copies made with m= share one mismatch draw, so draw them as instances")
        device["fingers"] = int(fingers)
        device["w"] = size(device, "w", path)
        device["l"] = size(device, "l", path)
        device["finger_w"] = device["w"] / device["fingers"]
        devices.append(device)
    return subckt_name(lines, path), devices


def read_extracted(path):
    lines = spice_lines(path)
    fingers = []
    others = []
    for line in lines:
        if not is_mos(line):
            others.append(line)
            continue
        finger = parse_mos(line, path)
        if size(finger, "ng", path, 1) != 1 or size(finger, "m", path, 1) != 1:
            raise JoinError(f"{path}: {finger['name']} is not a single finger")
        finger["w"] = size(finger, "w", path)
        finger["l"] = size(finger, "l", path)
        for key in ("ad", "as", "pd", "ps"):
            finger[key] = size(finger, key, path, 0.0)
        fingers.append(finger)
    return subckt_name(lines, path), fingers, others


def net_key(device):
    return (device["model"], device["gate"], frozenset((device["drain"], device["source"])),
            device["bulk"])


def extras(device):
    return {key: value for key, value in device["params"].items() if key not in SIZE_KEYS}


def instance_line(name, nets, model, width, length, fingers, areas, params):
    words = [name, *nets, model, f"w={width * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={fingers}"]
    words += [f"{key}={areas[key]:.6g}" for key in ("ad", "as", "pd", "ps")]
    words += [f"{key}={value}" for key, value in params.items()]
    return " ".join(words)


def join_device(device, share, where):
    width = sum(finger["w"] for finger in share)
    if not same(width, device["w"]):
        raise JoinError(f"{where}: {device['name']} has {width * 1e6:.4g}u of fingers, "
                        f"the schematic {device['w'] * 1e6:.4g}u")

    # Sum the junctions as seen from the schematic's drain
    areas = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    params = {}
    for finger in share:
        flip = finger["drain"] != device["drain"]
        areas["ad"] += finger["as" if flip else "ad"]
        areas["as"] += finger["ad" if flip else "as"]
        areas["pd"] += finger["ps" if flip else "pd"]
        areas["ps"] += finger["pd" if flip else "ps"]
        if params and extras(finger) != params:
            raise JoinError(f"{where}: fingers of {device['name']} differ in {extras(finger)} and {params}")
        params = extras(finger)

    # Keep the schematic's own options such as rfmode=1, which extraction may drop
    params.update(extras(device))
    nets = (device["drain"], device["gate"], device["source"], device["bulk"])
    return instance_line(device["name"], nets, device["model"], device["w"], device["l"],
                         device["fingers"], areas, params)


def join_dummies(dummies):
    groups = defaultdict(list)
    for finger in dummies:
        groups[(finger["model"], finger["drain"], round(finger["w"] * 1e9), round(finger["l"] * 1e9))].append(finger)
    lines = []
    for index, ((model, net, _, _), share) in enumerate(groups.items(), start=1):
        areas = {key: sum(finger[key] for finger in share) for key in ("ad", "as", "pd", "ps")}
        params = extras(share[0])
        lines.append(instance_line(f"Xdummy_{index}", (net,) * 4, model, sum(f["w"] for f in share),
                                   share[0]["l"], len(share), areas, params))
    return lines


def join(schematic, extracted, out):
    cell, devices = read_schematic(schematic)
    drawn, fingers, others = read_extracted(extracted)
    if cell != drawn:
        raise JoinError(f"{schematic} holds {cell}, {extracted} holds {drawn}")
    print(f"join {cell}: {len(fingers)} fingers, {len(devices)} schematic transistors")

    # Group the schematic's transistors by nets and length
    groups = defaultdict(list)
    for device in devices:
        groups[net_key(device) + (round(device["l"] * 1e9),)].append(device)

    # Sort every finger into its group, or among the dummies
    found = defaultdict(list)
    dummies = []
    for finger in fingers:
        key = net_key(finger) + (round(finger["l"] * 1e9),)
        if key in groups:
            widths = [device["finger_w"] for device in groups[key]]
            if not any(same(finger["w"], width) for width in widths):
                raise JoinError(f"{extracted}: {finger['name']} is {finger['w'] * 1e6:.4g}u wide, "
                                f"{groups[key][0]['name']} and the other transistors on its nets have fingers of "
                                + ", ".join(f"{width * 1e6:.4g}u" for width in sorted(set(widths))))
            found[key].append(finger)
        elif finger["drain"] == finger["gate"] == finger["source"] == finger["bulk"]:
            dummies.append(finger)
        else:
            raise JoinError(f"{extracted}: {finger['name']} ({finger['drain']} {finger['gate']} "
                            f"{finger['source']} {finger['bulk']}, l={finger['l'] * 1e6:.4g}u) "
                            "matches no schematic transistor")

    # Hand out the fingers in schematic order, equal shares to equal copies
    joined = []
    for key, members in groups.items():
        for width in sorted({round(device["finger_w"] * 1e12) for device in members}):
            sharing = [device for device in members if round(device["finger_w"] * 1e12) == width]
            pool = [finger for finger in found[key] if same(finger["w"], sharing[0]["finger_w"])]
            wanted = sum(device["fingers"] for device in sharing)
            if len(pool) != wanted:
                raise JoinError(f"{extracted}: {len(pool)} fingers for {', '.join(d['name'] for d in sharing)}, "
                                f"which have {wanted}")
            start = 0
            for device in sharing:
                share = pool[start:start + device["fingers"]]
                start += device["fingers"]
                if any(finger["as"] <= 0 for finger in share):
                    raise JoinError(f"{extracted}: a finger of {device['name']} has no source area, "
                                    "so the kit would compute its junctions and a sum would lose them")
                joined.append((devices.index(device), join_device(device, share, extracted)))
    joined = [line for _, line in sorted(joined)]

    # Check that no name is taken twice
    dummy_lines = join_dummies(dummies)
    names = [line.split()[0].lower() for line in joined + dummy_lines]
    names += [line.split()[0].lower() for line in others if line.strip() and line.split()[0][:1].isalpha()]
    clash = {name for name in names if names.count(name) > 1}
    if clash:
        raise JoinError(f"{extracted}: {', '.join(sorted(clash))} used twice")

    # Write the joined transistors ahead of Magic's other lines
    head = next(index for index, line in enumerate(others) if line.lower().startswith(".subckt"))
    note = (f"* {len(fingers)} fingers joined by layout/join.py: "
            f"transistors {len(joined)}, dummy instances {len(dummy_lines)}")
    text = others[:head + 1] + [note] + joined + dummy_lines + others[head + 1:]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text) + "\n")
    print(f"join {cell}: wrote {out}, transistors {len(joined)}, dummy instances {len(dummy_lines)}")


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        join(*arguments)
    except JoinError as error:
        print(f"join: FAIL: {error}", file=sys.stderr)
        if Path(arguments[2]).exists():
            Path(arguments[2]).unlink()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
