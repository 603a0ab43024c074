#!/usr/bin/env python3
# ----------------------------------------------------------------------
# residue_split.py
# Residue sigma of each mirror-bank device group
# ----------------------------------------------------------------------
# Reruns the 30 sample decks of a finished residue run, each time with the
# kit's mismatch switch (mm_ok=0) set on every device outside one group of
# the schematic mirror bank. Run first, on the schematic:
#   signoff sim bench/crossings.toml residue --corner tt --schematic --samples 30

import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "crossings.sim.residue"
WORK = ROOT / "build" / "residue_split"
FIGURES = ("hp_na", "hn_na", "fw_na")
SAMPLES = 30

GROUPS = {
    "all":         None,
    "N Io units":  r"x(nio|npio|nb|nhp|nfw1|nfw2|npcas|repps)$",
    "P Io units":  r"x(pref|pio|pa|phn|pncas|prepn)$",
    "Io cascodes": r"x(prefc|nioc|npioc|pioc|nbc|nbt|nhpc|nfw1c|nfw2c|npcasc|pac|phnc|pncasc|prepnc)$",
    "CM1":         r"xcm1(in|out)\d$",
    "CM3":         r"xcm3(in|hp|fw)\d$",
    "CM2":         r"xcm2(in|fw|out)\d$",
    "CM4":         r"xcm4(in|out)\d$",
    "CM cascodes": r"xcm\d\w*c\d$|xcm1outt\d$",
    "steering":    r"x(steerp|steern|repn|repp)$",
}


def sample_folder(seed):
    return RUN / "spec" / "residue" / f"tt_sample_{seed}"


def simulate(group, seed):
    source = sample_folder(seed)
    label = re.sub(r"\W+", "_", group)
    folder = WORK / f"{label}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    pattern = GROUPS[group]
    lines = []
    subckt = None
    for line in (source / "cells.spice").read_text().splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opening:
            subckt = opening.group(1)
        if pattern is not None and re.match(r"x\S+.*sg13_hv_", line, re.I):
            kept = subckt == "mirror_bank" and re.match(pattern, line.split()[0])
            if not kept:
                line = line.split(";")[0] + " mm_ok=0"
        lines.append(line)
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text((RUN / "spice" / ".spiceinit").read_text())
    (folder / "run.sp").write_text((source / "run.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M))
    missing = [name for name in FIGURES if name not in printed]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"{group}, sample {seed}: ngspice exit {result.returncode}, missing {missing}")
    return {name: float(printed[name]) for name in FIGURES}


def main():
    seeds = range(1, SAMPLES + 1)
    absent = [seed for seed in seeds if not (sample_folder(seed) / "run.sp").exists()]
    if absent:
        print(f"residue_split: no residue sample decks in {RUN} (missing {len(absent)})", file=sys.stderr)
        return 1
    print(f"{'group':<14}" + "".join(f"{name + ' sigma':>14}" for name in FIGURES))
    with ThreadPoolExecutor(2) as pool:
        for group in GROUPS:
            results = list(pool.map(lambda seed: simulate(group, seed), seeds))
            sigmas = [statistics.stdev(result[name] for result in results) for name in FIGURES]
            print(f"{group:<14}" + "".join(f"{sigma:14.1f}" for sigma in sigmas), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
