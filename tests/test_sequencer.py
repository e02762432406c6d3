import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sequencer.sv", "rtl/clock_gate.sv", "tests/sequencer_tb.sv"]
PATCH = "tests/faults/overlap_s3.patch"
CLOSING = re.compile(r"(\d+) passed, (\d+) failed")


def run_bench(root, build):
    simulation = build / "sequencer_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(simulation)] + [str(root / source) for source in SOURCES],
        capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"

    run = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"

    lines = run.stdout.strip().splitlines()
    closing = CLOSING.fullmatch(lines[-1].strip()) if lines else None
    assert closing, f"closing line missing or garbled:\n{run.stdout}"
    return int(closing[1]), int(closing[2]), run.stdout


def test_bench_passes(tmp_path):
    passed, failed, log = run_bench(ROOT, tmp_path)
    assert passed > 0, log
    assert failed == 0, log


def test_planted_overlap_is_caught(tmp_path):
    copy = tmp_path / "project"
    for name in SOURCES + [PATCH]:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)

    with open(copy / PATCH) as patch_file:
        patched = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch_file, capture_output=True, text=True)
    assert patched.returncode == 0, f"patch failed:\n{patched.stdout}{patched.stderr}"

    passed, failed, log = run_bench(copy, tmp_path)
    assert failed > 0, log
