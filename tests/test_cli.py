# ----------------------------------------------------------------------------------------
# test_cli.py  Command-line refusals and the cell list
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO

MAKE_TIMEOUT_S = 300


def test_unknown_cell_writes_nothing(tmp_path, uvring_cli):
    out = tmp_path / "build"
    run = uvring_cli("views", "uv_nocell_1", "--build", str(out))
    assert run.returncode != 0
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert "uv_nocell_1" in run.stderr
    assert not out.exists()


def test_wrong_kit_writes_nothing(tmp_path, uvring_cli):
    pdk = tmp_path / "pdk"
    (pdk / "nokit").mkdir(parents=True)
    out = tmp_path / "build"
    run = uvring_cli("views", "uv_c2_1", "--build", str(out), env=dict(os.environ, PDK_ROOT=str(pdk)))
    assert run.returncode != 0
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert "PDK_ROOT" in run.stderr
    assert not out.exists()


def test_list_names_uv_c2_1(uvring_cli):
    run = uvring_cli("list")
    assert run.returncode == 0, run.stderr
    assert "uv_c2_1" in run.stdout.splitlines()


def test_make_stops_on_a_cut_liberty_with_one_line(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(REPO, tree, ignore=shutil.ignore_patterns(
        "build", ".git", "__pycache__", ".pytest_cache", "*.gds"))
    os.utime(tree / "pyproject.toml", (0, 0))
    lib = tree / "lib" / "uvring_tt.lib"
    text = lib.read_text()
    start, stop = text.index("cell (uv_c2r_1)"), text.index("cell (uv_c2s_1)")
    lib.write_text(text[:(start + stop) // 2])
    venv_done = Path(sys.prefix) / ".uvring-pins"
    run = subprocess.run(["make", "--no-print-directory", f"VENV={sys.prefix}", "-o", str(venv_done)],
                         cwd=tree, capture_output=True, text=True, timeout=MAKE_TIMEOUT_S)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr, run.stderr
    ours = [line for line in run.stderr.splitlines() if not line.startswith("make")]
    assert len(ours) == 1, run.stderr
    assert ours[0].startswith(f"uvring: {lib}: ends early at line ")
    assert ours[0].endswith("cell uv_c2r_1 (truncated)") or ", cell uv_c2r_1, " in ours[0]


def test_ring_stages_have_help_text():
    run = subprocess.run([sys.executable, "-m", "uvring.ring", "--help"], cwd=REPO,
                         capture_output=True, text=True, timeout=MAKE_TIMEOUT_S)
    assert run.returncode == 0, run.stderr
    assert "stages a ring, at least 3 and not a multiple of the word map's order 5" in " ".join(
        run.stdout.split())


@pytest.mark.parametrize("stages, message", [
    ("2", "a ring of 2 stages holds no bubble"),
    ("10", "N = 10 is a multiple of the map's order 5"),
])
def test_make_ring_refuses_a_stage_count(tmp_path, stages, message):
    out = tmp_path / "build"
    venv_done = Path(sys.prefix) / ".uvring-pins"
    run = subprocess.run(["make", "--no-print-directory", "ring", f"STAGES={stages}",
                          f"BUILD={out}", f"VENV={sys.prefix}", "-o", str(venv_done)],
                         cwd=REPO, capture_output=True, text=True, timeout=MAKE_TIMEOUT_S)
    assert run.returncode != 0
    ours = [line for line in run.stderr.splitlines() if not line.startswith("make")]
    assert len(ours) == 1 and message in ours[0], run.stderr
    assert f"--stages {stages}" in run.stdout
    assert not out.exists()
