#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spread_table.py
# Mismatch spread of a bench's figures over its samples
# ----------------------------------------------------------------------
# Reads every run.log of a `signoff sim ... --samples N` folder and prints,
# for each figure and input level, the mean, sigma, mean -+ 3 sigma and
# the extreme samples. A sample folder whose log lacks a figure that
# another sample printed fails the table.

import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_amp_(?P<amp>[0-9.e-]+))?_sample_(?P<sample>\d+)$")


def main():
    if len(sys.argv) != 2:
        print("usage: spread_table.py build/signoff/CONFIG.sim.BENCH/spec/BENCH")
        return 1
    runs = pathlib.Path(sys.argv[1])
    groups = {}
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "run.log"
        if not log.exists():
            print(f"spread_table: {log} is missing")
            return 1
        figures = {}
        for line in log.read_text().splitlines():
            found = FIGURE.match(line.strip())
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    print(f"spread_table: {log}: unparsed figure line: {line.strip()}")
                    return 1
        groups.setdefault(match.group("amp") or "-", []).append((folder.name, figures))
    if not groups:
        print(f"spread_table: no sample folders under {runs}")
        return 1

    print("| Level (V) | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Lowest | Highest |")
    print("|---|---|---|---|---|---|---|---|---|")
    for amp, samples in sorted(groups.items()):
        names = sorted({name for _, figures in samples for name in figures})
        for name in names:
            values = []
            for folder, figures in samples:
                if name not in figures:
                    print(f"spread_table: {folder} printed no {name}")
                    return 1
                values.append(figures[name])
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
            print(f"| {amp} | {name} | {len(values)} | {mean:.4g} | {sigma:.4g} | {mean - 3 * sigma:.4g} | "
                  f"{mean + 3 * sigma:.4g} | {min(values):.4g} | {max(values):.4g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
