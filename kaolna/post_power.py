"""Supply power bench figure."""

import re

from kaolna import opcheck
from kaolna.report import emit

_IDLE = re.compile(r"^idle_power_w = (\S+)$", re.M)


def main():
    folder = opcheck.run_dir()
    opcheck.require(folder / "op_c3.txt")

    # Read the averaged supply power from the log
    found = _IDLE.findall((folder / "run.log").read_text())
    if len(found) != 1:
        raise SystemExit(f"expected one idle_power_w line, found {len(found)}")
    emit("pdc_mw", float(found[0]) * 1e3)


if __name__ == "__main__":
    main()
