"""datasheet plots from the waveforms of a sign-off run"""

import argparse
import sys
from pathlib import Path

from wolframcup import measure, post
from wolframcup.measure import MeasureError, column, read_table


def proof(run, label, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(Path(run) / "spec/proof/tt/proof.txt")
    t, adc, vout = column(table, "time"), column(table, "v(vadc)"), column(table, "v(vout)")
    sample, hold = column(table, "v(sample)"), column(table, "v(hold)")
    charges = post.reads(t, adc, sample, hold, capacitance=1.0)
    threshold = max(sample.max(), hold.max()) / 2
    sample_rises, sample_falls = measure.edges(t, sample, threshold), measure.edges(t, sample, threshold, rising=False)
    hold_rises, hold_falls = measure.edges(t, hold, threshold), measure.edges(t, hold, threshold, rising=False)
    if not len(sample_rises) == len(sample_falls) == len(hold_rises) == len(hold_falls) == len(charges) == 2:
        raise MeasureError("the proof record does not hold two windows")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for window, (axis, heading, nominal) in enumerate(zip(axes, ("low range", "high range"), (1e-12, 8e-12))):
        start, stop = sample_rises[window] - 20e-6, hold_falls[window] + 20e-6
        # vout before the strobe's edge, ahead of the kick of the adc switch opening
        level = measure.value_at(t, vout, sample_falls[window] - 5e-9)
        keep = (t >= start) & (t <= stop)
        axis.plot((t[keep] - start) * 1e3, (vout[keep] - level) * 1e3, linewidth=0.8, color="black", label="vout")
        axis.plot((t[keep] - start) * 1e3, (adc[keep] - level) * 1e3, linewidth=0.8, color="tab:green", label="adc sample")
        for rise, fall, name, colour in ((sample_rises[window], sample_falls[window], "sample", "tab:blue"),
                                         (hold_rises[window], hold_falls[window], "hold", "tab:red")):
            axis.axvspan((rise - start) * 1e3, (fall - start) * 1e3, color=colour, alpha=0.6, linewidth=1.5, label=name)
        axis.set_title(f"{heading}: read {charges[window] * 1e3:.3f} mV, {charges[window] * nominal * 1e15:.2f} fC", fontsize=9)
        # the kicks of the switches and of the adc strobes would hide the ramp
        axis.set_ylim(-1.4 * charges[window] * 1e3, 0.6 * charges[window] * 1e3)
        axis.set_xlabel("time from the window, ms")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("mV from the first sample")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("proof at tt, 10 pA for 1 ms in each range, sequencer in d_cosim", fontsize=9)
    figure.text(0.01, 0.01, f"the extracted channel macro, {label}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("run", help="the out folder of a sign-off run, such as build/signoff/wolframcup")
    parser.add_argument("label", help="the run named on every plot")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    try:
        proof(args.run, args.label, Path(args.doc) / "proof.png")
    except MeasureError as error:
        print(f"doc.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
