"""Model bench."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kaolna import behaviour, cubic, freq, opcheck
from kaolna.behaviour import CODE_UNITS, PATTERNS, TONES, WINDOW
from kaolna.report import emit
from kaolna.spectrum import two_tone_products
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "kaolna_lna.va"

# Fitting grid, and a held-out grid with no point on it
FIT_FREQS = 1e6 * np.arange(1800.0, 2601.0, 20.0)
HELD_FREQS = 1e6 * np.concatenate([[1921.0], np.arange(1925.0, 2396.0, 10.0), [2399.0]])
TRAN = f"tran 5p {WINDOW[1] * 1e9:g}n 0 10p"

# The model is cheap, so it takes a step ten times finer to reproduce its own alpha3 closely
MODEL_TRAN = f"tran 1p {WINDOW[1] * 1e9:g}n 0 1p"

# Two-tone levels 5 dB apart in available dBm. The output stage leaves the cubic
# region first, so the patterns within 4 dB of the top gain run 5 dB lower.
LEVELS = {units: (-40.0, -35.0) if units >= 5 else (-35.0, -30.0) for units in PATTERNS}

# Set to 1 by make model: the other four patterns get their own two-tone runs as well
INTERPOLATION_CHECK = "KAOLNA_MODEL_INTERPOLATION"

OP_VECTORS = ("v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.xcore.vq) v(ibias) v(xdut.xcore.casc) v(rfout) "
              "i_follower m1_vds m1_vdsat rc_vds rc_vdsat")


def _tones():
    return f"""\
.param pavail_dbm=-40
.param amplitude={{sqrt(8*50*1e-3*10**(pavail_dbm/10))}}
Vtone1 src mid dc 0 ac 1 sin(0 {{amplitude}} {TONES[0]:g})
Vtone2 mid 0 dc 0 sin(0 {{amplitude}} {TONES[1]:g})
Rsrc src rfin 50
"""


def _pins():
    """Pin sources, each high at vdd when its parameter is 1; the pins reach gc0-gc2 through 1 kohm."""
    return """\
.param high0=0 high1=0 high2=0
Vgc0 pin0 0 {high0*vdd}
Vgc1 pin1 0 {high1*vdd}
Vgc2 pin2 0 {high2*vdd}
"""


def _pattern(units):
    gc2, gc1, gc0 = behaviour.pins(units)
    return [f"alterparam high0={gc0}", f"alterparam high1={gc1}", f"alterparam high2={gc2}", "reset"]


def ac_commands(freqs):
    """AC runs over exactly these frequencies: one linear sweep per even run of three or more, else single points.

    ngspice's ac lin with two points gives only the first, so pairs are run as single points.
    """
    freqs = np.sort(np.asarray(freqs, dtype=float))
    commands, start = [], 0
    while start < len(freqs):
        stop = start
        if start + 2 < len(freqs):
            step = freqs[start + 1] - freqs[start]
            while stop + 1 < len(freqs) and np.isclose(freqs[stop + 1] - freqs[stop], step, rtol=1e-9):
                stop += 1
        if stop - start < 2:
            stop = start
        commands.append(f"ac lin {stop - start + 1} {freqs[start]:.10g} {freqs[stop]:.10g}")
        start = stop + 1
    return commands


FIT_GRID = ac_commands(FIT_FREQS)
HELD_OUT = ac_commands(HELD_FREQS)
TONE_GRID = ac_commands(TONES)


def _ac_runs(commands, prefix):
    lines = []
    for index, command in enumerate(commands, start=1):
        lines += [command, "let zin = v(rfin)/((v(src)-v(rfin))/50)", "let gain = v(rfout)/v(rfin)",
                  f"wrdata {prefix}_{index}.txt zin gain"]
    return lines


def _two_tone_runs(levels, prefix, tran=TRAN):
    lines = []
    for index, level in enumerate(levels, start=1):
        lines += [f"alterparam pavail_dbm={level:g}", "reset", tran, f"wrdata {prefix}_{index}.txt v(rfin) v(rfout)"]
    return lines


def op_record(name):
    """Operating point and its record for opcheck; bias_record writes bias_op.txt beside it."""
    return ["op",
            "let i_follower = @n.xdut.xcore.xbuf.xmsf.nsg13_lv_nmos[ids]",
            "let m1_vds = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vds]",
            "let m1_vdsat = @n.xdut.xcore.xinput.xm1a.nsg13_lv_nmos[vdss]",
            "let rc_vds = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds]",
            "let rc_vdsat = @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss]",
            f"wrdata {name} {OP_VECTORS}",
            "bias_record"]


def macro_deck(title, header, netlist, sources, body):
    """Deck of the whole macro in the bench fixture: the given sources, then the control lines of body."""
    return f"""\
* kaolna {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/kaolna_lna.spice
.include {ROOT}/bench/fixture.spice
.include {ROOT}/bench/supplies.spice
{sources}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

{chr(10).join(body)}
.endc
.end
"""


def _transistor_deck(title, header, netlist, body):
    return macro_deck(f"model bench, {title}", header, netlist, _tones() + _pins(), body)


def ac_outputs(units):
    return ([f"op_k{units}.txt", f"bias_op_k{units}.txt"]
            + [f"ac_k{units}_{index}.txt" for index in range(1, len(FIT_GRID) + 1)]
            + [f"held_k{units}_{index}.txt" for index in range(1, len(HELD_OUT) + 1)])


def transistor_ac_deck(header, netlist):
    """Deck of the transistors in every pattern: bias, the fitting grid and the held-out grid."""
    body = []
    for units in PATTERNS:
        body += _pattern(units) + op_record(f"op_k{units}.txt") + [f"shell mv bias_op.txt bias_op_k{units}.txt"]
        body += _ac_runs(FIT_GRID, f"ac_k{units}") + _ac_runs(HELD_OUT, f"held_k{units}") + [""]
    return _transistor_deck("transistors in every pin pattern, AC", header, netlist, body)


def transistor_two_tone_deck(header, netlist, runs):
    """Deck of the transistors' two-tone runs, runs[units] = levels."""
    body = []
    for units, levels in runs.items():
        body += _pattern(units) + _two_tone_runs(levels, f"twotone_k{units}") + [""]
    return _transistor_deck("transistors, two tones", header, netlist, body)


def transistor_deck(code, header, netlist, levels):
    """Deck of one thermometer code on the transistors: bias and two-tone levels, for the sweep."""
    units = CODE_UNITS[code]
    body = _pattern(units) + op_record(f"op_c{code}.txt") + _two_tone_runs(levels, f"twotone_c{code}")
    return _transistor_deck(f"transistors at code {code}", header, netlist, body)


def mixer_load():
    """The mixer-input load lines of the bench fixture, so the model drives the same load."""
    lines = [line for line in (ROOT / "bench" / "fixture.spice").read_text().splitlines()
             if re.match(r"X(Cmix|Rmix)\s", line)]
    if len(lines) != 2:
        raise ValueError("bench/fixture.spice: mixer load lines XCmix and XRmix not found")
    return "\n".join(lines) + "\n"


def model_deck(osdi, card, header, levels, patterns=PATTERNS, ac=True):
    """Deck of the model: the held-out grid in every pattern, Zin at the tones and the
    two-tone levels of the patterns in levels."""
    body = []
    for units in patterns:
        body += _pattern(units)
        if ac:
            body += _ac_runs(HELD_OUT, f"model_held_k{units}") + _ac_runs(TONE_GRID, f"model_tones_k{units}")
        if units in levels:
            body += _two_tone_runs(levels[units], f"model_twotone_k{units}", MODEL_TRAN)
        body.append("")
    return f"""\
* kaolna model bench, behavioural model
.include {header}
{card}
{_tones()}
Nlna rfin rfout gc0 gc1 gc2 en 0 kaolna_model
Rgc0 pin0 gc0 1k
Rgc1 pin1 gc1 1k
Rgc2 pin2 gc2 1k
Ren pinen en 1k
Ven pinen 0 {{vdd}}
{_pins()}{mixer_load()}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

{chr(10).join(body)}
.endc
.end
"""


def compile_model(folder):
    """Compile the Verilog-A source into the run folder."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    osdi = Path(folder) / "kaolna_lna.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return osdi


def run_deck(folder, name, deck, outputs):
    """Run a deck in ngspice and refuse any error or missing output."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small",
                                                              line, re.I)]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if result.returncode != 0 or errors or missing:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, errors {errors[:3]}, missing {missing}")


def read_ac(folder, prefix, expected):
    """Frequencies, Zin and gain of the AC runs of prefix over the expected grid, in frequency order."""
    expected = np.sort(np.asarray(expected, dtype=float))
    parts = [read_wrdata(Path(folder) / f"{prefix}_{index}.txt", complex_names=["zin", "gain"])
             for index in range(1, len(ac_commands(expected)) + 1)]
    freqs = np.concatenate([part["frequency"] for part in parts])
    order = np.argsort(freqs)
    freqs = freqs[order]
    if freqs.shape != expected.shape:
        raise ValueError(f"{prefix}: AC ran at {len(freqs)} frequencies, not the {len(expected)} of its grid")
    off = freqs[~freq.same(freqs, expected)]
    if off.size:
        raise ValueError(f"{prefix}: AC ran off its grid at {[f'{f / 1e6:g} MHz' for f in off[:4]]}")
    zin = np.concatenate([part["zin"] for part in parts])[order]
    gain = np.concatenate([part["gain"] for part in parts])[order]
    return freqs, zin, gain


def products(folder, prefix, count):
    """Input amplitude, fundamental and mean IM3 of each two-tone level."""
    amps, fund, im3 = [], [], []
    for index in range(1, count + 1):
        wave = read_wrdata(Path(folder) / f"{prefix}_{index}.txt")
        found = two_tone_products(wave["time"], wave["v(rfin)"], wave["v(rfout)"], *TONES, WINDOW)
        print(f"{prefix} level {index}: input {found['amp_in'] * 1e3:.3f} mV, "
              f"fundamental {found['fund_out'] * 1e3:.3f} mV, "
              f"IM3 {found['im3_low'] * 1e6:.3f} and {found['im3_high'] * 1e6:.3f} uV", flush=True)
        amps.append(found["amp_in"])
        fund.append(found["fund_out"])
        im3.append((found["im3_low"] + found["im3_high"]) / 2.0)
    fund, im3 = cubic.refer_to_fundamental(fund, im3)
    return amps, fund.tolist(), im3.tolist()


def cubic_fit(folder, prefix, label):
    """alpha1, alpha3 and the IM3 slope of two levels, refused outside the cubic region."""
    amps, fund, im3 = products(folder, prefix, 2)
    slope = cubic.im3_slope(amps, im3)
    behaviour.check_slope(slope, label)
    alpha1, alpha3 = cubic.fit_a1_a3(amps, fund, im3)
    return alpha1, alpha3, slope


def at_tones(freqs, values):
    """Values at the two tones, which the grid must hold."""
    picked = []
    for tone in TONES:
        index = int(np.argmin(np.abs(freqs - tone)))
        if not freq.same(freqs[index], tone):
            raise ValueError(f"the AC grid holds no point at {tone / 1e6:g} MHz")
        picked.append(values[index])
    return picked


def check_bias(folder, vdd, units):
    """Operating-point check of one pattern from its own records."""
    shutil.copyfile(Path(folder) / f"bias_op_k{units}.txt", Path(folder) / opcheck.LOOP_RECORD)
    return opcheck.require(Path(folder) / f"op_k{units}.txt", vdd)


def measure_transistors(folder, vdd, header, netlist):
    """Fit every pattern on the transistors. Returns the parameters, the gains on the held-out grid, and vrest."""
    print(f"transistors: AC of {len(PATTERNS)} patterns", flush=True)
    outputs = [name for units in PATTERNS for name in ac_outputs(units)]
    run_deck(folder, "transistor_ac", transistor_ac_deck(header, netlist), outputs)

    # Check the bias of every pattern before any figure
    rest = [check_bias(folder, vdd, units)["vrfout"] for units in PATTERNS]

    # Fit the input and the shape of every pattern on one grid, and keep the gain on the other
    behaviour.check_held_out(FIT_FREQS, HELD_FREQS)
    params, held_db = {}, {}
    for units in PATTERNS:
        freqs, zin, gain = read_ac(folder, f"ac_k{units}", FIT_FREQS)
        _, _, held_gain = read_ac(folder, f"held_k{units}", HELD_FREQS)
        network = behaviour.fit_network(freqs, zin, gain)
        params[units] = dict(network, zin_tones=complex(np.mean(at_tones(freqs, zin))),
                             alpha1_ac=behaviour.referred_gain(*at_tones(freqs, gain)))
        held_db[units] = 20.0 * np.log10(np.abs(held_gain))
        print(f"{units} units: Zin {network['r']:.2f} ohm {network['l'] * 1e9:.3f} nH {network['c'] * 1e12:.4f} pF "
              f"within {network['zin_error_ohm']:.2f} ohm, "
              f"band-pass {network['f0'] / 1e6:.1f} MHz Q {network['q']:.2f}, "
              f"shape within {network['shape_error_db']:.3f} dB", flush=True)

    # Two tones on the thermometer codes
    runs = {CODE_UNITS[code]: LEVELS[CODE_UNITS[code]] for code in sorted(CODE_UNITS, reverse=True)}
    print("transistors: two tones at " + ", ".join(f"{units} units {levels[0]:g} and {levels[1]:g} dBm"
                                                   for units, levels in runs.items()), flush=True)
    outputs = [f"twotone_k{units}_{index}.txt" for units in runs for index in (1, 2)]
    run_deck(folder, "transistor_twotone", transistor_two_tone_deck(header, netlist, runs), outputs)
    for units in runs:
        alpha1, alpha3, slope = cubic_fit(folder, f"twotone_k{units}", f"{units} units")
        params[units].update(alpha1=alpha1, alpha3=alpha3, im3_slope=slope, source="two-tone")

    # The other patterns: alpha1 from their AC gain, alpha3 by leg current
    codes = {units: (params[units]["alpha1"], params[units]["alpha3"]) for units in runs}
    for units in PATTERNS:
        if units not in runs:
            alpha1 = params[units]["alpha1_ac"]
            params[units].update(alpha1=alpha1, alpha3=behaviour.pattern_alpha3(units, alpha1, codes), im3_slope=None,
                                 source="interpolated")

    # Drive coefficients that give alpha1 and alpha3 back at the tones
    for units in PATTERNS:
        row = params[units]
        row["b1"], row["b3"] = behaviour.drive_coefficients(row, row["alpha1"], row["alpha3"], LEVELS[units])
        row["iip3_dbm"] = cubic.iip3_dbm(row["alpha1"], row["alpha3"], row["zin_tones"])
        slope = "" if row["im3_slope"] is None else f", IM3 slope {row['im3_slope']:.3f}"
        print(f"{units} units ({row['source']}): alpha1 {row['alpha1']:.5g} (AC {row['alpha1_ac']:.5g}), "
              f"alpha3 {row['alpha3']:.5g}{slope}, IIP3 {row['iip3_dbm']:.2f} dBm, "
              f"b1 {row['b1']:.5g}, b3 {row['b3']:.5g}", flush=True)
    return params, held_db, float(np.mean(rest))


def measure_model(folder, osdi, card, header):
    """Model gain of every pattern on the held-out grid, and its own two-tone IIP3 at the top pattern."""
    top = CODE_UNITS[3]
    outputs = ([f"model_held_k{units}_{index}.txt" for units in PATTERNS for index in range(1, len(HELD_OUT) + 1)]
               + [f"model_twotone_k{top}_{index}.txt" for index in (1, 2)])
    run_deck(folder, "model", model_deck(osdi, card, header, {top: LEVELS[top]}), outputs)
    gain_db = {}
    for units in PATTERNS:
        freqs, _, gain = read_ac(folder, f"model_held_k{units}", HELD_FREQS)
        gain_db[units] = 20.0 * np.log10(np.abs(gain))
    freqs, zin, _ = read_ac(folder, f"model_tones_k{top}", TONES)
    zin = complex(np.mean(at_tones(freqs, zin)))
    alpha1, alpha3, slope = cubic_fit(folder, f"model_twotone_k{top}", f"{top} units of the model")
    print(f"model {top} units: alpha1 {alpha1:.5g}, alpha3 {alpha3:.5g}, IM3 slope {slope:.3f}, "
          f"Zin {zin:.2f} ohm at the tones", flush=True)
    return gain_db, alpha1, alpha3, cubic.iip3_dbm(alpha1, alpha3, zin)


INTERPOLATION_COLUMNS = ("units", "gc2", "gc1", "gc0", "alpha1", "alpha3_interpolated", "alpha1_own", "alpha3_own",
                         "im3_slope", "iip3_interpolated_dbm", "iip3_own_dbm", "error")


def check_interpolation(folder, header, netlist, params):
    """Own two-tone runs of the four other patterns against their interpolated alpha3, one dict a pattern."""
    others = {units: LEVELS[units] for units in PATTERNS if params[units]["source"] == "interpolated"}
    rows = {}
    for units in others:
        row = params[units]
        gc2, gc1, gc0 = behaviour.pins(units)
        rows[units] = dict(units=units, gc2=gc2, gc1=gc1, gc0=gc0, alpha1=f"{row['alpha1']:.6g}",
                           alpha3_interpolated=f"{row['alpha3']:.6g}", iip3_interpolated_dbm=f"{row['iip3_dbm']:.3f}")

    # Run the four patterns in one deck; a failed deck is recorded against each of them
    try:
        outputs = [f"twotone_k{units}_{index}.txt" for units in others for index in (1, 2)]
        run_deck(folder, "transistor_twotone_others", transistor_two_tone_deck(header, netlist, others), outputs)
    except (RuntimeError, OSError) as error:
        for row in rows.values():
            row["error"] = str(error)
        return list(rows.values())

    # Fit each pattern's own alpha1 and alpha3
    for units in others:
        try:
            alpha1, alpha3, slope = cubic_fit(folder, f"twotone_k{units}", f"{units} units")
            own = cubic.iip3_dbm(alpha1, alpha3, params[units]["zin_tones"])
        except (ValueError, OSError) as error:
            rows[units]["error"] = str(error)
            print(f"{units} units: own two-tone refused: {error}", flush=True)
            continue
        rows[units].update(alpha1_own=f"{alpha1:.6g}", alpha3_own=f"{alpha3:.6g}", im3_slope=f"{slope:.4f}",
                           iip3_own_dbm=f"{own:.3f}")
        print(f"{units} units: alpha3 interpolated {params[units]['alpha3']:.5g}, own {alpha3:.5g} "
              f"(alpha1 {alpha1:.5g}, IM3 slope {slope:.3f})", flush=True)
    return list(rows.values())


def write_rows(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        writer.writerows(rows)


def main():
    folder = opcheck.run_dir()
    corner, vdd, header, netlist = opcheck.command_env()
    try:
        osdi = compile_model(folder)

        # Fit the transistors in every pattern
        params, transistor_db, rest = measure_transistors(folder, vdd, header, netlist)

        # Write the parameter table of the corner
        card = behaviour.model_card("kaolna_model", params, rest, vdd / 2.0)
        (folder / f"kaolna_lna_{corner}.spice").write_text(
            f"* kaolna_lna_model parameters at {corner}, fitted by the model bench (kaolna/model.py)\n"
            "* Parameters are named by the units k = 1 + gc0 + 2 gc1 + 4 gc2 that reach the load.\n"
            f"* Patterns 8, 4, 2 and 1 take alpha1 and alpha3 from two tones at {TONES[0] / 1e6:g} and "
            f"{TONES[1] / 1e6:g} MHz; patterns 7, 6, 5 and 3 take\n"
            "* alpha1 from their own AC gain and alpha3 interpolated by leg current between the neighbouring codes.\n"
            + card)
        (folder / f"kaolna_lna_{corner}.csv").write_text(behaviour.table_csv(corner, params, rest))

        # Run the model and compare |v(rfout)/v(rfin)| in dB with the transistors over the held-out grid
        model_db, alpha1, alpha3, iip3 = measure_model(folder, osdi, card, header)
        errors = behaviour.gain_error_db(model_db, transistor_db)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model bench failed: {error}")

    # Report every pattern and the worst
    top = CODE_UNITS[3]
    for units in PATTERNS:
        error, index = errors[units]
        print(f"{units} units: largest gain difference {error:.4f} dB at {HELD_FREQS[index] / 1e6:g} MHz", flush=True)
    worst = max(PATTERNS, key=lambda units: errors[units][0])
    print(f"worst pattern {worst} units at {HELD_FREQS[errors[worst][1]] / 1e6:g} MHz; model alpha1 {alpha1:.5g} "
          f"and alpha3 {alpha3:.5g} against {params[top]['alpha1']:.5g} and {params[top]['alpha3']:.5g}", flush=True)
    for code in sorted(CODE_UNITS, reverse=True):
        emit(f"im3_slope_c{code}", params[CODE_UNITS[code]]["im3_slope"])
    emit("iip3_transistor_dbm", params[top]["iip3_dbm"])
    emit("iip3_dbm", iip3)
    emit("gain_error_db", errors[worst][0])

    # Record the interpolation against the other patterns' own two tones, failures included
    if os.environ.get(INTERPOLATION_CHECK) == "1":
        rows = check_interpolation(folder, header, netlist, params)
        write_rows(folder / f"interpolation_{corner}.csv", INTERPOLATION_COLUMNS, rows)


if __name__ == "__main__":
    main()
