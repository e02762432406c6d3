import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from wolframcup.cpu import cpu_line

DESIGN = ("rtl/sequencer.sv", "rtl/clock_gate.sv")

CLOSING = {
    "seq_bench": re.compile(r"seq_bench: (?P<checks>\d+) checks, (?P<changes>\d+) random changes, (?P<failures>\d+) failures"),
    "seq_reset": re.compile(r"seq_reset: (?P<trials>\d+) trials, (?P<samples>\d+) samples, (?P<unknowns>\d+) unknowns"),
}
FIGURE = {"seq_bench": "failures", "seq_reset": "unknowns"}
COUNTED = {"seq_bench": "checks", "seq_reset": "samples"}

# seconds allowed to each of iverilog and vvp, for runs that take a few seconds
TIMEOUT = 600


class SeqBenchError(RuntimeError):
    pass


def parse(bench, text):
    """counts of the closing line, which must stand alone at the end of the bench's output"""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    closings = [line for line in lines if line.startswith(f"{bench}:")]
    if not closings:
        raise SeqBenchError("no closing line")
    if len(closings) > 1 or lines[-1] != closings[0]:
        raise SeqBenchError("the closing line is not alone at the end of the output")
    match = CLOSING[bench].fullmatch(closings[0])
    if not match:
        raise SeqBenchError(f"garbled closing line: {closings[0]}")
    counts = {name: int(value) for name, value in match.groupdict().items()}
    if counts[COUNTED[bench]] == 0:
        raise SeqBenchError(f"no {COUNTED[bench]} were made")
    return counts


def read_log(bench, path):
    path = Path(path)
    if not path.is_file():
        raise SeqBenchError(f"{path}: no such file")
    return parse(bench, path.read_text())


def call(command, timeout):
    tool = command[0]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SeqBenchError(f"{tool} not found")
    except subprocess.TimeoutExpired:
        raise SeqBenchError(f"{tool} timed out after {timeout} s")
    return done


def run(bench, root, folder, timeout=TIMEOUT):
    root = Path(root)
    folder = Path(folder)
    simulation = folder / f"{bench}.vvp"
    sources = [str(root / name) for name in DESIGN + (f"benches/{bench}.sv",)]

    compiled = call(["iverilog", "-g2012", "-s", bench, "-o", str(simulation)] + sources, timeout)
    if compiled.returncode != 0:
        raise SeqBenchError(f"iverilog exited with {compiled.returncode}\n{compiled.stdout}{compiled.stderr}")

    simulated = call(["vvp", "-n", str(simulation)], timeout)
    (folder / f"{bench}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SeqBenchError(f"vvp exited with {simulated.returncode}\n{simulated.stdout}{simulated.stderr}")
    return simulated.stdout, parse(bench, simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.seq_bench")
    parser.add_argument("bench", choices=sorted(CLOSING))
    parser.add_argument("--root", default=".", help="the project, or a copy of it")
    parser.add_argument("--log", help="read the output of a finished run instead of running the bench")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for each of iverilog and vvp")
    args = parser.parse_args(argv)

    try:
        if args.log:
            counts = read_log(args.bench, args.log)
        elif "SIGNOFF_DIR" in os.environ:
            output, counts = run(args.bench, args.root, os.environ["SIGNOFF_DIR"], args.timeout)
            print(output, end="")
        else:
            with tempfile.TemporaryDirectory() as folder:
                output, counts = run(args.bench, args.root, folder, args.timeout)
            print(output, end="")
    except SeqBenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    figure = FIGURE[args.bench]
    print(cpu_line())
    print(f"{figure} = {counts[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
