import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import seq_bench
from benches.seq_bench import SeqBenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "benches.seq_bench", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_known_failures():
    counts = seq_bench.read_log("seq_bench", CASES / "seq_bench_failures.log")
    assert counts == {"checks": 1447768, "changes": 6000, "failures": 3}


def test_known_unknowns():
    counts = seq_bench.read_log("seq_reset", CASES / "seq_reset_unknowns.log")
    assert counts == {"trials": 300, "samples": 623056, "unknowns": 2}


def test_unfinished_run_fails():
    with pytest.raises(SeqBenchError, match="no closing line"):
        seq_bench.read_log("seq_bench", CASES / "seq_bench_unfinished.log")


def test_garbled_closing_line_fails():
    with pytest.raises(SeqBenchError, match="garbled"):
        seq_bench.read_log("seq_bench", CASES / "seq_bench_garbled.log")


def test_missing_log_fails():
    with pytest.raises(SeqBenchError, match="no such file"):
        seq_bench.read_log("seq_bench", CASES / "seq_bench_absent.log")


def test_other_bench_closing_line_is_not_taken():
    with pytest.raises(SeqBenchError, match="no closing line"):
        seq_bench.read_log("seq_reset", CASES / "seq_bench_failures.log")


@pytest.mark.parametrize("text", [
    "seq_bench: 10 checks, 5 random changes, 0 failures\nFAIL 100.0 ns, random: s3: 1, model 0\n",
    "seq_bench: 10 checks, 5 random changes, 0 failures\nseq_bench: 10 checks, 5 random changes, 0 failures\n",
    "seq_bench: 0 checks, 0 random changes, 0 failures\n",
    "",
])
def test_misplaced_repeated_or_empty_closing_fails(text):
    with pytest.raises(SeqBenchError):
        seq_bench.parse("seq_bench", text)


def test_command_prints_the_figure():
    done = command("seq_bench", "--log", str(CASES / "seq_bench_failures.log"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 3"


@pytest.mark.parametrize("name", ["seq_bench_unfinished.log", "seq_bench_garbled.log", "seq_bench_absent.log"])
def test_command_fails_without_a_figure(name):
    done = command("seq_bench", "--log", str(CASES / name))
    assert done.returncode != 0
    assert "failures" not in done.stdout


def project_with(tmp_path, bench_text):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches").mkdir()
    for name in seq_bench.DESIGN:
        (tmp_path / name).write_text((ROOT / name).read_text())
    (tmp_path / "benches" / "seq_reset.sv").write_text(bench_text)
    return tmp_path


def test_compile_error_fails(tmp_path):
    root = project_with(tmp_path, "module seq_reset;\n    initial begin\nendmodule\n")
    with pytest.raises(SeqBenchError, match="iverilog exited"):
        seq_bench.run("seq_reset", root, tmp_path)


def test_simulation_error_fails(tmp_path):
    root = project_with(tmp_path, "module seq_reset;\n    initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(SeqBenchError, match="vvp exited"):
        seq_bench.run("seq_reset", root, tmp_path)


def test_endless_simulation_times_out(tmp_path):
    root = project_with(tmp_path, "module seq_reset;\n    initial forever #1;\nendmodule\n")
    with pytest.raises(SeqBenchError, match="vvp timed out"):
        seq_bench.run("seq_reset", root, tmp_path, timeout=2)


def test_reset_bench_runs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "benches.seq_bench", "seq_reset"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "unknowns = 0"
    assert (tmp_path / "seq_reset.log").is_file()
