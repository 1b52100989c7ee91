import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, path):
    return subprocess.run([sys.executable, "-m", module, str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def assert_rejected(module, path):
    """The measurement raises on the file, and its command prints no figure and exits non-zero."""
    with pytest.raises(ValueError):
        module.measure_file(path)
    result = run_module(module.__name__, path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr
