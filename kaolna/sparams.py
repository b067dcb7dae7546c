"""Touchstone S-parameter figures."""

from pathlib import Path

import numpy as np
import skrf

from kaolna import freq
from kaolna.steps import check_code

_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
_FORMATS = {"DB", "MA", "RI"}
_PARAMETERS = {"S", "Y", "Z", "G", "H"}
NOISE_COLUMNS = 5


def _read_text(path):
    """The file's lines; refuses NUL bytes and anything that is not UTF-8."""
    data = path.read_bytes()
    if b"\0" in data:
        line = data.count(b"\n", 0, data.index(b"\0")) + 1
        raise ValueError(f"{path}:{line}: NUL byte, not a text file")
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise ValueError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None


def _parse_options(fields, where):
    """Unit multiplier, format and reference of an option line, any order, defaults GHz S MA R 50."""
    options = {}
    fields = iter(fields)
    for field in fields:
        if field in _UNITS:
            key, value = "unit", _UNITS[field]
        elif field in _FORMATS:
            key, value = "format", field
        elif field in _PARAMETERS:
            if field != "S":
                raise ValueError(f"{where}: only S parameters are supported, not {field}")
            key, value = "parameter", field
        elif field == "R":
            key, value = "reference", next(fields, None)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"{where}: R must be followed by its reference in ohms") from None
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{where}: reference of {value:g} ohm must be positive")
        else:
            raise ValueError(f"{where}: unknown option {field!r}")
        if key in options:
            raise ValueError(f"{where}: option line gives the {key} twice")
        options[key] = value
    return options.get("unit", 1e9), options.get("format", "MA"), options.get("reference", 50.0)


def _check_touchstone(path, nports):
    """Parse a Touchstone 1.1 file strictly, refusing what scikit-rf would accept silently or misread."""
    options = None
    rows = []
    noise = None
    width = 1 + 2 * nports * nports
    for number, raw in enumerate(_read_text(path), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"

        # Check the option line
        if line.startswith("#"):
            if options or rows:
                raise ValueError(f"{where}: option line repeated or after data")
            options = _parse_options(line[1:].upper().split(), where)
            continue
        if line.startswith("["):
            raise ValueError(f"{where}: Touchstone 2.0 keywords are not supported")
        if not options:
            raise ValueError(f"{where}: data before the option line")

        # Read the numbers of one row
        tokens = line.split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{where}: non-numeric token") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{where}: non-finite value")
        if values[0] <= 0:
            raise ValueError(f"{where}: frequency {tokens[0]} is not positive")

        # Start the noise block where a two-port's frequency restarts
        restarts = rows and freq.at_most(values[0], rows[-1][0])
        if noise is None and restarts and nports == 2 and len(values) == NOISE_COLUMNS:
            noise = []

        # Check one noise row
        if noise is not None:
            if len(values) != NOISE_COLUMNS:
                raise ValueError(f"{where}: noise row of {len(values)} columns, expected {NOISE_COLUMNS}")
            if noise and freq.at_most(values[0], noise[-1][0]):
                raise ValueError(f"{where}: noise frequency does not increase")
            noise.append(values)
            continue

        # Check one data row
        if len(values) != width:
            raise ValueError(f"{where}: {len(values)} columns, expected {width}")
        if restarts:
            raise ValueError(f"{where}: frequency does not increase")
        rows.append(values)

    if not options:
        raise ValueError(f"{path}: missing option line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return options, np.array(rows), None if noise is None else np.array(noise)


def _complex(first, second, form):
    if form == "RI":
        return first + 1j * second
    magnitude = 10.0 ** (first / 20.0) if form == "DB" else first
    return magnitude * np.exp(1j * np.deg2rad(second))


def load_touchstone(path):
    path = Path(path)
    suffix = path.suffix.lower()
    if suffix not in (".s1p", ".s2p"):
        raise ValueError(f"{path}: expected a .s1p or .s2p file")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    nports = int(suffix[2])
    (unit, form, reference), rows, noise = _check_touchstone(path, nports)

    # Build the network from the checked rows
    # scikit-rf reads the option line by position and takes a noise block that restarts
    # at the last S frequency as S data, so it gets the parsed numbers and not the file.
    pairs = _complex(rows[:, 1::2], rows[:, 2::2], form)
    s = pairs.reshape(-1, nports, nports).transpose(0, 2, 1)
    frequency = skrf.Frequency.from_f(rows[:, 0] * unit, unit="hz")
    net = skrf.Network(frequency=frequency, s=s, z0=reference, name=path.stem)

    # Add the noise parameters, Rn normalized to the reference
    if noise is not None:
        gamma_opt = _complex(noise[:, 2], noise[:, 3], "MA")
        net.set_noise_a(skrf.Frequency.from_f(noise[:, 0] * unit, unit="hz"),
                        noise[:, 1], gamma_opt, noise[:, 4] * reference)
    return net


def s11_db(net, freqs_hz):
    freqs_hz = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    f = net.f
    if not np.all(np.isfinite(freqs_hz)):
        raise ValueError("non-finite frequency")
    if not (np.all(freq.at_least(freqs_hz, f[0])) and np.all(freq.at_most(freqs_hz, f[-1]))):
        raise ValueError(
            f"frequencies {freqs_hz.min():g}-{freqs_hz.max():g} Hz outside "
            f"the file range {f[0]:g}-{f[-1]:g} Hz"
        )
    # A band edge within the tolerance takes the file's edge point
    s11 = net.s[:, 0, 0]
    value = np.interp(freqs_hz, f, s11.real) + 1j * np.interp(freqs_hz, f, s11.imag)
    return 20.0 * np.log10(np.abs(value))


def s11_spread_db(s11_db_by_code):
    for code in s11_db_by_code:
        check_code(code)
    if len(s11_db_by_code) < 2:
        raise ValueError("a spread needs at least two codes")
    try:
        table = np.array([np.asarray(s11_db_by_code[code], dtype=float)
                          for code in sorted(s11_db_by_code)])
    except ValueError:
        raise ValueError("codes have different frequency counts") from None
    if not np.all(np.isfinite(table)):
        raise ValueError("non-finite S11")
    return table.max(axis=0) - table.min(axis=0)


def mu_from_s(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor, mu > 1 for unconditional stability."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_min(net2p, fmin=None, fmax=None):
    if net2p.nports != 2:
        raise ValueError(f"mu needs a two-port, got {net2p.nports} ports")
    f = net2p.f
    keep = np.ones(len(f), dtype=bool)
    if fmin is not None:
        keep &= freq.at_least(f, fmin)
    if fmax is not None:
        keep &= freq.at_most(f, fmax)
    if not keep.any():
        raise ValueError("no frequency point inside the range")

    s = net2p.s[keep]
    mu = mu_from_s(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    if not np.all(np.isfinite(mu)):
        raise ValueError("non-finite mu")
    index = int(np.argmin(mu))
    return float(mu[index]), float(f[keep][index])


def least_resistance(frequency, real_ohm, node):
    """Least real part of a node impedance and its frequency; refuses a negative one."""
    frequency = np.asarray(frequency, dtype=float)
    real_ohm = np.asarray(real_ohm, dtype=float)
    if frequency.shape != real_ohm.shape or frequency.size == 0 or not np.all(np.isfinite(real_ohm)):
        raise ValueError(f"{node}: impedance must be non-empty, finite and match its frequencies")
    least = int(np.argmin(real_ohm))
    if real_ohm[least] < 0:
        raise ValueError(f"{node} shows {real_ohm[least]:.1f} ohm at {frequency[least] / 1e9:.2f} GHz, "
                         "so the amplifier can oscillate")
    return float(real_ohm[least]), float(frequency[least])
