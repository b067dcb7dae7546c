"""Probed device names on the own extracted core."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "joined" / "kaolna_core.spice"
SOURCES = sorted([*ROOT.glob("bench/*.sp"), *ROOT.glob("bench/*.spice"), *ROOT.glob("kaolna/*.py")])

# A device probe into the core, @n.xdut.xcore.xbias.xmnc.nsg13_lv_nmos[vds], names the core's
# instance xbias.xmnc; the kit's MOS or diode subcircuit adds the last level
PROBE = re.compile(r"@[a-z]\.xdut\.xcore\.([\w.]+?)\.(?:[a-z]sg13_|diode)\w+\[", re.IGNORECASE)


def probed(paths):
    """Every core instance probed in the given files, with the files that probe it."""
    names = {}
    for path in paths:
        for name in PROBE.findall(path.read_text()):
            names.setdefault(name.lower(), set()).add(path.name)
    return names


def instances(path):
    """Instance names of a netlist, lower case, continuation lines skipped."""
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][:1].isalpha() and not line.startswith("."):
            names.add(words[0].lower())
    return names


def test_probe_pattern_reads_a_probe():
    text = "let i = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids] + @n.xdut.xcore.xbias.xmrepa.nsg13_lv_nmos[vds]"
    assert PROBE.findall(text) == ["xbuf.xmsf", "xbias.xmrepa"]
    assert PROBE.findall("set esd_current = @d.xdut.xcore.xesdoutup.diodevdd_2kv[id]") == ["xesdoutup"]


def test_instances_skip_comments_and_controls(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* title\n.subckt kaolna_core a b\nXbias.XMnc a b a b sg13_lv_nmos w=1u\n+ l=1u\nC0 a b 1f\n.ends\n")
    assert instances(netlist) == {"xbias.xmnc", "c0"}


def test_benches_probe_the_core():
    print(f"reading probes from {len(SOURCES)} bench and script files", flush=True)
    assert probed(SOURCES), "no bench probes a device of the core, so the probe pattern is out of date"


def test_every_probe_exists_in_the_extracted_core():
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing: build it with make pex before the tests")
    names = instances(CORE)
    missing = {name: sorted(files) for name, files in probed(SOURCES).items() if name not in names}
    print(f"{len(probed(SOURCES))} probed instances checked against {CORE.name}", flush=True)
    assert not missing, f"probed instances missing from {CORE.name}: {missing}"
