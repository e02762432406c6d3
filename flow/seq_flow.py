import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from wolframcup.cpu import cpu_line

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "flow"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives 1e30 s for a corner with no constrained path
LARGEST_SLACK_NS = 1e6

SLACK_LINE = re.compile(r"worst_slack (\w+) (\w+) (\S+)")
CLOCK_GATE = re.compile(r"^\s*sg13g2_lgcp_1\s+(\S+)\s*\(", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(report_text, metrics_text):
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"route report line {number} unparsed: {line!r}")

    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    reported = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(reported) is not int:
        raise FlowError("route metrics hold no count detailedroute__route__drc_errors")
    if reported != count:
        raise FlowError(f"the route report lists {count} violations, its metrics {reported}")
    return count


def corner_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst_slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"slack line unparsed: {line!r}")
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowError(f"slack line of an unknown check or corner: {line!r}")
        if (check, corner) in slacks:
            raise FlowError(f"{check} slack at {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack line unparsed: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"{check} slack at {corner} is {value}: no constrained path")
        slacks[check, corner] = slack

    missing = [
        f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks
    ]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst(slacks):
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def flow_variable(text, name):
    prefix = f"{name}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FlowError(f"the flow printed {name} {len(lines)} times")
    values = lines[0][len(prefix):].split()
    if not values:
        raise FlowError(f"the flow's {name} is empty")
    return values


def clock_gates(netlist_text):
    return CLOCK_GATE.findall(netlist_text)


def require(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path


def read(path):
    return require(path).read_text()


def run(command, work, log_name, env):
    log = work / log_name
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}\n{tail}")
    return log.read_text()


def seq_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR when TERM is unset, as under signoff.
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={SOURCES / 'config.mk'}"]
    run(make, work, "flow.log", env)

    printed = [f"print-{name}" for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "NUM_CORES")]
    variables = run([*make, *printed], work, "variables.log", env)
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        require(path)
    env.update(
        SLOW_LIB_FILES=" ".join(flow_variable(variables, "SLOW_LIB_FILES")),
        FAST_LIB_FILES=" ".join(flow_variable(variables, "FAST_LIB_FILES")),
        SEQUENCER_ODB=str(odb),
        SEQUENCER_SPEF=str(spef),
        SEQUENCER_SDC=str(SOURCES / "sequencer.sdc"),
    )
    threads = flow_variable(variables, "NUM_CORES")[0]
    openroad = ["openroad", "-no_init", "-no_splash", "-threads", threads, "-exit", str(SOURCES / "slack.tcl")]
    slacks = corner_slacks(run(openroad, work, "slack.log", env))

    gates = clock_gates(read(results / "6_final.v"))
    if len(gates) != 1:
        raise FlowError(f"the routed netlist holds {len(gates)} sg13g2_lgcp_1 cells, not one")

    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
    return gates[0], slacks, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sequencer through the stock flow, routed and timed")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "seq_flow", help="run folder, emptied first")
    args = parser.parse_args(argv)

    try:
        gate, slacks, violations = seq_flow(args.work.resolve())
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"clock gate {gate} (sg13g2_lgcp_1) in the routed netlist")
    for check in CHECKS:
        by_corner = ", ".join(f"{slacks[check, corner]:.4f} {corner}" for corner in CORNERS)
        print(f"{check} slack in ns: {by_corner}")
    worst_slacks = worst(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_slacks['setup']:.4f}")
    print(f"hold_slack_ns = {worst_slacks['hold']:.4f}")
    print(cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
