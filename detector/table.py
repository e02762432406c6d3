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

BENCHES = ("regate", "noise", "loop")

# the benches' own detector, from which the reset's clearance is counted upwards
FIXTURE_PF = 10.0
RESIDUE_LIMIT_MV = 1.0
NOISE_LIMIT_MV = 0.5

# a range whose operating point is not the integrating one prints no noise
NOISE_COLUMNS = (
    ("vout, low (mV rms)", "noise", "vn_out_mv", "op_integrating", "{:.3f}"),
    ("vout, high (mV rms)", "noise", "vn_out_high_mv", "op_integrating_high", "{:.3f}"),
    ("input, low (fC rms)", "noise", "q_noise_low_fc", "op_integrating", "{:.3f}"),
    ("input, high (fC rms)", "noise", "q_noise_high_fc", "op_integrating_high", "{:.3f}"),
    ("input, low (e rms)", "noise", "q_noise_low_e", "op_integrating", "{:.0f}"),
    ("input, high (e rms)", "noise", "q_noise_high_e", "op_integrating_high", "{:.0f}"),
)
LOOP_COLUMNS = (
    ("reset (deg)", "loop", "pm_reset_deg", None, "{:.1f}"),
    ("low (deg)", "loop", "pm_low_deg", None, "{:.1f}"),
    ("high (deg)", "loop", "pm_high_deg", None, "{:.1f}"),
    ("worst (deg)", "loop", "pm_deg", None, "{:.1f}"),
    ("unity gain, low (MHz)", "loop", "ugf_low_mhz", None, "{:.2f}"),
    ("boosters (deg)", "loop", "pm_boost_deg", None, "{:.1f}"),
)
RESET_COLUMNS = (
    ("residue (mV)", "regate", "residual_mv", None, "{:.3g}"),
    ("vout noise, low (mV rms)", "noise", "vn_out_mv", "op_integrating", "{:.3f}"),
    ("integrator margin (deg)", "loop", "pm_deg", None, "{:.1f}"),
    ("booster margin (deg)", "loop", "pm_boost_deg", None, "{:.1f}"),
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


@dataclass
class Clearance:
    cleared_pf: float | None
    first_missed_pf: float | None
    first_missed: dict
    below: dict
    again: list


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


def read(logs):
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
    return runs, corners, detectors


def figure(run, name):
    if name not in run.figures:
        raise LogError(f"{run.bench} {run.corner} {run.detector_pf:g} pF: no {name}")
    return run.figures[name]


def integrating(run, point):
    return point is None or run.figures.get(point) != 0


def cell(run, name, point, style):
    if not integrating(run, point):
        return "not integrating"
    return style.format(figure(run, name))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def views(runs):
    schematic = sorted({name for run in runs.values() for name in run.schematic})
    if schematic:
        return f"The blocks {listed(schematic)} were simulated from their schematics and the others from their extracted layouts."
    return "Every block was simulated from its extracted layout."


def missed_corners(runs, corners, detector):
    residues = {corner: figure(runs["regate", corner, detector], "residual_mv") for corner in corners}
    return {corner: residue for corner, residue in residues.items() if abs(residue) > RESIDUE_LIMIT_MV}


def clearance(runs, corners, detectors):
    if FIXTURE_PF not in detectors:
        raise LogError(f"the sweep does not hold the benches' own {FIXTURE_PF:g} pF")
    cleared, first, first_missed, again = None, None, {}, []
    for detector in (value for value in detectors if value >= FIXTURE_PF):
        missed = missed_corners(runs, corners, detector)
        if first is None and missed:
            first, first_missed = detector, missed
        elif first is None:
            cleared = detector
        elif not missed:
            again.append(detector)
    below = {detector: missed for detector in detectors
             if detector < FIXTURE_PF and (missed := missed_corners(runs, corners, detector))}
    return Clearance(cleared, first, first_missed, below, again)


def residues(missed):
    return listed(f"{residue:.3g} mV at {corner}" for corner, residue in missed.items())


def low_noise(runs, corners, detector):
    parts = []
    for corner in corners:
        run = runs["noise", corner, detector]
        if integrating(run, "op_integrating"):
            parts.append(f"{figure(run, 'vn_out_mv'):.2f} mV rms at {corner}")
        else:
            parts.append(f"not measured at {corner}, where the low range is off its integrating point")
    return listed(parts)


def statement(runs, corners, detectors):
    result = clearance(runs, corners, detectors)
    sentences = []
    if result.cleared_pf is None:
        sentences.append(f"The 16-clock reset leaves more than {RESIDUE_LIMIT_MV:g} mV after a full-scale high-range window "
                         f"with the benches' own {FIXTURE_PF:g} pF detector ({residues(result.first_missed)}).")
    else:
        sentences.append(f"The 16-clock reset clears a full-scale high-range window to within {RESIDUE_LIMIT_MV:g} mV "
                         f"at every corner for every swept detector from {FIXTURE_PF:g} to {result.cleared_pf:g} pF. "
                         f"With {result.cleared_pf:g} pF the low-range output noise is "
                         f"{low_noise(runs, corners, result.cleared_pf)}.")
        if result.first_missed_pf is None:
            sentences.append("No larger detector was swept.")
        else:
            sentences.append(f"The first swept detector that it does not clear is {result.first_missed_pf:g} pF, "
                             f"with {residues(result.first_missed)}.")
    if result.again:
        sentences.append(f"Above that, every corner is within {RESIDUE_LIMIT_MV:g} mV again with "
                         f"{listed(f'{value:g}' for value in result.again)} pF.")
    if result.below:
        sentences.append(f"Below {FIXTURE_PF:g} pF the reset leaves more than {RESIDUE_LIMIT_MV:g} mV with "
                         + "; ".join(f"{detector:g} pF ({residues(missed)})" for detector, missed in result.below.items())
                         + ".")
    return " ".join(sentences)


def table(runs, columns, corners, detectors):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Detector (pF)"]
    lines += [f"     - {title}" for title, *_ in columns]
    for corner in corners:
        for detector in detectors:
            lines += [f"   * - {corner}", f"     - {detector:g}"]
            lines += [f"     - {cell(runs[bench, corner, detector], name, point, style)}"
                      for _, bench, name, point, style in columns]
    return lines


def write(output, label, logs):
    runs, corners, detectors = read(logs)
    summary = statement(runs, corners, detectors)
    lines = [
        ".. generated by detector/table.py (make detector), do not edit",
        "",
        "Detector capacitance",
        "====================",
        "",
        "The benches of the specification hold a detector of 10 pF in parallel with 100 GOhm at ``iin``. "
        "The tables below give the residue that the shortest reset leaves after a full-scale window, the output noise "
        f"and the phase margins for a detector of {detectors[0]:g} to {detectors[-1]:g} pF, with the same 100 GOhm. "
        f"The figures were made on {label} by ``make detector``, which runs "
        "``signoff sim signoff/wolframcup.toml BENCH --corner CORNER --at cdet=C`` once for each bench, corner and "
        "capacitance. The regate and noise decks simulate the channel macro and the loop deck the leaves that it calls "
        f"directly. {views(runs)} The reset's limit of {RESIDUE_LIMIT_MV:g} mV below is the residue in ``vout`` 0.4 to 0.7 us after the "
        "reset reopens, with the switches driven by bench sources and the ADC switch held closed, and not a read. "
        "With 450 pF a double-sampled read through the ADC load fails (datasheet, Detector capacitance), and every "
        "read of the datasheet was taken with 10 pF.",
        "",
        "Reset after a full-scale window",
        "-------------------------------",
        "",
        "The regate deck integrates 8 pC in the high range (1 uA for 8 us), closes the reset for 16 clocks (1.6 us) "
        "and compares ``vout`` 0.4 to 0.7 us after the reset opens with its level before the window. The row "
        f"``regate_residual`` holds that residue within {RESIDUE_LIMIT_MV:g} mV with the 10 pF detector.",
        "",
        summary,
        "",
        ".. image:: detector.png",
        "",
    ]
    lines += table(runs, RESET_COLUMNS, corners, detectors)
    lines += [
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
    lines += table(runs, NOISE_COLUMNS, corners, detectors)
    lines += [
        "",
        "Phase margin",
        "------------",
        "",
        "The loop deck breaks the integrator at the summing node and injects a voltage and a current there, "
        "with the reset closed and with the reset open in each range. The worst is the least of the three. "
        "The booster margin is the lesser of the two gain-boost loops, each broken at its output.",
        "",
    ]
    lines += table(runs, LOOP_COLUMNS, corners, detectors)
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
