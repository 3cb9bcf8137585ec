# ----------------------------------------------------------------------------------------
# test_cli.py  Command-line refusals and the cell list
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os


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
