import argparse
import os
import re
import sys
from pathlib import Path

from wolframcup import measure
from wolframcup.coupling import CouplingError, between, read_extraction
from wolframcup.measure import MeasureError, read_table
from wolframcup.post import calibrated_leakage, read_scalars

TABLE = "leakage_nodes.txt"
TIMES = "leakage_nodes_times.txt"
SUM = "iin"

# the deck alters this instance, so every netlist compared must hold C0 under it
C0_INSTANCE = "x21"
C0_NETS = {"iin", "out"}
C0_MODEL = "cap_cmim"

VOLTAGE = re.compile(r"^v\((?:xdut\.)?([^()\s]+)\)$", re.IGNORECASE)


def net_name(column):
    """the flat net of a probe, which names the same net under its path or under Magic's flat name"""
    match = VOLTAGE.match(column)
    if not match:
        raise MeasureError(f"column {column} is no node voltage")
    return match.group(1).lower().replace(".", "_")


def voltages(table):
    """every node voltage of a table under its flat net name"""
    if "time" not in table:
        raise MeasureError("no time column")
    nets = {}
    for column, values in table.items():
        if column == "time":
            continue
        name = net_name(column)
        if name in nets:
            raise MeasureError(f"net {name} recorded twice")
        nets[name] = values
    if "vout" not in nets:
        raise MeasureError("no column of vout")
    return nets


def window(folder):
    """leakage, low-range capacitance, C0's series resistance and node slopes of one run"""
    folder = Path(folder)
    table = read_table(folder / TABLE)
    times = read_scalars(folder / TIMES)
    nets = voltages(table)
    slopes = {net: measure.slope(table["time"], values, times["t_leak"], times["t_half"]) for net, values in nets.items()}
    leak, feedback = calibrated_leakage(table["time"], nets["vout"], times, 0.0, times["i_cal_low"])

    if times["c0_series"] > 0 and abs(times["r_c0"] / times["c0_series"] - 1) > 1e-9:
        raise MeasureError(f"C0's series resistor reads {times['r_c0']} Ohm, not the {times['c0_series']} Ohm asked")
    return {"leak_pa": leak * 1e12, "c_low_pf": feedback * 1e12, "r_c0_ohm": times["r_c0"], "slopes": slopes}


def check_c0(netlist):
    """C0 must be the instance that the deck alters"""
    try:
        extraction = read_extraction(netlist, "channel")
    except CouplingError as error:
        raise MeasureError(str(error)) from None
    found = [(name, model, nets) for name, model, nets in extraction.devices
             if model == C0_MODEL and set(nets) == C0_NETS]
    if len(found) != 1:
        raise MeasureError(f"{netlist}: {len(found)} {C0_MODEL} between {' and '.join(sorted(C0_NETS))}, expected one")
    if found[0][0] != C0_INSTANCE:
        raise MeasureError(f"{netlist}: C0 is {found[0][0]}, the deck alters {C0_INSTANCE}")
    return extraction


def compare(netlists, runs):
    """rows of figures and node slopes, one column a run, with each net's wiring capacitance to the summing node

    The last column is the current that the slope difference of the second run against the first
    drives into the summing node through that capacitance.
    """
    if len(runs) < 2:
        raise MeasureError("two runs or more are needed")
    if not netlists:
        raise MeasureError("no netlist to read the capacitance from")
    extractions = [check_c0(netlist) for netlist in netlists]

    results = [(label, window(folder)) for label, folder in runs]
    nets = list(results[0][1]["slopes"])
    for label, result in results[1:]:
        if set(result["slopes"]) != set(nets):
            differ = sorted(set(result["slopes"]) ^ set(nets))
            raise MeasureError(f"run {label} differs from run {results[0][0]} in the nets {', '.join(differ)}")

    first, second = results[0][0], results[1][0]
    header = ["figure", "C to iin (fF)"] + [label for label, _ in results] + [f"{second} less {first} (fA)"]
    rows = []
    for key, name in (("leak_pa", "leakage (pA)"), ("c_low_pf", "low-range capacitance (pF)"),
                      ("r_c0_ohm", "C0 series resistor (Ohm)")):
        rows.append([name, ""] + [f"{result[key]:.6g}" for _, result in results] + [""])
    for net in nets:
        # the wiring is the same in every form, so the first netlist gives it
        capacitance = between(extractions[0], SUM, [net]) if net != SUM else 0.0
        slopes = [result["slopes"][net] for _, result in results]
        current = capacitance * (slopes[1] - slopes[0])
        rows.append([f"{net} (mV/s)", f"{capacitance * 1e15:.3g}"] + [f"{slope * 1e3:.5f}" for slope in slopes]
                    + [f"{current * 1e15:.4f}"])
    return header, rows


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def run_argument(text):
    label, equals, folder = text.partition("=")
    if not equals or not label or not folder:
        raise argparse.ArgumentTypeError(f"{text}: expected LABEL=FOLDER")
    return label, folder


def main(arguments):
    if not arguments:
        try:
            result = window(Path(os.environ.get("SIGNOFF_DIR", ".")))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for key in ("leak_pa", "c_low_pf", "r_c0_ohm"):
            print(f"{key} = {result[key]:.6g}")
        for net, slope in result["slopes"].items():
            print(f"slope_{net}_mv_s = {slope * 1e3:.6g}")
        return 0

    parser = argparse.ArgumentParser(prog="python3 -m netlists.slopes",
                                     description="compare the node slopes of leakage_nodes runs")
    parser.add_argument("--netlist", action="append", required=True, help="flat netlist of the macro, once a form")
    parser.add_argument("runs", nargs="+", type=run_argument, metavar="LABEL=FOLDER")
    options = parser.parse_args(arguments)
    try:
        header, rows = compare(options.netlist, options.runs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(header, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
