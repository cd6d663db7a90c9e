"""Running the case decks of tests/cases in ngspice, as they are or as a variant."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake  # noqa: E402

CASES = Path(__file__).parent / "cases"
MEASURE = CASES.parents[1] / "benches" / "measure"


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return wake.figures(output), output


def run(deck):
    """Figures that ngspice prints for a deck of tests/cases, with its output."""
    return ngspice(deck, CASES)


def run_text(tmp_path, text):
    """Figures and output of a variant of a case deck, run beside a copy of the includes."""
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    shutil.copytree(MEASURE, tmp_path / "benches" / "measure")
    (cases / "variant.sp").write_text(text)
    return ngspice("variant.sp", cases)
