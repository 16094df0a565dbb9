# Model decks and ngspice runs

import subprocess
from pathlib import Path

from .parameters import ModelError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "ina.osdi"
MODEL_NAME = "ina_model"
PINS = "vdd 0 {inp} inn ref out trim0 trim1 trim2 trim3 trim4 trim5"


def model_lines(card, inp="inp"):
    """Lines that load the compiled model and place it in the benches' fixture."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    return [".control", f"pre_osdi {OSDI}", ".endc", f"N{MODEL_NAME} {PINS.format(inp=inp)} {MODEL_NAME}", card]


def run(folder, name, text):
    """Write one deck into folder, run ngspice there, keep its log and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"

    # drop what an earlier run left, so that a stale log or table is never read
    for stale in (log, *folder.glob(f"{name}_*.txt")):
        stale.unlink(missing_ok=True)
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr
