import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def control(path):
    """The .control section of a deck."""
    return re.search(r"(?ms)^\.control\s*$.*?^\.endc\s*$", Path(path).read_text())[0]


def run(folder, name, text, timeout=60):
    """Runs a deck in ngspice and returns (rc, figures printed as NAME = VALUE, each once)."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    return done.returncode, found
