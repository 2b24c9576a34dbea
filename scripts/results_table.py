"""Copy the results of the last sign-off run into README.md and doc/datasheet.rst, between their results markers.

Reads build/signoff/siaq/spec/values.csv and table.md, as written by `signoff run signoff/siaq.toml`,
and the rows' names and corners from signoff/siaq.toml and the limits it includes.
"""

import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/siaq/spec"
CONFIG = ROOT / "signoff/siaq.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc/datasheet.rst"
MARKERS = {README: ("<!-- results:begin -->", "<!-- results:end -->"),
           DATASHEET: (".. results:begin", ".. results:end")}

# where each row's figure comes from; every other row is the transistors'
SOURCES = {"record_thd": "model", "model_agreement": "model against the transistors"}
TRANSISTORS = "transistors, extracted core"


def rows():
    """Name, about and corners of every row, in the configuration's order."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    found = []
    for spec in limits["spec"] + config.get("spec", []):
        found.append((spec["name"], spec["about"], spec.get("corners", corners)))
    return found


def by_corner(name, corners, values):
    """The figure at each of a row's corners, or 'no value' where the run gave none."""
    seen = values.get(name, {})
    if any(where not in corners for where in seen):
        return f"{len(seen)} samples" if seen else "no value"
    parts = [f"{corner} {seen[corner]}" if corner in seen else f"{corner} no value" for corner in corners]
    return ", ".join(parts)


def table(commit):
    lines = (RUN / "table.md").read_text().strip().splitlines()
    header, rule, body = lines[0], lines[1], lines[2:]
    values = defaultdict(dict)
    for row in csv.DictReader((RUN / "values.csv").open()):
        values[row["row"]][row["where"]] = row["value"]

    # table.md names each row by its about text
    specs = {about: (name, corners) for name, about, corners in rows()}
    table_rows, abouts = [], []
    for line in body:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in specs:
            raise SystemExit(f"table.md row {cells[0]!r} is no row of {CONFIG.name}")
        name, corners = specs[cells[0]]
        # Least and Greatest give way to the figure at each corner
        table_rows.append([name, *cells[1:5], cells[7], by_corner(name, corners, values), SOURCES.get(name, TRANSISTORS)])
        abouts.append(cells[0])
    titles = [cell.strip() for cell in header.strip().strip("|").split("|")]
    if titles != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise SystemExit(f"table.md has the columns {titles}, which this script does not read")
    columns = ["Row", *titles[1:5], titles[7], "By corner", "Source"]
    return columns, table_rows, abouts


def markdown(columns, table_rows, abouts, commit):
    lines = [f"Made by `signoff run signoff/siaq.toml` on commit {commit}, with siaq_core extracted from its layout "
             "inside the schematics of the other blocks (signoff's status column says \"on the schematic\" for every "
             "row). Worst is the worst corner or sample, and By corner gives each corner's figure. Source says "
             "whether a figure comes from the transistors or from the Verilog-A model. The rows are explained "
             "below the table.", "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows]
    lines += ["", "| Row | What it holds |", "|---|---|"]
    lines += [f"| {row[0]} | {about} |" for row, about in zip(table_rows, abouts)]
    return lines


def restructured(columns, table_rows, commit):
    lines = [f"Copied by scripts/results_table.py from ``signoff run signoff/siaq.toml`` on commit {commit}, "
             "with siaq_core extracted from its layout inside the schematics of the other blocks.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [columns, *table_rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def replace(path, text):
    begin, end = MARKERS[path]
    document = path.read_text()
    if begin not in document or end not in document:
        raise SystemExit(f"{path.name} has no results markers")
    head, rest = document.split(begin, 1)
    tail = rest.split(end, 1)[1]
    path.write_text(head + "\n".join([begin, *text, end]) + tail)


def main():
    for name in ("table.md", "values.csv"):
        if not (RUN / name).is_file():
            raise SystemExit(f"no sign-off results in {RUN}; run `signoff run signoff/siaq.toml` first")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    columns, table_rows, abouts = table(commit)
    replace(README, ["", *markdown(columns, table_rows, abouts, commit), ""])
    replace(DATASHEET, ["", *restructured(columns, table_rows, commit), ""])
    print(f"README.md and doc/datasheet.rst results updated from commit {commit}")


if __name__ == "__main__":
    sys.exit(main())
