#!/usr/bin/env python3
"""Run the blocks' shortest benches at the crossings of benches/crossings.toml.

Every figure line that signoff prints goes into build/crossings/figures.md, with
the row verdicts, so the design notes can quote them. A bench that prints no
figure line, or whose signoff sim ends in an error (exit 2 or more), is listed
as not run and makes the script exit non-zero. A missed row shows in its row
line.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
CONFIG = "benches/crossings.toml"
CORNERS = ("ss_cold_high_supply", "ff_hot_low_supply", "ss_hot_low_passives", "ff_cold_high_passives")
# the bandwidth also at every crossing of supply and temperature with tt, ss and ff
SUPPLY_CORNERS = ("ss_hot_high_supply", "ff_cold_low_supply", "tt_hot_low_supply", "tt_hot_high_supply",
                  "tt_cold_low_supply", "tt_cold_high_supply")
EXTRA_CORNERS = {"bw": SUPPLY_CORNERS}

# the shortest bench of each block, and the whole-macro grid
BENCHES = ("error_held", "zin", "loop", "zout", "bw", "dac_step", "headroom", "startup")
WORKERS = 4


def run_bench(bench):
    lines = []
    failed = False
    for corner in CORNERS + EXTRA_CORNERS.get(bench, ()):
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                                cwd=ROOT, capture_output=True, text=True)
        (OUT / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
        kept = [line for line in result.stdout.splitlines()
                if line.startswith(f"{bench} {corner}") or line.startswith("row ")]
        # signoff sim exits 1 for a missed row too, which the row lines show
        printed = any(line.startswith(f"{bench} {corner}") for line in kept)
        if result.returncode not in (0, 1) or not printed:
            failed = True
            kept.append(f"{bench} {corner}: did not run (exit {result.returncode})")
        lines += kept
    return bench, lines, failed


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run_bench, BENCHES))
    text = ["# Crossing runs, siaq_core extracted inside the other blocks' schematics", ""]
    for bench, lines, _failed in results:
        text += [f"## {bench}", "", *[f"    {line}" for line in lines], ""]
    (OUT / "figures.md").write_text("\n".join(text))
    print("\n".join(text))
    if any(failed for _bench, _lines, failed in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
