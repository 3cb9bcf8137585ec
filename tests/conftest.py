# ----------------------------------------------------------------------------------------
# conftest.py  Repository path and the command-line fixture
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture
def uvring_cli():
    """Run `python3 -m uvring ARGS` from the repository (the interpreter that runs pytest)."""
    def run(*args: str, env: dict | None = None, timeout_s: int = 120) -> subprocess.CompletedProcess:
        return subprocess.run([sys.executable, "-m", "uvring", *args], cwd=REPO, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    return run
