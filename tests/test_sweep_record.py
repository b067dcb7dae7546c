"""IIP3 sweep record tests."""

import pytest

from kaolna import sweep_record


def test_failed_sweep_writes_a_failed_record(tmp_path, monkeypatch):
    # A sweep whose corners wrote nothing leaves a record that says it failed, and exits non-zero
    monkeypatch.setattr(sweep_record, "OUT", tmp_path / "out")
    monkeypatch.setattr(sweep_record, "RECORD", tmp_path / "runs" / "iip3-sweep.md")
    monkeypatch.setattr(sweep_record, "commit", lambda: 'abc1234 ("test")')
    monkeypatch.setattr(sweep_record.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1})())
    with pytest.raises(SystemExit) as stop:
        sweep_record.main()
    assert stop.value.code == 1
    text = (tmp_path / "runs" / "iip3-sweep.md").read_text()
    assert "Verdict: fail" in text and "signoff sim exited with 1" in text and "tt/sweep.csv is missing" in text
