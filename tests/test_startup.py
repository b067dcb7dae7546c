"""Start-up bench tests."""

import numpy as np
import pytest

from kaolna.post_startup import startup_current

R_LS = 1.277372
VDD = 1.2


def wave(i_m1=6.0e-3, stop=3e-6, first=1e-11, offset=0.0, ibias_end=0.7, reach=1.0):
    # Supplies ramp to reach * VDD in 1 us; M1 and the bias follow 0.5 us later
    t = np.concatenate([[first], np.linspace(2e-9, stop, 600)])
    ramp = np.clip(t / 1e-6, 0.0, 1.0)
    late = np.clip((t - 0.5e-6) / 1e-6, 0.0, 1.0)
    record = {"time": t}
    for name in ("v(vdd)", "v(vdd_dump)", "v(pin2)"):
        record[name] = reach * VDD * ramp + offset
    record["v(xdut.src)"] = i_m1 * R_LS * late + offset
    record["v(xdut.xcore.casc)"] = 0.32 * late
    record["v(xdut.xcore.vq)"] = 1.1 * ramp
    record["v(xdut.xcore.vg)"] = 0.7 * late
    record["v(ibias)"] = ibias_end * late
    return record


def test_current_from_the_source_coil(capsys):
    assert startup_current(wave(), VDD, R_LS) == pytest.approx(6.0e-3, rel=1e-6)
    assert startup_current(wave(i_m1=2.5e-3), VDD, R_LS) == pytest.approx(2.5e-3, rel=1e-6)
    assert " = " not in capsys.readouterr().out


def test_current_read_at_three_us():
    # M1 still rising at 3 us: the value there, not the last sample of a longer run
    record = wave(stop=4e-6)
    record["v(xdut.src)"] = 6.0e-3 * R_LS * np.clip(record["time"] / 6e-6, 0.0, 1.0)
    assert startup_current(record, VDD, R_LS) == pytest.approx(3.0e-3, rel=1e-6)


def test_compliance_edge():
    assert startup_current(wave(ibias_end=0.99), VDD, R_LS) == pytest.approx(6.0e-3, rel=1e-6)
    with pytest.raises(ValueError):
        startup_current(wave(ibias_end=1.01), VDD, R_LS)


@pytest.mark.parametrize("change", [
    {"stop": 2.9e-6},             # run too short
    {"first": 5e-9},              # first sample too late
    {"offset": 0.01},             # not from zero
    {"reach": 0.9},               # supplies short of vdd
    {"ibias_end": 1.05},          # bias pin out of compliance
])
def test_refusals(change):
    with pytest.raises(ValueError):
        startup_current(wave(**change), VDD, R_LS)


def test_missing_node():
    record = wave()
    del record["v(ibias)"]
    with pytest.raises(ValueError):
        startup_current(record, VDD, R_LS)
