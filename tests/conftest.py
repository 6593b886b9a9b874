import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DeckFailed(Exception):
    pass


def run_deck(text, folder):
    """Run a deck in batch mode and return the figures it echoed; fail on any error line."""
    if shutil.which("ngspice") is None:
        raise DeckFailed("ngspice is not installed")
    text = text.replace("../../benches/", f"{ROOT}/benches/")
    deck = folder / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.lstrip().startswith("Error")]
    if done.returncode != 0 or errors:
        raise DeckFailed("\n".join(errors) or f"ngspice exited with {done.returncode}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def deck(tmp_path):
    def run(name, replace=()):
        text = (CASES / name).read_text()
        for old, new in replace:
            assert old in text, f"{old!r} is not in {name}"
            text = text.replace(old, new)
        return run_deck(text, tmp_path)
    return run
