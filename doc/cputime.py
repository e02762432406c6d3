"""the README's table of CPU time, from the tree of one finished CI run"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- cpu table, written by doc/cputime.py -->"
END = "<!-- end of cpu table -->"

CPU_PREFIX = "cpu time of this run"
CPU_LINE = re.compile(r"cpu time of this run: (\d+(?:\.\d+)?) s")
TIMES_VALUE = re.compile(r"(\d+)m(\d+(?:\.\d+)?)s")
SAMPLE = re.compile(r"(.+)_sample_\d+")
RUN_LOGS = ("run.log", "command.log")

# files of .ci/run, cumulative over the whole script
CI_STEPS = ("ci_after_setup", "ci_after_make_all", "ci_after_make_test")

# files of the test recipe, cumulative over its one shell
PYTEST, KIT_RULES = "after_pytest", "after_kit_rules"


class CpuTimeError(RuntimeError):
    pass


@dataclass
class Times:
    user: float
    system: float

    @property
    def total(self):
        return self.user + self.system


@dataclass
class Row:
    label: str
    corners: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)
    seconds: float = 0.0

    def add(self, corner, seconds, sample):
        if sample:
            self.samples.append(seconds)
        else:
            self.corners.setdefault(corner, []).append(seconds)
        self.seconds += seconds


def run_seconds(path):
    """the CPU seconds that one bench run printed for itself"""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    found = [line for line in lines if line.startswith(CPU_PREFIX)]
    if not found:
        raise CpuTimeError(f"{path}: no line '{CPU_PREFIX}: N s'")
    if len(found) > 1:
        raise CpuTimeError(f"{path}: {len(found)} lines '{CPU_PREFIX}', one expected")
    match = CPU_LINE.fullmatch(found[0])
    if not match:
        raise CpuTimeError(f"{path}: garbled line '{found[0]}'")
    return float(match[1])


def read_times(path):
    """user and system seconds of a shell's `times`, its own and its children's"""
    if not path.is_file():
        raise CpuTimeError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise CpuTimeError(f"{path}: expected two lines of user and system time")
    values = []
    for line in lines:
        for text in line:
            match = TIMES_VALUE.fullmatch(text)
            if not match:
                raise CpuTimeError(f"{path}: garbled time '{text}'")
            values.append(int(match[1]) * 60 + float(match[2]))
    return Times(user=values[0] + values[2], system=values[1] + values[3])


def read_configuration(root, path, seen=()):
    """corner names and bench names of a configuration and the files that it includes"""
    if path in seen:
        raise CpuTimeError(f"{path}: included twice")
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CpuTimeError(f"{path}: {error}")
    corners = [entry["name"] for entry in data.get("corner", [])]
    benches = [entry["name"] for entry in data.get("bench", [])]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_benches, _ = read_configuration(root, name, seen + (path,))
        corners += more_corners
        benches += more_benches
    return corners, benches, data.get("name", Path(path).stem)


def corner_of(run_name, corners):
    base = SAMPLE.fullmatch(run_name)
    name = base[1] if base else run_name
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise CpuTimeError(f"run {run_name}: no corner of the configuration")
    return max(matches, key=len), bool(base)


def bench_runs(spec, corners):
    """(bench, corner, sample, seconds) of every run under a spec folder"""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            logs = [run / name for name in RUN_LOGS if (run / name).is_file()]
            if len(logs) != 1:
                raise CpuTimeError(f"{run}: expected one of {' and '.join(RUN_LOGS)}")
            corner, sample = corner_of(run.name, corners)
            runs.append((bench.name, corner, sample, run_seconds(logs[0])))
    return runs


def configuration_rows(root, config, corners, benches, name):
    """bench rows and fault rows of one configuration's run folder"""
    folder = root / "build" / "signoff" / name
    if not (folder / "report.json").is_file():
        raise CpuTimeError(f"{folder}: no report.json")
    spec = folder / "spec"
    runs = bench_runs(spec, corners) if spec.is_dir() else []
    missing = sorted(set(benches) - {bench for bench, *_ in runs})
    if missing:
        raise CpuTimeError(f"{config}: no runs of {', '.join(missing)} in {spec}")

    rows = {}
    for bench, corner, sample, seconds in runs:
        rows.setdefault(bench, Row(f"{name} {bench}")).add(corner, seconds, sample)
    bench_rows = sorted(rows.values(), key=lambda row: -row.seconds)

    fault_rows = []
    for fault in sorted(path for path in (folder / "faults").glob("*") if path.is_dir()):
        fault_spec = fault / "run" / "spec"
        if not fault_spec.is_dir():
            continue
        runs = bench_runs(fault_spec, corners)
        if runs:
            named = sorted({bench for bench, *_ in runs})
            row = Row(f"{name} fault {fault.name} ({', '.join(named)})")
            for bench, corner, sample, seconds in runs:
                row.add(corner, seconds, sample)
            fault_rows.append(row)
    return bench_rows + fault_rows


def step_rows(root):
    """every row of the table in the order of the run, and the whole run's times"""
    cpu = root / "build" / "cpu"
    setup, built, tested = (read_times(cpu / f"{step}.times") for step in CI_STEPS)

    configs = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not configs:
        raise CpuTimeError(f"{root / 'signoff'}: no configuration")
    steps = [(PYTEST, None), (KIT_RULES, None)] + [(f"after_{config.stem}", config) for config in configs]
    for step, _ in steps:
        if not (cpu / f"{step}.times").is_file():
            raise CpuTimeError(f"{cpu / step}.times: no such file")

    # the configurations ran in the Makefile's order, which the files' times give
    steps.sort(key=lambda step: (cpu / f"{step[0]}.times").stat().st_mtime_ns)
    first, last = (cpu / f"{CI_STEPS[1]}.times").stat().st_mtime_ns, (cpu / f"{CI_STEPS[2]}.times").stat().st_mtime_ns
    stamps = [(cpu / f"{step}.times").stat().st_mtime_ns for step, _ in steps]
    if steps[0][0] != PYTEST or steps[1][0] != KIT_RULES or not (first <= stamps[0] and stamps[-1] <= last):
        raise CpuTimeError(f"{cpu}: the files of the test recipe are not from one make test between make all and its end")

    corners = []
    rows = [Row("setup (apt-get, pip)", seconds=setup.total), Row("builds (make all)", seconds=built.total - setup.total)]
    previous, previous_stamp = 0.0, first
    for (step, config), stamp in zip(steps, stamps):
        cumulative = read_times(cpu / f"{step}.times").total
        seconds = cumulative - previous
        if config is None:
            rows.append(Row("pytest" if step == PYTEST else "kit-rule measurement", seconds=seconds))
        else:
            relative = config.relative_to(root).as_posix()
            config_corners, benches, name = read_configuration(root, relative)
            corners += [corner for corner in config_corners if corner not in corners]
            measured = configuration_rows(root, relative, config_corners, benches, name)
            report = root / "build" / "signoff" / name / "report.json"
            if not previous_stamp <= report.stat().st_mtime_ns <= stamp:
                raise CpuTimeError(f"{report}: not written by the signoff run {relative} of this make test")
            rows += measured
            rows.append(Row(f"{name} other checks", seconds=seconds - sum(row.seconds for row in measured)))
        previous, previous_stamp = cumulative, stamp
    rows.append(Row("make test outside its recipe", seconds=tested.total - built.total - previous))

    if tested.total <= 0:
        raise CpuTimeError(f"{cpu}: the run took no time")
    for row in rows:
        if row.seconds < 0:
            raise CpuTimeError(f"{row.label}: negative time {row.seconds:.2f} s")
    return rows, corners, tested


def cell(values):
    if not values:
        return ""
    text = f"{sum(values):.1f}"
    return text if len(values) == 1 else f"{text} ({len(values)} runs)"


def table(rows, corners, whole, label):
    samples = any(row.samples for row in rows)
    header = ["Step"] + corners + (["samples"] if samples else []) + ["CPU-minutes", "share"]
    lines = [
        f"CPU time of {label}, in seconds for each bench at each corner and in CPU-minutes for each step.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    for row in rows:
        cells = [row.label] + [cell(row.corners.get(corner, [])) for corner in corners]
        cells += [cell(row.samples)] if samples else []
        cells += [f"{row.seconds / 60:.2f}", f"{100 * row.seconds / whole.total:.1f} %"]
        lines.append("| " + " | ".join(cells) + " |")
    blank = [""] * (len(corners) + samples)
    lines.append("| " + " | ".join(["total"] + blank + [f"{whole.total / 60:.2f}", "100 %"]) + " |")
    lines += [
        "",
        f"The run summed {whole.total / 60:.1f} CPU-minutes ({whole.user / 60:.1f} user and {whole.system / 60:.1f} system).",
    ]
    return "\n".join(lines)


def write_readme(path, text):
    content = path.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1 or content.index(BEGIN) > content.index(END):
        raise CpuTimeError(f"{path}: expected one '{BEGIN}' before one '{END}'")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.cputime", description=__doc__)
    parser.add_argument("run_root", type=Path, help="the root of a clone after .ci/run")
    parser.add_argument("label", help="the run, as the README names it")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args(argv)
    if not args.label.strip():
        print("cputime: the label must name the run", file=sys.stderr)
        return 1

    try:
        rows, corners, whole = step_rows(args.run_root.resolve())
        write_readme(args.readme, table(rows, corners, whole, args.label))
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"{args.readme}: {len(rows)} rows, {whole.total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
