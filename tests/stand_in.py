# ----------------------------------------------------------------------------
# stand_in.py  Block bench decks run around stand-in circuits
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(deck, includes, body, name):
    """Exit code and log of DECK run at tt by scripts/ngrun, with its INCLUDES replaced by BODY."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / deck).read_text()
    assert includes in text
    work = Path("build") / "test_decks" / Path(deck).stem
    (ROOT / work).mkdir(parents=True, exist_ok=True)
    (ROOT / work / f"{name}.sp").write_text(text.replace(includes, body))
    runs = ROOT / work / "runs"
    environment = dict(os.environ, NGRUN_DIR=str(runs), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run([str(ROOT / "scripts" / "ngrun"), "tt", str(work / f"{name}.sp")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    log = (runs / f"{name}-tt-w1" / "run.log").read_text()
    title = text.split("\n", 1)[0].strip().lower()
    assert f"circuit: {title}" in log.lower(), "ngspice did not run the deck"
    return result.returncode, log
