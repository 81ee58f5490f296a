# ==============================================================================
# conftest.py  Shared fixtures of the measurement tests
# ==============================================================================
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "sim"))


def load_bench(bench, module="tran"):
    """Import sim/BENCH/MODULE.py under a name of its own."""
    path = ROOT / "sim" / bench / f"{module}.py"
    spec = importlib.util.spec_from_file_location(f"{bench}_{module}", path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


@pytest.fixture
def run_ngspice(tmp_path):
    """Runs a deck text in tmp_path and returns the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(text, name="case.spi"):
        deck = tmp_path / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
