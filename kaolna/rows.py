"""Rows of a signoff run, worst figure, corner and source."""

import csv
import json
import sys
from pathlib import Path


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

    # Print each row with its verdict and the sources it was measured on
    print(f"{'row':18} {'status':8} {'source':22} verdict")
    for item in spec["items"]:
        records = by_row.get(item["name"], [])
        sources = ",".join(sorted({record["netlist"] for record in records})) or "none"
        print(f"{item['name']:18} {item['status']:8} {sources:22} {item['text']}")
    for note in spec.get("notes", []):
        print(f"note: {note}")
    print(report["verdict"] if isinstance(report["verdict"], str) else json.dumps(report["verdict"]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m kaolna.rows REPORT.json")
    main(sys.argv[1])
