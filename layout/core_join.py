#!/usr/bin/env python3
# Own extracted netlist of the whole core


import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import join  # noqa: E402

USAGE = "usage: core_join.py CORE.spice LEAF.spice [LEAF.spice ...] EXTRACTED.spice OUT.spice"
ESD = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
WITHOUT_ESD = "_esdless"


def subckts(paths):
    """Every subcircuit of the given files by lower-case name: (name, ports, body lines)."""
    found = {}
    for path in paths:
        lines = join.spice_lines(path)
        current = None
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                if current is not None:
                    raise join.JoinError(f"{path}: .subckt {words[1]} inside {current[0]}")
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif key == ".ends":
                if current is None:
                    raise join.JoinError(f"{path}: .ends with no .subckt")
                if current[0].lower() in found:
                    raise join.JoinError(f"{path}: subcircuit {current[0]} defined twice")
                found[current[0].lower()] = current
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise join.JoinError(f"{path}: {current[0]} has no .ends")
    return found


def instance_nets(words, cells):
    """Nets and cell of a subcircuit instance line, or None for any other line."""
    if words[0][:1].upper() != "X":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain or plain[-1].lower() not in cells:
        return None
    return plain[:-1], plain[-1].lower()


# Magic extracts the core flat and numbers its fingers X0, X1, ... in no fixed order, so a probe by
# instance name would find nothing. Flatten the schematic the way the extraction names nets (inner
# net n of instance Xbias is xbias_n), join the fingers by their terminals, and name each device by
# its schematic path, Xbias.XMnc, which ngspice reaches as @n.xdut.xcore.xbias.xmnc.nsg13_lv_nmos.
def flatten(core, cells):
    """MOS lines of the core with each leaf's transistors named Xleaf.XMname on the extraction's nets."""
    name, ports, body = cells[core.lower()]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        words = line.split()
        leaf = instance_nets(words, cells)
        if leaf is None:
            if join.is_mos(line):
                lines.append(line)
            continue
        nets, cell = leaf
        _, leaf_ports, leaf_body = cells[cell]
        if len(nets) != len(leaf_ports):
            raise join.JoinError(f"{words[0]}: {len(nets)} nets for the {len(leaf_ports)} ports of {cell}")
        mapping = {port.lower(): net for port, net in zip(leaf_ports, nets)}
        prefix = words[0].lower()
        for inner in leaf_body:
            if not join.is_mos(inner):
                if instance_nets(inner.split(), cells) is not None:
                    raise join.JoinError(f"{cell}: nested subcircuit {inner.split()[0]} is not flattened")
                continue
            device = inner.split()
            terminals = [mapping.get(net.lower(), f"{prefix}_{net.lower()}") for net in device[1:5]]
            lines.append(" ".join([f"{words[0]}.{device[0]}", *terminals, *device[5:]]))
    lines.append(".ends")
    return name, lines


def esd_lines(core, cells):
    """The core's own ESD diode instances, which stand on top-level nets only."""
    _, _, body = cells[core.lower()]
    lines = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][:1].upper() == "X" and words[-1].lower() in ESD:
            lines.append(line)
    return lines


def esdless_schematic(core, cells, out):
    """The core's schematic without its ESD diodes, which the Magic extraction of the core without them matches."""
    name, ports, body = cells[core.lower()]
    esd = set(esd_lines(core, cells))
    lines = [f".subckt {name}{WITHOUT_ESD} {' '.join(ports)}"]
    lines += [line for line in body if line not in esd]
    lines.append(f".ends {name}{WITHOUT_ESD}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(f"* {name} without its ESD diodes, written by layout/core_join.py\n" + "\n".join(lines) + "\n")
    print(f"core_join {name}: wrote {out} without {len(esd)} ESD instances")


# Magic cannot extract the kit's ESD diodes, so the core is extracted without them
# (layout/core_esdless.tcl) and the diodes come back here on their own nets
def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--esdless":
        _, core, out = arguments
        try:
            cells = subckts([core])
            esdless_schematic(join.subckt_name(join.spice_lines(core), core), cells, out)
        except join.JoinError as error:
            print(f"core_join: FAIL: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    core, *leaves, extracted, out = arguments
    try:
        cells = subckts([core, *leaves])
        name = join.subckt_name(join.spice_lines(core), core)
        _, lines = flatten(name, cells)
        print(f"core_join {name}: {sum(1 for line in lines if join.is_mos(line))} schematic transistors after flattening")

        with tempfile.TemporaryDirectory() as scratch:
            # Name the extraction as the core
            text = Path(extracted).read_text()
            drawn = join.subckt_name(join.spice_lines(extracted), extracted)
            if drawn.lower() != f"{name}{WITHOUT_ESD}".lower():
                raise join.JoinError(f"{extracted} holds {drawn}, not {name}{WITHOUT_ESD}")
            renamed = Path(scratch) / f"{name}.extracted.spice"
            renamed.write_text(re.sub(rf"(?im)^(\.(?:subckt|ends)\s+){re.escape(drawn)}\b", rf"\g<1>{name}", text))

            # Join the fingers against the flat schematic
            flat = Path(scratch) / f"{name}.flat.spice"
            flat.write_text("\n".join(lines) + "\n")
            join.join(flat, renamed, out)

        # Put the ESD diodes back ahead of .ends
        esd = esd_lines(name, cells)
        joined = Path(out).read_text().splitlines()
        end = max(index for index, line in enumerate(joined) if line.lower().startswith(".ends"))
        joined[end:end] = [f"* {len(esd)} ESD diodes from {core}, which Magic does not extract", *esd]
        Path(out).write_text("\n".join(joined) + "\n")
        print(f"core_join {name}: added {len(esd)} ESD instances to {out}")
    except join.JoinError as error:
        print(f"core_join: FAIL: {error}", file=sys.stderr)
        if Path(out).exists():
            Path(out).unlink()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
