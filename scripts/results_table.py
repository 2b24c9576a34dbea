"""Copy the results of the last sign-off run into README.md, between its results markers.

Reads build/signoff/siaq/spec/values.csv and table.md, as written by `signoff run signoff/siaq.toml`.
"""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/siaq/spec"
README = ROOT / "README.md"
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def main():
    table = RUN / "table.md"
    values = RUN / "values.csv"
    if not table.is_file() or not values.is_file():
        raise SystemExit(f"no sign-off results in {RUN}; run `signoff run signoff/siaq.toml` first")
    netlists = {row["netlist"] for row in csv.DictReader(values.open())}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    lines = table.read_text().strip().splitlines()
    text = "\n".join([
        BEGIN,
        f"Made by `signoff run signoff/siaq.toml` on commit {commit}, from the "
        f"{' and '.join(sorted(netlists))} netlists, with siaq_core extracted from its layout "
        "inside the schematics of the other blocks. "
        "Worst is the worst corner or sample; Least and Greatest span the corners.",
        "",
        *lines,
        END,
    ])
    readme = README.read_text()
    if BEGIN not in readme or END not in readme:
        raise SystemExit("README.md has no results markers")
    head, rest = readme.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    README.write_text(head + text + tail)
    print(f"README.md results updated from commit {commit}")


if __name__ == "__main__":
    sys.exit(main())
