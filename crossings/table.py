"""writes doc/crossings.rst from the logs of `make crossings`: table.py LOGS OUTPUT BENCH..."""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/wolframcup.toml")

# rows judged on mismatch samples print no verdict for the nominal sample, so their figure is shown as printed
UNJUDGED = {"pedestal": ("q_ped_fc", "fC", "within 10 (3 sigma of 30 samples), nominal sample shown")}

FIGURES = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")
STATUS = re.compile(r"signoff sim exit status (\d+)")
ROW = re.compile(r"row (\w+), (met|missed|failed)( on the schematic)?: (\S+) (\S*) ?\((.*)\) at (\w+)(.*)")


def parse(path):
    figures, rows, status = None, [], 0
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off"):
            continue
        exit_status = STATUS.fullmatch(line)
        if exit_status:
            status = int(exit_status[1])
            continue
        row = ROW.fullmatch(line)
        if row:
            rows.append(row)
            continue
        match = FIGURES.fullmatch(line)
        if match and figures is None:
            figures = match
            continue
        raise SystemExit(f"{path}: cannot read '{line}'")
    if figures is None:
        raise SystemExit(f"{path}: no figures")
    if status and all(row[2] == "met" for row in rows):
        raise SystemExit(f"{path}: signoff sim exit status {status} with every row met")
    return figures, rows


def main(logs, output, benches):
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    lines = [
        "Crossings of the corners",
        "========================",
        "",
        "The shortest bench of each block was run once at the crossings of the specification's ranges, with nominal devices, by "
        "``make -k -j2 crossings`` (configuration ``crossings/wolframcup.toml``, which adds these corners to ``signoff/wolframcup.toml``) "
        "for release 0.2. Benches that contain the core simulate its extracted layout. The leakage deck runs at 85 C at every corner, as its rows ask. "
        "The slow process at -40 C and 3.0 V is the slow corner of every CI run, so it is not repeated here. "
        "This page is written by ``crossings/table.py`` from the logs in ``build/crossings/``.",
        "",
        "The first wake runs gave no figures. At every crossing they simulated no sequencer, because two make processes "
        "had written the compiled sequencer at once, and at slow_fast_passives a rerun stopped on a d_cosim time reversal. "
        "Both are described in the design failures. The wake figures below come from runs made after both fixes.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - vdd (V)",
        "     - Temperature (C)",
        "     - Resistors, capacitors, bipolars",
    ]
    for corner in corners:
        lines += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']}",
            f"     - {corner['temp']}",
            f"     - {corner['res']}, {corner['cap']}, {corner['hbt']}",
        ]
    lines += ["", "Rows", "----", "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner['name']}" for corner in corners]

    runs = {}
    for bench in benches:
        for corner in corners:
            path = Path(logs) / f"{bench}.{corner['name']}.log"
            if not path.is_file():
                raise SystemExit(f"{path}: no log")
            runs[bench, corner["name"]] = parse(path)

    missed = []
    for bench in benches:
        if bench in UNJUDGED:
            name, unit, limit = UNJUDGED[bench]
            cells = []
            for corner in corners:
                figures, rows = runs[bench, corner["name"]]
                printed = dict(item.split("=") for item in figures[4].split(", "))
                if rows or name not in printed:
                    raise SystemExit(f"{bench}.{corner['name']}: expected {name} and no verdict")
                cells.append(f"{float(printed[name]):.4g} {unit}")
            lines += [f"   * - ``{name}`` ({bench})", f"     - {limit}"] + [f"     - {cell}" for cell in cells]
            continue
        if not runs[bench, corners[0]["name"]][1]:
            raise SystemExit(f"{bench}: no rows printed")
        names = [row[1] for row in runs[bench, corners[0]["name"]][1]]
        for name in names:
            cells = []
            for corner in corners:
                matches = [row for row in runs[bench, corner["name"]][1] if row[1] == name]
                if len(matches) != 1:
                    raise SystemExit(f"{bench}.{corner['name']}: row {name} printed {len(matches)} times")
                row = matches[0]
                cells.append(f"{float(row[4]):.4g} {row[5]}".strip() + ("" if row[2] == "met" else f" ({row[2]})"))
                if row[2] != "met":
                    missed.append(f"{name} at {corner['name']}")
            limit = matches[0][6]
            lines += [f"   * - ``{name}`` ({bench})", f"     - {limit}"] + [f"     - {cell}" for cell in cells]

    lines += [""]
    lines += ["Every row was met at every crossing." if not missed else "Missed: " + ", ".join(missed) + "."]
    lines += ["", "Printed figures", "---------------", "", "Each run printed these figures, as ``BENCH CORNER: figures``.", ""]
    for bench in benches:
        for corner in corners:
            figures = runs[bench, corner["name"]][0]
            lines += [f"* ``{figures[1]} {figures[2]}{figures[3]}``: {figures[4]}"]
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
