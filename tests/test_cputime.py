import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import seq_bench
from doc import cputime
from flow import seq_flow
from model import bench as model_bench
from wolframcup import coupling, cpu

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
README = "# amp\n\nText before.\n\n" + cputime.BEGIN + "\n" + cputime.END + "\n\nText after.\n"

# rows of cputime_tree.txt, whose files are listed in the order in which the run wrote them
EXPECTED = {
    "setup (apt-get, pip)": 25.0,
    "builds (make all)": 106.5,
    "pytest": 42.0,
    "kit-rule measurement": 6.0,
    "amp model": 350.0,
    "amp gain": 62.5,
    "amp pedestal": 15.0,
    "amp fault noise_off (gain)": 36.0,
    "amp other checks": 108.5,
    "leaf leak": 15.0,
    "leaf coupling": 0.5,
    "leaf other checks": 54.5,
    "make test outside its recipe": 2.3,
}

BURN = "import time; end = time.process_time() + %s; all(time.process_time() < end for _ in iter(int, 1))"


def build_tree(root):
    sections = re.split(r"^=== (\S+)\n", (CASES / "cputime_tree.txt").read_text(), flags=re.MULTILINE)
    start = 1_700_000_000
    for index, (name, text) in enumerate(zip(sections[1::2], sections[2::2])):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        os.utime(path, (start + index, start + index))
    (root / "README.md").write_text(README)
    return root


def replace(path, case):
    stamp = path.stat().st_mtime
    shutil.copyfile(CASES / case, path)
    os.utime(path, (stamp, stamp))


@pytest.fixture
def tree(tmp_path):
    return build_tree(tmp_path / "clone")


def write(tree, label="the run of the test tree"):
    return cputime.main([str(tree), label, "--readme", str(tree / "README.md")])


# known answers

def test_rows_of_the_tree(tree):
    rows, corners, whole = cputime.step_rows(tree)
    assert corners == ["tt", "slow", "fast"]
    assert [row.label for row in rows] == list(EXPECTED)
    for row in rows:
        assert row.seconds == pytest.approx(EXPECTED[row.label], abs=1e-9), row.label
    assert whole.user == pytest.approx(801.0)
    assert whole.system == pytest.approx(22.8)
    assert sum(row.seconds for row in rows) == pytest.approx(whole.total)


def test_cells_of_corners_and_samples(tree):
    rows = {row.label: row for row in cputime.step_rows(tree)[0]}
    assert rows["amp model"].corners == {"tt": [100.0, 50.0], "slow": [120.0], "fast": [80.0]}
    assert rows["amp pedestal"].corners == {"tt": [3.0]}
    assert rows["amp pedestal"].samples == [5.0, 7.0]
    assert rows["leaf leak"].corners == {"tt": [4.0], "slow": [5.0], "fast": [6.0]}
    assert rows["amp fault noise_off (gain)"].corners == {"tt": [10.0], "slow": [12.0], "fast": [14.0]}


def test_readme_table(tree):
    assert write(tree) == 0
    text = (tree / "README.md").read_text()
    assert text.startswith("# amp\n\nText before.\n\n" + cputime.BEGIN + "\n")
    assert text.endswith(cputime.END + "\n\nText after.\n")
    assert "CPU time of the run of the test tree" in text
    assert "| Step | tt | slow | fast | samples | CPU-minutes | share |" in text
    assert "| amp model | 150.0 (2 runs) | 120.0 | 80.0 |  | 5.83 | 42.5 % |" in text
    assert "| amp pedestal | 3.0 |  |  | 12.0 (2 runs) | 0.25 | 1.8 % |" in text
    assert "| amp other checks |  |  |  |  | 1.81 | 13.2 % |" in text
    assert "| total |  |  |  |  | 13.73 | 100 % |" in text

    assert write(tree) == 0
    assert (tree / "README.md").read_text() == text


def test_times_of_bash_and_dash(tree):
    bash = cputime.read_times(tree / "build/cpu/ci_after_make_test.times")
    assert (bash.user, bash.system) == (pytest.approx(801.0), pytest.approx(22.8))
    dash = cputime.read_times(tree / "build/cpu/after_kit_rules.times")
    assert (dash.user, dash.system) == (pytest.approx(45.0), pytest.approx(3.0))


# inputs that must fail

@pytest.mark.parametrize("case", ["cputime_missing.log", "cputime_garbled.log", "cputime_twice.log"])
def test_bad_cpu_line_fails(tree, case):
    with pytest.raises(cputime.CpuTimeError):
        cputime.run_seconds(CASES / case)
    replace(tree / "build/signoff/amp/spec/gain/slow/run.log", case)
    assert write(tree) == 1
    assert (tree / "README.md").read_text() == README


def test_bad_line_in_a_fault_run_fails(tree):
    replace(tree / "build/signoff/amp/faults/noise_off/run/spec/gain/fast/run.log", "cputime_missing.log")
    assert write(tree) == 1


@pytest.mark.parametrize("name", ["ci_after_setup", "ci_after_make_all", "ci_after_make_test", "after_pytest",
                                  "after_kit_rules", "after_amp", "after_core"])
def test_missing_times_file_fails(tree, name):
    (tree / "build/cpu" / f"{name}.times").unlink()
    assert write(tree) == 1
    assert (tree / "README.md").read_text() == README


@pytest.mark.parametrize("case", ["cputime_garbled.times", "cputime_short.times"])
def test_garbled_times_file_fails(tree, case):
    with pytest.raises(cputime.CpuTimeError):
        cputime.read_times(CASES / case)
    replace(tree / "build/cpu/after_amp.times", case)
    assert write(tree) == 1


def test_negative_remainder_fails(tree):
    # a 120 s run in a 70 s step
    shutil.copyfile(tree / "build/signoff/amp/spec/model/slow/command.log",
                    tree / "build/signoff/leaf/spec/leak/slow_temp_85/run.log")
    with pytest.raises(cputime.CpuTimeError, match="leaf other checks: negative"):
        cputime.step_rows(tree)


def test_run_without_log_fails(tree):
    (tree / "build/signoff/amp/spec/gain/tt/run.log").unlink()
    assert write(tree) == 1


def test_bench_without_runs_fails(tree):
    shutil.rmtree(tree / "build/signoff/leaf/spec/leak")
    with pytest.raises(cputime.CpuTimeError, match="no runs of leak"):
        cputime.step_rows(tree)


def test_run_of_an_unknown_corner_fails(tree):
    (tree / "build/signoff/amp/spec/gain/fast").rename(tree / "build/signoff/amp/spec/gain/hot")
    assert write(tree) == 1


def test_times_of_an_older_make_test_fail(tree):
    os.utime(tree / "build/cpu/after_pytest.times", (1_600_000_000, 1_600_000_000))
    assert write(tree) == 1


def test_report_of_another_run_fails(tree):
    os.utime(tree / "build/signoff/leaf/report.json", (1_800_000_000, 1_800_000_000))
    assert write(tree) == 1


def test_readme_without_markers_fails(tree):
    (tree / "README.md").write_text("# amp\n")
    assert write(tree) == 1
    assert (tree / "README.md").read_text() == "# amp\n"


# the line that every deck and command bench prints

def probe_line():
    lines = set()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text().splitlines()
        probes = [index for index, line in enumerate(text) if cputime.CPU_PREFIX in line]
        assert len(probes) == 1, deck.name
        assert text[probes[0] + 1].startswith(".endc"), deck.name
        lines.add(text[probes[0]])
    assert len(lines) == 1
    return lines.pop()


def test_deck_probe_reads_its_ngspice(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("\n".join([
        "cpu probe", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
        f'shell python3 -c "{BURN % 1.0}"', probe_line(), ".endc", ".end", "",
    ]))
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout)
    seconds = cputime.run_seconds(tmp_path / "run.log")
    assert 1.0 <= seconds < 1.5


def test_command_bench_counts_its_children():
    before = cpu.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN % 0.5], check=True, timeout=60)
    assert 0.5 <= cpu.cpu_seconds() - before < 0.9
    assert re.fullmatch(r"cpu time of this run: \d+\.\d\d s", cpu.cpu_line())


@pytest.mark.parametrize("module", [model_bench, seq_bench, seq_flow, coupling])
def test_command_benches_print_the_shared_line(module):
    assert module.cpu_line is cpu.cpu_line


def test_sequencer_bench_prints_its_time():
    done = subprocess.run([sys.executable, "-m", "benches.seq_bench", "seq_bench", "--log",
                           str(CASES / "seq_bench_failures.log")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert re.fullmatch(r"cpu time of this run: \d+\.\d\d s", lines[-2])
    assert lines[-1] == "failures = 3"
