"""Touchstone S-parameter figures."""

from pathlib import Path

import numpy as np
import skrf

from kaolna import freq
from kaolna.steps import check_code

_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
_FORMATS = {"DB", "MA", "RI"}


def _check_touchstone(path, nports):
    """Reject what scikit-rf would accept silently or misread."""
    option_seen = False
    frequencies = []
    width = 1 + 2 * nports * nports
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"

        # Check the option line
        if line.startswith("#"):
            if option_seen or frequencies:
                raise ValueError(f"{where}: option line repeated or after data")
            fields = line[1:].upper().split()
            if not fields or fields[0] not in _UNITS:
                raise ValueError(f"{where}: option line lacks a frequency unit")
            if "S" not in fields or not _FORMATS & set(fields):
                raise ValueError(f"{where}: option line must give S and a format")
            option_seen = True
            continue
        if line.startswith("["):
            raise ValueError(f"{where}: Touchstone 2.0 keywords are not supported")
        if not option_seen:
            raise ValueError(f"{where}: data before the option line")

        # Check one data row
        tokens = line.split()
        if len(tokens) != width:
            raise ValueError(f"{where}: {len(tokens)} columns, expected {width}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{where}: non-numeric token") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{where}: non-finite value")
        if frequencies and freq.at_most(values[0], frequencies[-1]):
            raise ValueError(f"{where}: frequency does not increase")
        frequencies.append(values[0])

    if not option_seen:
        raise ValueError(f"{path}: missing option line")
    if not frequencies:
        raise ValueError(f"{path}: no data rows")
    return len(frequencies)


def load_touchstone(path):
    path = Path(path)
    suffix = path.suffix.lower()
    if suffix not in (".s1p", ".s2p"):
        raise ValueError(f"{path}: expected a .s1p or .s2p file")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    nports = int(suffix[2])
    count = _check_touchstone(path, nports)

    # Parse with scikit-rf
    try:
        net = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: {error}") from error
    if net.nports != nports or len(net.f) != count:
        raise ValueError(f"{path}: scikit-rf read {len(net.f)} points of {net.nports} ports")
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
