"""Loop-gain bench tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from kaolna.loop import LOOPS, break_loop, figures, phase_margin, read_loop_gain

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "loop_core.spice").read_text()

# The bench's own sweep, ac dec 50 1k 3G
FREQ = np.logspace(3, math.log10(3e9), 324)


def one_pole(gain, pole):
    return gain / (1 + 1j * FREQ / pole)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def two_pole_answer(gain, first, second):
    """Exact crossover and margin of a two-pole loop, from |T|^2 = 1 as a quadratic in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / first) + math.atan(fc / second))


def instances(text, cell):
    """Instance words by lowercase name within one subcircuit, continuations joined."""
    inside, found = False, {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            found[words[0].lower()] = words
    return found


def test_one_pole():
    # |T| = 1 at fp sqrt(A^2 - 1), with 90 degrees of margin
    print("one pole, A = 1000 at 10 kHz")
    fc, margin = phase_margin(FREQ, one_pole(1000, 1e4))
    assert fc == pytest.approx(1e4 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("gain, first, second", [(1e4, 3e3, 1e7), (1e3, 1e4, 3e6), (300, 3e4, 1e8)])
def test_two_pole(gain, first, second):
    fc_known, margin_known = two_pole_answer(gain, first, second)
    print(f"two poles, A = {gain:g} at {first:g} and {second:g} Hz: {margin_known:.2f} deg at {fc_known / 1e6:.3f} MHz")
    fc, margin = phase_margin(FREQ, two_pole(gain, first, second))
    assert fc == pytest.approx(fc_known, rel=5e-3)
    assert margin == pytest.approx(margin_known, abs=0.5)


def test_margin_below_zero_is_reported():
    # Three equal poles give an unstable loop whose margin is negative, not wrapped
    t = 100 / (1 + 1j * FREQ / 1e5) ** 3
    _, margin = phase_margin(FREQ, t)
    assert margin < 0


@pytest.mark.parametrize("order", [("vg", "vbn"), ("vbn", "vg")])
def test_least_margin_of_unequal_loops(order):
    measured = {"vg": phase_margin(FREQ, two_pole(1e4, 3e3, 1e7)), "vbn": phase_margin(FREQ, one_pole(1000, 1e4))}
    rows = dict(figures({name: measured[name] for name in order}))
    print(f"loops in order {order}: {rows}")
    assert rows["loop_pm_deg"] == pytest.approx(two_pole_answer(1e4, 3e3, 1e7)[1], abs=0.5)
    assert rows["loop_pm_deg"] == min(rows["vg_loop_pm_deg"], rows["vbn_loop_pm_deg"])
    assert rows["vbn_loop_pm_deg"] == pytest.approx(90.0, abs=0.1)
    assert rows["vg_loop_fc_mhz"] == pytest.approx(measured["vg"][0] / 1e6)
    assert set(rows) == {"loop_pm_deg", "vg_loop_pm_deg", "vg_loop_fc_mhz", "vbn_loop_pm_deg", "vbn_loop_fc_mhz"}


def bad_inputs():
    good = one_pole(1000, 1e4)
    resonant = good / (1 - (FREQ / 3e7) ** 2 + 1j * FREQ / (20 * 3e7))
    with_nan = good.copy()
    with_nan[100] = np.nan
    repeated = FREQ.copy()
    repeated[50] = repeated[49]
    return {
        "no crossing": (FREQ, one_pole(1e4, 1e6)),
        "low end at 1": (FREQ, one_pole(0.9, 1e4)),
        "positive feedback": (FREQ, -good),
        "quadrature at the low end": (FREQ, -1j * good),
        "pole below the sweep": (FREQ, one_pole(1e5, 300)),
        "several crossings": (FREQ, resonant),
        "non-finite": (FREQ, with_nan),
        "repeated frequency": (repeated, good),
        "decreasing frequency": (FREQ[::-1], good[::-1]),
        "unequal lengths": (FREQ[:-1], good),
        "one point": (FREQ[:1], good[:1]),
    }


@pytest.mark.parametrize("case", list(bad_inputs()))
def test_bad_loop_gain_fails(case):
    freq, t = bad_inputs()[case]
    with pytest.raises(ValueError) as error:
        phase_margin(freq, t)
    print(f"{case}: {error.value}")


def write_loop_gain(path, freq, t):
    rows = "".join(f" {f:.9e} {z.real:.9e} {z.imag:.9e}\n" for f, z in zip(freq, t))
    path.write_text(" frequency        loop_gain        loop_gain\n" + rows)


def test_wrdata_round_trip(tmp_path):
    write_loop_gain(tmp_path / "loop_vg.txt", FREQ, one_pole(1000, 1e4))
    freq, t = read_loop_gain(tmp_path / "loop_vg.txt")
    _, margin = phase_margin(freq, t)
    assert margin == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("text", [
    "",
    " frequency loop_gain loop_gain\n",
    " frequency loop_gain loop_gain\n 1e3 1e3 -2e1\n 2e3 abc 1\n",
    " frequency loop_gain loop_gain\n 1e3 1e3\n",
    " frequency v(vg) v(vg)\n 1e3 1e3 -2e1\n",
])
def test_bad_wrdata_fails(tmp_path, text):
    (tmp_path / "loop_vg.txt").write_text(text)
    with pytest.raises(ValueError):
        read_loop_gain(tmp_path / "loop_vg.txt")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_loop_gain(tmp_path / "loop_vg.txt")


@pytest.mark.parametrize("loop", list(LOOPS))
def test_break_moves_only_the_loop_gates(loop):
    text = break_loop(CELLS, loop)
    before, after = instances(CELLS, "kaolna_core"), instances(text, "kaolna_core")
    moved = {name.lower() for name in LOOPS[loop]}
    print(f"{loop} loop: moved {sorted(moved)}")
    for name, words in before.items():
        if name in moved:
            assert after[name][2] == f"{loop}_break" and after[name][:2] + after[name][3:] == words[:2] + words[3:]
        else:
            assert after[name] == words, f"{name} changed"

    # Buffer and source in the core, and nothing else added
    assert after[f"eloop_{loop}"] == [f"Eloop_{loop}", f"{loop}_buffer", "0", loop, "0", "1"]
    assert after[f"vloop_{loop}"] == [f"Vloop_{loop}", f"{loop}_break", f"{loop}_buffer", "dc", "0", "ac", "1"]
    assert set(after) - set(before) == {f"eloop_{loop}", f"vloop_{loop}"}


@pytest.mark.parametrize("slip", ["missing", "twice", "wrong gate", "not a transistor", "name taken"])
def test_break_refuses_a_changed_cell(slip):
    line = "Xbias.XMrepc xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1"
    text = {
        "missing": CELLS.replace(line + "\n", ""),
        "twice": CELLS.replace(line, line + "\n" + line),
        "wrong gate": CELLS.replace(line, line.replace(" vg ", " vq ")),
        "not a transistor": CELLS.replace(line, "Xbias.XMrepc xbias_nr vg cap_cmim w=2u l=2u"),
        "name taken": CELLS.replace("Xbias.XMh2 vg xbias_h", "Xbias.XMh2 vg_break xbias_h"),
    }[slip]
    with pytest.raises(ValueError) as error:
        break_loop(text, "vg")
    print(f"{slip}: {error.value}")


@pytest.mark.parametrize("slip", ["no cell", "two cells", "no ends"])
def test_break_needs_one_whole_cell(slip):
    text = {
        "no cell": CELLS.replace(".subckt kaolna_core", ".subckt lna_other"),
        "two cells": CELLS + CELLS[CELLS.index(".subckt kaolna_core"):],
        "no ends": CELLS.replace(".ends kaolna_core", ""),
    }[slip]
    with pytest.raises(ValueError) as error:
        break_loop(text, "vbn")
    print(f"{slip}: {error.value}")
