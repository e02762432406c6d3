"""block decks assembled around the netlist under test and run in ngspice"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
# levels above the listed leaf cells, and the bench fixture of the channel, which comes drawn in the netlist
PARENT_LEVEL = ("circuits/ota.spice", "benches/adc.spice")
CHANNEL_LEVEL = ("benches/fixture.inc",)
CHANNEL = re.compile(r"^\s*\.subckt\s+channel\s", re.I | re.M)

# ngspice prints these for a run that did not finish or whose results are void
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|no such vector|doanalyses", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def spiceinit(pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def deck(name, title, header, netlist, params=None, channel=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in PARENT_LEVEL]
    if channel:
        if not CHANNEL.search(Path(netlist).read_text()):
            raise SimulationError(f"{netlist} holds no channel; list the drawn channel among the model bench's cells")
        lines += [f".include {ROOT / path}" for path in CHANNEL_LEVEL]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines.append((DECKS / f"{name}.sp").read_text())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def prepare(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))


def start(folder, run_name, text):
    """writes the deck into its own folder and starts ngspice there"""
    run_folder = folder / run_name
    prepare(run_folder)
    (run_folder / "deck.sp").write_text(text)
    log = open(run_folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
    process.log_file = log
    return process


def finish(folder, run_name, process):
    code = process.wait()
    process.log_file.close()
    log = (folder / run_name / "ngspice.log").read_text(errors="replace")
    failure = FAILURE.search(log)
    if code != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {code}"
        raise SimulationError(f"{run_name}: ngspice failed ({reason}), see {folder / run_name / 'ngspice.log'}")
    return folder / run_name


def run(folder, run_name, text):
    return finish(folder, run_name, start(folder, run_name, text))
