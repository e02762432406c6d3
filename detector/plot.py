"""doc/detector.png from the logs of `make detector`: python3 -m detector.plot OUTPUT LABEL LOG..."""

import sys

from detector import table
from detector.table import FIXTURE_PF, NOISE_LIMIT_MV, RESIDUE_LIMIT_MV, LogError

COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}


def curves(runs, corners, detectors):
    residue, noise = {}, {}
    for corner in corners:
        residue[corner] = [abs(table.figure(runs["regate", corner, detector], "residual_mv")) for detector in detectors]
        if 0 in residue[corner]:
            raise LogError(f"regate at {corner}: a residue of exactly 0 mV has no place on a log scale")

        # a low range off its integrating point has no noise, and the table says so
        noise[corner] = [table.figure(run, "vn_out_mv") if table.integrating(run, "op_integrating") else float("nan")
                         for run in (runs["noise", corner, detector] for detector in detectors)]
    return residue, noise


def plot(output, label, logs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs, corners, detectors = table.read(logs)
    residue, noise = curves(runs, corners, detectors)
    cleared = table.clearance(runs, corners, detectors).cleared_pf

    figure, (residue_axis, noise_axis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in corners:
        colour = COLOURS.get(corner)
        residue_axis.loglog(detectors, residue[corner], marker=".", linewidth=0.8, color=colour, label=corner)
        noise_axis.loglog(detectors, noise[corner], marker=".", linewidth=0.8, color=colour, label=corner)
    residue_axis.axhline(RESIDUE_LIMIT_MV, color="grey", linestyle="--", linewidth=0.8)
    noise_axis.axhline(NOISE_LIMIT_MV, color="grey", linestyle="--", linewidth=0.8)
    for axis in (residue_axis, noise_axis):
        if cleared is not None:
            axis.axvspan(FIXTURE_PF, cleared, color="tab:green", alpha=0.1, linewidth=0)
        axis.set_xlabel("detector capacitance, pF")
        axis.grid(True, which="both", linewidth=0.3)
    residue_axis.set_title(f"|vout| residue after 8 pC and a 16-clock reset, limit {RESIDUE_LIMIT_MV:g} mV", fontsize=8)
    residue_axis.set_ylabel("mV")
    noise_axis.set_title(f"low-range output noise, 1 kHz to 10 MHz, limit {NOISE_LIMIT_MV:g} mV", fontsize=8)
    noise_axis.set_ylabel("mV rms")
    residue_axis.legend(fontsize=7, loc="upper center")
    if cleared is not None:
        figure.suptitle(f"shaded: {FIXTURE_PF:g} to {cleared:g} pF, every corner within {RESIDUE_LIMIT_MV:g} mV "
                        "after the reset", fontsize=9)
    schematic = sorted({name for (bench, *_), run in runs.items() if bench != "loop" for name in run.schematic})
    view = f"the channel macro with {table.listed(schematic)} from schematics" if schematic else "the extracted channel macro"
    figure.text(0.01, 0.01, f"{view}, {label}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    try:
        plot(sys.argv[1], sys.argv[2], sys.argv[3:])
    except LogError as error:
        raise SystemExit(f"detector.plot: {error}") from None
