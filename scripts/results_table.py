"""Copy the results of the last sign-off run into README.md and doc/datasheet.rst, between their results markers.

Reads build/signoff/siaq/spec/values.csv and table.md, as written by `signoff run signoff/siaq.toml`,
and the rows' names and corners from signoff/siaq.toml and the limits it includes. The run is this
checkout's, or that of the checkout given as the argument (a clean clone that CI ran in), whose
commit the table then names.
"""

import csv
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_FOLDER = "build/signoff/siaq/spec"
CONFIG = ROOT / "signoff/siaq.toml"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc/datasheet.rst"
MARKERS = {README: ("<!-- results:begin -->", "<!-- results:end -->"),
           DATASHEET: (".. results:begin", ".. results:end")}

# where each row's figure comes from; every other row is the transistors'
SOURCES = {"record_thd": "model", "model_agreement": "model against the transistors"}

# rows whose locked description leaves out a condition that a user needs; every other
# row is described by its about text
DESCRIPTIONS = {
    "ix_feedthrough": "Stretch: ix feedthrough to the output at 100 kHz with iy at zero and ix at zero. "
                      "With ix at +5 to +10 uA it misses -40 dB at ff_hot.",
    "bandwidth": "Small-signal -3 dB bandwidth from iy to the output with ix at 10 uA, least over iy from -10 "
                 "to 10 uA (extracted core). At every corner the least is at iy = +10 uA. Into the load of the pin "
                 "table. A mirror with a higher input impedance at full-scale IOUT lowers it.",
}
TRANSISTORS = "transistors, extracted core"


def rows():
    """Name, about, figure and corners of every row, in the configuration's order."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    found = []
    for spec in limits["spec"] + config.get("spec", []):
        found.append((spec["name"], spec["about"], spec["figure"], spec.get("corners", corners)))
    return found


def logged(run, figure, corner):
    """The figure that a corner's run printed in its log, where signoff recorded none for the row."""
    bench, name = figure.split(".", 1)
    folders = [folder for folder in sorted((run / bench).glob(f"{corner}*"))
               if folder.name == corner or folder.name.startswith(corner + "_")]
    printed = []
    for folder in folders:
        for log in ("run.log", "command.log"):
            if (folder / log).is_file():
                printed += re.findall(rf"^{re.escape(name)} = (\S+)$", (folder / log).read_text(), re.M)
    if len(printed) != 1 or not re.fullmatch(r"[-+0-9.eE]+", printed[0]):
        return None
    return f"{float(printed[0]):.4g} (log)"


def by_corner(run, name, figure, corners, values):
    """The figure at each of a row's corners, from the run's values, else from its log, else 'no value'."""
    seen = {}
    for where, value in values.get(name, {}).items():
        corner = where.split(",")[0].split()[0]
        detail = where.split(",", 1)[1].strip() if "," in where else ""
        try:
            value = f"{float(value):.4g}"
        except ValueError:
            raise SystemExit(f"values.csv gives {name} at {where} as {value!r}, which is no number") from None
        seen[corner] = f"{value} ({detail})" if detail else value
    parts = []
    for corner in corners:
        value = seen.get(corner) or logged(run, figure, corner) or "no value"
        parts.append(f"{corner} {value}")
    return ", ".join(parts)


def table(run):
    lines = (run / "table.md").read_text().strip().splitlines()
    header, body = lines[0], lines[2:]
    titles = [cell.strip() for cell in header.strip().strip("|").split("|")]
    if titles != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise SystemExit(f"table.md has the columns {titles}, which this script does not read")
    values = defaultdict(dict)
    for row in csv.DictReader((run / "values.csv").open()):
        values[row["row"]][row["where"]] = row["value"]

    # table.md names each row by its about text
    specs = {about: (name, figure, corners) for name, about, figure, corners in rows()}
    table_rows, abouts = [], []
    for line in body:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in specs:
            raise SystemExit(f"table.md row {cells[0]!r} is no row of {CONFIG.name}")
        name, figure, corners = specs[cells[0]]
        # Least and Greatest give way to the figure at each corner
        table_rows.append([name, *cells[1:5], cells[7], by_corner(run, name, figure, corners, values), SOURCES.get(name, TRANSISTORS)])
        abouts.append(DESCRIPTIONS.get(name, cells[0]))
    columns = ["Row", *titles[1:5], titles[7], "By corner", "Source"]
    return columns, table_rows, abouts


def markdown(columns, table_rows, abouts, commit):
    lines = [f"Made by `signoff run signoff/siaq.toml` on commit {commit}, with siaq_core extracted from its layout "
             "inside the schematics of the other blocks (signoff's status column says \"on the schematic\" for every "
             "row). Worst is the worst corner or sample, and By corner gives each corner's figure, marked (log) where "
             "signoff recorded no value for the row and the figure is the one that corner's run printed. Source says "
             "whether a figure comes from the transistors or from the Verilog-A model. The rows are explained "
             "below the table.", "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows]
    lines += ["", "| Row | What it holds |", "|---|---|"]
    lines += [f"| {row[0]} | {about} |" for row, about in zip(table_rows, abouts)]
    return lines


def restructured(columns, table_rows, abouts, commit):
    lines = [f"Copied by scripts/results_table.py from ``signoff run signoff/siaq.toml`` on commit {commit}, "
             "with siaq_core extracted from its layout inside the schematics of the other blocks.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [columns, *table_rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    lines += ["", ".. list-table:: What each row holds", "   :header-rows: 1", "",
              "   * - Row", "     - What it holds"]
    for row, about in zip(table_rows, abouts):
        lines += [f"   * - {row[0]}", f"     - {about}"]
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
    source = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    run = source / RUN_FOLDER
    for name in ("table.md", "values.csv"):
        if not (run / name).is_file():
            raise SystemExit(f"no sign-off results in {run}; run `signoff run signoff/siaq.toml` first")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=source, capture_output=True,
                            text=True, check=True).stdout.strip()
    columns, table_rows, abouts = table(run)
    replace(README, ["", *markdown(columns, table_rows, abouts, commit), ""])
    replace(DATASHEET, ["", *restructured(columns, table_rows, abouts, commit), ""])
    print(f"README.md and doc/datasheet.rst results updated from the run of commit {commit} in {source}")


if __name__ == "__main__":
    sys.exit(main())
