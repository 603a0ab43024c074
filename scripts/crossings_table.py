#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings_table.py
# Table of the corner crossing runs
# ----------------------------------------------------------------------
# Reads the plan and logs of scripts/crossings.sh. Exits non-zero when a
# planned run was not made or printed no figures.

import pathlib
import re
import sys
import tomllib

FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)$")
ROW = re.compile(r"^row (\w+), ([^:]+?)(?: on the schematic)?: (.*)$")


def entries(config, table):
    # the named entries of one table, through the chain of included files
    found = {}
    settings = tomllib.loads(pathlib.Path(config).read_text())
    if "include" in settings:
        found.update(entries(settings["include"], table))
    for entry in settings.get(table, []):
        found[entry["name"]] = entry
    return found


def read_log(path, bench):
    figures = {}
    verdicts = {}
    problems = []
    exit_line = None
    netlists = None
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off. "):
            netlists = line[len("Not a sign-off. "):].split("; runs in")[0]
            continue
        if line.startswith("exit "):
            exit_line = line
            continue
        row = ROW.match(line)
        if row:
            verdicts[row.group(1)] = row.group(2)
            continue
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        items = line.split(": ", 1)[1].split(", ")
        pairs = [FIGURE.match(item) for item in items]
        if all(pairs):
            figures.update((pair.group(1), pair.group(2)) for pair in pairs)
        else:
            problems.append(line.split(": ", 1)[1])
    if exit_line is None:
        problems.append("the log has no exit line")
    elif exit_line not in ("exit 0", "exit 1"):
        problems.append(f"signoff sim ended with {exit_line}")
    return figures, verdicts, problems, netlists


def number(text):
    if ".." in text:
        low, high = text.split("..")
        return f"{float(low):.4g} to {float(high):.4g}"
    return f"{float(text):.4g}"


def cell(bench, figures, verdicts, rows):
    judged = {}
    for name, status in verdicts.items():
        figure = rows[name]["figure"] if name in rows else ""
        if rows.get(name, {}).get("stretch"):
            status += " (stretch)"
        judged.setdefault(figure.split(".", 1)[-1], []).append((name, status))
    lines = []
    for figure, value in figures.items():
        if verdicts and figure not in judged:
            continue
        text = f"{figure} {number(value)}"
        statuses = judged.get(figure, [])
        if statuses and len({status for _, status in statuses}) == 1:
            text += f", {statuses[0][1]}"
        elif statuses:
            text += ", " + ", ".join(f"{name} {status}" for name, status in statuses)
        lines.append(text)
    for figure, statuses in judged.items():
        if figure not in figures:
            lines += [f"{name} {status}" for name, status in statuses]
    return lines


def main(config, plan_path, table_path):
    rows = entries(config, "spec")
    decks = {name: bench.get("deck", "") for name, bench in entries(config, "bench").items()}
    columns = {}
    corners = []
    sources = []
    failed = 0
    for line in pathlib.Path(plan_path).read_text().splitlines():
        column, bench, at, corner, log = line.split("\t")
        if corner not in corners:
            corners.append(corner)
        run = f"{bench} at {corner}" + (f", {at}" if at else "")
        log = pathlib.Path(log)
        if not log.exists():
            deck = decks.get(bench, "")
            reason = f"{deck} is missing" if deck and not pathlib.Path(deck).exists() else "no log"
            lines = [f"not run: {reason}"]
            failed += 1
            print(f"NOT RUN {run}: {reason}")
        else:
            figures, verdicts, problems, netlists = read_log(log, bench)
            if netlists and netlists not in sources:
                sources.append(netlists)
            lines = cell(bench, figures, verdicts, rows)
            unmeasured = [name for name, status in verdicts.items() if status.startswith("not measured")]
            if unmeasured:
                problems.append(f"rows not measured: {', '.join(unmeasured)}")
            if problems or not figures:
                failed += 1
                reason = "; ".join(problems) or "no figures printed"
                lines = [f"no figures: {reason}"]
                print(f"FAILED  {run}: {reason} (see {log})")
            else:
                missed = [name for name, status in verdicts.items() if status != "met"]
                note = f", missed {', '.join(missed)}" if missed else ""
                print(f"ran     {run}: {len(verdicts)} rows{note}")
        columns.setdefault((column, bench, at), {})[corner] = lines

    table = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    for column, bench, at in columns:
        option = f" ``--at {at}``" if at else ""
        table.append(f"     - {column} (``{bench}``{option})")
    for corner in corners:
        table.append(f"   * - {corner}")
        for runs in columns.values():
            lines = runs.get(corner)
            if lines is None:
                table.append("     -")
            elif len(lines) == 1:
                table.append(f"     - {lines[0]}")
            else:
                table.append(f"     - | {lines[0]}")
                table += [f"       | {text}" for text in lines[1:]]
    pathlib.Path(table_path).write_text("\n".join(table) + "\n")
    for netlists in sources:
        print(f"crossings: netlists used: {netlists}")
    print(f"crossings: table in {table_path}")
    if failed:
        print(f"crossings: {failed} planned runs gave no figures or were not run")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: crossings_table.py CONFIG PLAN TABLE")
    sys.exit(main(*sys.argv[1:]))
