"""writes doc/detector.rst from the logs of `make detector`: table.py OUTPUT LABEL LOG..."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

FIGURES = re.compile(r"(\w+) (\w+) cdet=(\d+(?:\.\d+)?)p: (\w+=\S+(?:, \w+=\S+)*)")
ROW = re.compile(r"row (\w+), (met|missed|failed|not measured)(?: on the schematic)?: .*")
NOTE = re.compile(r"Not a sign-off\. (?:Schematic of (.*)|Configured netlists); runs in \S+")
STATUS = re.compile(r"signoff sim exit status (\d+)")

BENCHES = ("noise", "loop")

# a range whose operating point is not the integrating one prints no noise
NOISE_COLUMNS = (
    ("vout, low (mV rms)", "vn_out_mv", "op_integrating", "{:.3f}"),
    ("vout, high (mV rms)", "vn_out_high_mv", "op_integrating_high", "{:.3f}"),
    ("input, low (fC rms)", "q_noise_low_fc", "op_integrating", "{:.3f}"),
    ("input, high (fC rms)", "q_noise_high_fc", "op_integrating_high", "{:.3f}"),
    ("input, low (e rms)", "q_noise_low_e", "op_integrating", "{:.0f}"),
    ("input, high (e rms)", "q_noise_high_e", "op_integrating_high", "{:.0f}"),
)
LOOP_COLUMNS = (
    ("reset (deg)", "pm_reset_deg", None, "{:.1f}"),
    ("low (deg)", "pm_low_deg", None, "{:.1f}"),
    ("high (deg)", "pm_high_deg", None, "{:.1f}"),
    ("worst (deg)", "pm_deg", None, "{:.1f}"),
    ("unity gain, low (MHz)", "ugf_low_mhz", None, "{:.2f}"),
)


class LogError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    detector_pf: float
    figures: dict
    rows: list = field(default_factory=list)
    schematic: list = field(default_factory=list)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no log")
    run, status, rows, schematic = None, None, [], []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if match := STATUS.fullmatch(line):
            if status is not None:
                raise LogError(f"{path}: two exit statuses")
            status = int(match[1])
        elif match := ROW.fullmatch(line):
            rows.append((match[1], match[2]))
        elif match := NOTE.fullmatch(line):
            schematic += match[1].split(", ") if match[1] else []
        elif match := FIGURES.fullmatch(line):
            if run is not None:
                raise LogError(f"{path}: two lines of figures")
            figures = {}
            for item in match[4].split(", "):
                name, value = item.split("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise LogError(f"{path}: {name} is not a number") from None
                if not math.isfinite(figures[name]):
                    raise LogError(f"{path}: {name} is {value}")
            run = Run(match[1], match[2], float(match[3]), figures)
        else:
            raise LogError(f"{path}: cannot read '{line}'")
    if run is None:
        raise LogError(f"{path}: no figures")
    if status is None:
        raise LogError(f"{path}: no exit status")

    # a missed row is a figure to record, any other failure is not
    if status and all(verdict == "met" for _, verdict in rows):
        raise LogError(f"{path}: signoff sim exit status {status} with no row missed")
    run.rows, run.schematic = rows, schematic
    return run


def cell(run, name, point, style):
    if point is not None and run.figures.get(point) == 0:
        return "not integrating"
    if name not in run.figures:
        raise LogError(f"{run.bench} {run.corner} {run.detector_pf:g} pF: no {name}")
    return style.format(run.figures[name])


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(runs, bench, columns, corners, detectors):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Detector (pF)"]
    lines += [f"     - {title}" for title, *_ in columns]
    for corner in corners:
        for detector in detectors:
            run = runs[bench, corner, detector]
            lines += [f"   * - {corner}", f"     - {detector:g}"]
            lines += [f"     - {cell(run, name, point, style)}" for _, name, point, style in columns]
    return lines


def write(output, label, logs):
    runs = {}
    for path in logs:
        run = parse(path)
        key = run.bench, run.corner, run.detector_pf
        if run.bench not in BENCHES:
            raise LogError(f"{path}: bench {run.bench} is not one of {', '.join(BENCHES)}")
        if key in runs:
            raise LogError(f"{path}: {run.bench} at {run.corner} with {run.detector_pf:g} pF is logged twice")
        runs[key] = run
    if not runs:
        raise LogError("no logs")

    corners = list(dict.fromkeys(corner for _, corner, _ in runs))
    detectors = sorted({detector for *_, detector in runs})
    for bench in BENCHES:
        for corner in corners:
            for detector in detectors:
                if (bench, corner, detector) not in runs:
                    raise LogError(f"no log of {bench} at {corner} with {detector:g} pF")

    schematic = sorted({name for run in runs.values() for name in run.schematic})
    views = (f"The blocks {listed(schematic)} were simulated from their schematics and the others from their extracted layouts."
             if schematic else "Every block was simulated from its extracted layout.")
    lines = [
        ".. generated by detector/table.py (make detector), do not edit",
        "",
        "Detector capacitance",
        "====================",
        "",
        "The benches of the specification hold a detector of 10 pF in parallel with 100 GOhm at ``iin``. "
        "The tables below give the output noise and the integrator's phase margin for a detector of "
        f"{detectors[0]:g} to {detectors[-1]:g} pF, with the same 100 GOhm. The figures were made on {label} "
        "by ``make -j2 detector``, which runs ``signoff sim signoff/wolframcup.toml BENCH --corner CORNER --at cdet=C`` "
        f"on the channel's transistors once for each bench, corner and capacitance. {views}",
        "",
        "Noise",
        "-----",
        "",
        "The noise deck linearises the channel at the integrating operating point of each range, with that point "
        "held by a noiseless 1 TOhm bench resistor, and integrates the .noise estimate at ``vout`` from 1 kHz to 10 MHz. "
        "The input-referred charge noise is that output noise over the charge gain dvout/dQ, which an ac analysis "
        "of the current input at 10 kHz gives in the same run.",
        "",
    ]
    lines += table(runs, "noise", NOISE_COLUMNS, corners, detectors)
    lines += [
        "",
        "Phase margin",
        "------------",
        "",
        "The loop deck breaks the integrator at the summing node and injects a voltage and a current there, "
        "with the reset closed and with the reset open in each range. The worst is the least of the three.",
        "",
    ]
    lines += table(runs, "loop", LOOP_COLUMNS, corners, detectors)
    lines += ["", "Rows of the specification", "-------------------------", ""]
    by_row = {}
    for run in runs.values():
        for row, verdict in run.rows:
            if verdict != "met":
                by_row.setdefault(row, {}).setdefault(run.corner, []).append(run.detector_pf)
    missed = [f"``{row}`` at {corner} with {listed(f'{value:g}' for value in sorted(by_corner[corner]))} pF"
              for row, by_corner in by_row.items() for corner in corners if corner in by_corner]
    if missed:
        lines += ["The specification's rows hold for the 10 pF detector. In this sweep these were missed: "
                  + "; ".join(missed) + "."]
    else:
        lines += ["Every row of the specification that these benches print was met with every detector."]
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    try:
        write(sys.argv[1], sys.argv[2], sys.argv[3:])
    except LogError as error:
        raise SystemExit(f"detector: {error}") from None
