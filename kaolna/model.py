"""Model bench."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kaolna import behaviour, cubic, opcheck, steps
from kaolna.report import emit
from kaolna.spectrum import two_tone_products
from kaolna.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "kaolna_lna.va"

TONES = (2.12e9, 2.14e9)
WINDOW = (10e-9, 60e-9)
BAND = "ac lin 7 2.11G 2.17G"

# Two-tone levels 5 dB apart in available dBm. The top code's output stage
# leaves the cubic region first, so it runs 5 dB lower than the others.
LEVELS = {3: (-40.0, -35.0), 2: (-35.0, -30.0), 1: (-35.0, -30.0), 0: (-35.0, -30.0)}

OP_VECTORS = ("v(vdd) v(xdut.src) v(xdut.out) i(vsup) i(vdump) v(xdut.vq) v(ibias) v(xdut.casc) v(rfout) "
              "i_follower m1_vds m1_vdsat rc_vds rc_vdsat")


def _tones():
    return f"""\
.param pavail_dbm=-40
.param amplitude={{sqrt(8*50*1e-3*10**(pavail_dbm/10))}}
Vtone1 src mid dc 0 ac 1 sin(0 {{amplitude}} {TONES[0]:g})
Vtone2 mid 0 dc 0 sin(0 {{amplitude}} {TONES[1]:g})
Rsrc src rfin 50
"""


def _pins(code=3):
    """Pins on vdd through 1 kohm, thermometer-coded from the code parameter."""
    return f"""\
.param code={code}
.param gate0={{code>=1 ? vdd : 0}} gate1={{code>=2 ? vdd : 0}} gate2={{code>=3 ? vdd : 0}}
Vgc0 pin0 0 {{gate0}}
Vgc1 pin1 0 {{gate1}}
Vgc2 pin2 0 {{gate2}}
"""


def _two_tone_runs(levels, prefix):
    lines = []
    for index, level in enumerate(levels, start=1):
        lines += [f"alterparam pavail_dbm={level:g}", "reset", "tran 5p 60n 0 10p",
                  f"wrdata {prefix}_{index}.txt v(rfin) v(rfout)"]
    return "\n".join(lines)


def transistor_deck(code, header, netlist, levels):
    """Deck of one code on the transistors: bias, band AC and the two-tone levels."""
    return f"""\
* kaolna model bench, transistors at code {code}
.include {header}
.include {netlist}
.include {ROOT}/spice/coil.spice
.include {ROOT}/spice/kaolna_lna.spice
.include {ROOT}/bench/fixture.spice
.include {ROOT}/bench/supplies.spice
{_tones()}{_pins(code)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let i_follower = @n.xdut.xbuf.xmsf.nsg13_lv_nmos[ids]
let m1_vds = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xinput.xm1a.nsg13_lv_nmos[vdss]
let rc_vds = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]
let rc_vdsat = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
wrdata op_c{code}.txt {OP_VECTORS}
bias_record

{BAND}
let zin = v(rfin)/((v(src)-v(rfin))/50)
let gain = v(rfout)/v(rfin)
wrdata ac_c{code}.txt zin gain

{_two_tone_runs(levels, f"twotone_c{code}")}
.endc
.end
"""


def mixer_load():
    """The mixer-input load lines of the bench fixture, so the model drives the same load."""
    lines = [line for line in (ROOT / "bench" / "fixture.spice").read_text().splitlines()
             if re.match(r"X(Cmix|Rmix)\s", line)]
    if len(lines) != 2:
        raise ValueError("bench/fixture.spice: mixer load lines XCmix and XRmix not found")
    return "\n".join(lines) + "\n"


def model_deck(osdi, card, header, levels, codes=steps.CODES, ac=True):
    """Deck of the model in each code: band AC, and the two-tone levels of the codes in levels."""
    body = []
    for code in sorted(codes, reverse=True):
        body += [f"alterparam code={code}", "reset"]
        if ac:
            body += [BAND, "let zin = v(rfin)/((v(src)-v(rfin))/50)", "let gain = v(rfout)/v(rfin)",
                     f"wrdata model_ac_c{code}.txt zin gain"]
        if code in levels:
            body.append(_two_tone_runs(levels[code], f"model_twotone_c{code}"))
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


def products(folder, prefix, count):
    """Input amplitude, fundamental and mean IM3 of each two-tone level."""
    amps, fund, im3 = [], [], []
    for index in range(1, count + 1):
        wave = read_wrdata(Path(folder) / f"{prefix}_{index}.txt")
        found = two_tone_products(wave["time"], wave["v(rfin)"], wave["v(rfout)"], *TONES, WINDOW)
        print(f"{prefix} level {index}: input {found['amp_in'] * 1e3:.3f} mV, fundamental {found['fund_out'] * 1e3:.3f} mV, "
              f"IM3 {found['im3_low'] * 1e6:.3f} and {found['im3_high'] * 1e6:.3f} uV", flush=True)
        amps.append(found["amp_in"])
        fund.append(found["fund_out"])
        im3.append((found["im3_low"] + found["im3_high"]) / 2.0)
    return amps, fund, im3


def tone_zin(freqs, zin):
    """Mean input impedance at the two tones."""
    picked = [zin[np.argmin(np.abs(freqs - tone))] for tone in TONES]
    if not all(np.isclose(freqs[np.argmin(np.abs(freqs - tone))], tone, rtol=1e-6) for tone in TONES):
        raise ValueError("the AC grid holds no point at a tone")
    return complex(np.mean(picked))


def measure_transistors(folder, vdd, header, netlist):
    """Fit every code on the transistors; return the parameters, the gain in dB, the rest level of rfout."""
    params, gain_db, rest = {}, {}, []
    for code in sorted(steps.CODES, reverse=True):
        levels = LEVELS[code]
        print(f"code {code}: transistors at {levels[0]:g} and {levels[1]:g} dBm", flush=True)
        outputs = [f"op_c{code}.txt", f"ac_c{code}.txt"] + [f"twotone_c{code}_{i}.txt" for i in (1, 2)]
        run_deck(folder, f"transistor_c{code}", transistor_deck(code, header, netlist, levels), outputs)

        # Check the bias before any figure
        bias = opcheck.require(folder / f"op_c{code}.txt", vdd)
        rest.append(bias["vrfout"])

        # Fit the cubic and check that it is one
        amps, fund, im3 = products(folder, f"twotone_c{code}", 2)
        slope = cubic.im3_slope(amps, im3)
        behaviour.check_slope(slope, code)
        a1, a3 = cubic.fit_a1_a3(amps, fund, im3)

        # Fit the input and the band shape
        ac = read_wrdata(folder / f"ac_c{code}.txt", complex_names=["zin", "gain"])
        freqs = ac["frequency"]
        r, l, c = behaviour.fit_series_rlc(freqs, ac["zin"])
        f0, q, residual = behaviour.fit_band_pass(freqs, 20.0 * np.log10(np.abs(ac["gain"])))
        zin_error = float(np.max(np.abs(behaviour.series_rlc(freqs, r, l, c) - ac["zin"])))
        iip3 = cubic.iip3_dbm(a1, a3, tone_zin(freqs, ac["zin"]))
        print(f"code {code}: a1 {a1:.5g}, a3 {a3:.5g}, IM3 slope {slope:.3f}, IIP3 {iip3:.2f} dBm, "
              f"band-pass {f0 / 1e6:.1f} MHz Q {q:.2f} within {residual:.3f} dB, "
              f"Zin {r:.2f} ohm {l * 1e9:.3f} nH {c * 1e12:.4f} pF within {zin_error:.2f} ohm", flush=True)
        params[code] = {"a1": a1, "a3": a3, "im3_slope": slope, "iip3_dbm": iip3,
                        "f0": f0, "q": q, "r": r, "l": l, "c": c}
        gain_db[code] = 20.0 * np.log10(np.abs(ac["gain"]))
        freq_grid = freqs
    return params, gain_db, float(np.mean(rest)), freq_grid


def measure_model(folder, vdd, header, osdi, card, freqs):
    """Model gain in every code, its IIP3 from its own two-tone at the top code."""
    outputs = [f"model_ac_c{code}.txt" for code in steps.CODES] + [f"model_twotone_c3_{i}.txt" for i in (1, 2)]
    run_deck(folder, "model", model_deck(osdi, card, header, {3: LEVELS[3]}), outputs)
    gain_db = {}
    for code in steps.CODES:
        ac = read_wrdata(folder / f"model_ac_c{code}.txt", complex_names=["zin", "gain"])
        if ac["frequency"].shape != freqs.shape or not np.allclose(ac["frequency"], freqs, rtol=1e-9):
            raise ValueError(f"model AC of code {code} is on another frequency grid")
        gain_db[code] = 20.0 * np.log10(np.abs(ac["gain"]))
        if code == 3:
            zin = tone_zin(ac["frequency"], ac["zin"])
    amps, fund, im3 = products(folder, "model_twotone_c3", 2)
    slope = cubic.im3_slope(amps, im3)
    behaviour.check_slope(slope, "3 of the model")
    a1, a3 = cubic.fit_a1_a3(amps, fund, im3)
    print(f"model code 3: a1 {a1:.5g}, a3 {a3:.5g}, IM3 slope {slope:.3f}, Zin {zin:.2f} ohm at the tones", flush=True)
    return gain_db, cubic.iip3_dbm(a1, a3, zin)


def main():
    folder = opcheck.run_dir()
    corner, vdd, header, netlist = opcheck.command_env()
    try:
        osdi = compile_model(folder)

        # Fit the transistors in every code
        params, transistor_db, rest, freqs = measure_transistors(folder, vdd, header, netlist)

        # Write the parameter table of the corner
        card = behaviour.model_card("kaolna_model", params, rest, vdd / 2.0)
        (folder / f"kaolna_lna_{corner}.spice").write_text(
            f"* kaolna_lna_model parameters at {corner}, fitted by the model bench\n" + card)
        (folder / f"kaolna_lna_{corner}.csv").write_text(behaviour.table_csv(corner, params, rest))

        # Run the model and compare
        model_db, iip3 = measure_model(folder, vdd, header, osdi, card, freqs)
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model bench failed: {error}")

    # Compare |v(rfout)/v(rfin)| in dB, model against transistors, at every band frequency of every code
    errors = behaviour.gain_error_db(model_db, transistor_db)
    for code in sorted(errors, reverse=True):
        print(f"code {code}: largest gain difference {errors[code]:.3f} dB", flush=True)
    for code in sorted(params, reverse=True):
        emit(f"im3_slope_c{code}", params[code]["im3_slope"])
    emit("iip3_transistor_dbm", params[3]["iip3_dbm"])
    emit("iip3_dbm", iip3)
    emit("gain_error_db", max(errors.values()))


if __name__ == "__main__":
    main()
