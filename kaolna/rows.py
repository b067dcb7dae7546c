"""Rows of a signoff run, worst figure, corner and source."""

import csv
import json
import sys
from pathlib import Path


# Rows whose figure the model bench prints from the Verilog-A model
MODEL_ROWS = ("iip3_top", "model_gain")


def main(report_path):
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    spec = report["checks"]["spec"]
    values = report_path.parent / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"{values} is missing")

    # Collect every printed value of each row
    by_row = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            by_row.setdefault(record["row"], []).append(record)

    # Name the netlist of every leaf: extracted where signoff wrote no .schematic copy
    netlists = sorted((report_path.parent / "netlists").glob("*.spice"))
    if not netlists:
        raise SystemExit(f"no netlists in {report_path.parent / 'netlists'}")
    extracted = [path.stem for path in netlists if not path.stem.endswith(".schematic")]
    schematic = [path.stem.removesuffix(".schematic") for path in netlists if path.stem.endswith(".schematic")]
    print(f"extracted: {' '.join(extracted) or 'none'}; schematic: {' '.join(schematic) or 'none'}")

    # Print each row with its verdict and its source
    print(f"{'row':18} {'status':8} {'source':15} verdict")
    for item in spec["items"]:
        records = by_row.get(item["name"], [])
        if not records:
            source = "none"
        elif item["name"] in MODEL_ROWS:
            source = "model"
        else:
            source = "extracted" if extracted and not schematic else ("extracted core" if extracted else "schematic")
        print(f"{item['name']:18} {item['status']:8} {source:15} {item['text']}")
    for note in spec.get("notes", []):
        print(f"note: {note}")
    print(report["verdict"] if isinstance(report["verdict"], str) else json.dumps(report["verdict"]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m kaolna.rows REPORT.json")
    main(sys.argv[1])
