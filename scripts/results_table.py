#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results_table.py
# README results table from a sign-off run
# ----------------------------------------------------------------------

import csv
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]


def load(config):
    folder = ROOT / "build" / "signoff" / config
    values = folder / "spec" / "values.csv"
    report = folder / "report.json"
    if not values.exists() or not report.exists():
        sys.exit(f"results_table: no finished run of {config} in {folder}")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    return rows, json.loads(report.read_text())


def limits(text):
    return text.split(" (", 1)[1].split(")", 1)[0] if " (" in text else ""


def cells(rows):
    table = {}
    order = []
    for row in rows:
        name = row["row"]
        if name not in table:
            table[name] = {corner: [] for corner in CORNERS}
            order.append(name)
        where = row["where"]
        corner = where.split()[0].rstrip(",")
        value = float(row["value"])
        table[name].setdefault(corner, []).append(f"{value:.4g}")
    for name in order:
        for corner in CORNERS:
            values = table[name].get(corner, [])
            if "3sigma" in " ".join(r["where"] for r in rows if r["row"] == name):
                table[name][corner] = " .. ".join(values)
            else:
                table[name][corner] = " / ".join(values)
    return order, table


def main():
    print("| Row | Limit | Unit | tt | slow | fast |")
    print("|---|---|---|---|---|---|")
    for config in ("rectifier", "mirror_bank"):
        rows, report = load(config)
        spec = report["checks"]["spec"]
        texts = {item["name"]: item.get("text", "") for item in spec["items"]}
        for note in spec.get("notes", []):
            if note.startswith("stretch row "):
                name = note.split()[2].rstrip(",")
                texts[name] = note.split(": ", 1)[1]
        units = {row["row"]: row["unit"] for row in rows}
        order, table = cells(rows)
        for name in order:
            line = [name, limits(texts.get(name, "")), units[name]] + [table[name][c] or "" for c in CORNERS]
            print("| " + " | ".join(line) + " |")
    for name, value in report["figures"].items():
        if name.startswith("mirror_bank."):
            print(f"\n{name} = {value:.0f}")


if __name__ == "__main__":
    main()
