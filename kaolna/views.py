"""Integrator's views of the macro."""

import shutil
import subprocess
import sys
from pathlib import Path

from kaolna.sparams import load_touchstone
from kaolna.sweep_record import commit

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CODES = (3, 2, 1, 0)
OUT = Path("build/views")
SP_RUNS = Path("build/views/sp_runs")
CORE = "kaolna_core"

# Built files copied as they are, each under its own name in build/views
COPIED = {
    f"build/gds/{CORE}.gds": f"{CORE}.gds",
    f"build/lef/{CORE}.lef": f"{CORE}.lef",
    f"build/joined/{CORE}.spice": f"{CORE}.spice",
    "model/kaolna_lna.va": "kaolna_lna.va",
    "xschem/kaolna_lna.sym": "kaolna_lna.sym",
    "spice/kaolna_lna.spice": "kaolna_lna.spice",
    "spice/coil.spice": "coil.spice",
}

TERMINATIONS = """! Port 1: rfin, the pin ahead of the off-chip coil Lg, 50 ohm.
! Port 2: rfout through a 10 nF DC block into 50 ohm, with the mixer-input load (300 fF || 2 kohm)
! on rfout; the 50 ohm port is a measuring reference, the macro is specified into the mixer load.
! Coils as in kaolna_lna.spice (copied beside this file), vdd and vdd_dump each behind a 1 nH,
! 0.1 ohm bond wire, the bench current into ibias and en high as in the sp bench's fixture."""


def header(corner, code, run_on):
    pins = "".join("1" if code >= level else "0" for level in (3, 2, 1))
    return (f"! kaolna_lna two-port at {corner}, code {code} (gc2 gc1 gc0 = {pins}), "
            f"written by make views (kaolna/views.py) on commit {run_on}\n"
            f"! From the sp bench (bench/sp.sp) on the whole extracted core, run {SP_RUNS / 'spec' / 'sp' / corner}\n"
            + TERMINATIONS + "\n")


def run_sp():
    """S-parameter bench at every corner, without mismatch samples."""
    command = ["signoff", "sim", "signoff/kaolna.toml", "sp", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "5", "--out", str(SP_RUNS)]
    print("views: " + " ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        raise RuntimeError("the sp bench failed")


def write_touchstone(corner, code, run_on):
    source = SP_RUNS / "spec" / "sp" / corner / f"sp2_c{code}.s2p"
    if not source.is_file():
        raise RuntimeError(f"no two-port from the sp bench at {corner}, code {code}: {source}")

    # Check that the file reads as a two-port before it is handed out
    load_touchstone(source)
    target = OUT / "touchstone" / f"kaolna_lna_{corner}_code{code}.s2p"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header(corner, code, run_on) + source.read_text())
    return target


def main():
    run_on = commit()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        # Copy the layout, netlist, model and symbol views
        for source, name in COPIED.items():
            if not Path(source).is_file():
                raise RuntimeError(f"missing {source}: build it first (make layout pex lef build/gds/kaolna_core.gds)")
            shutil.copy(source, OUT / name)
            print(f"views: {OUT / name}", flush=True)

        # Model cards of every corner from make model
        for corner in CORNERS:
            card = Path("build/model") / f"kaolna_lna_{corner}.spice"
            if not card.is_file():
                raise RuntimeError(f"missing {card}: run make model first")
            shutil.copy(card, OUT / card.name)
            print(f"views: {OUT / card.name}", flush=True)

        # Touchstone files of every code and corner
        run_sp()
        for corner in CORNERS:
            for code in CODES:
                print(f"views: {write_touchstone(corner, code, run_on)}", flush=True)
    except (RuntimeError, OSError, ValueError) as error:
        sys.exit(f"views: FAIL: {error}")


if __name__ == "__main__":
    main()
