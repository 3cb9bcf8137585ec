# ----------------------------------------------------------------------------------------
# test_names.py  Cell and fill names taken from one place
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from uvring import cells
from uvring.ring import census, gatesim

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "flow" / "ring" / "config.mk"
MAKE_TIMEOUT_S = 60


def make_print(makefile: Path, expression: str, *args: str, cwd: Path = REPO,
               env: dict | None = None) -> subprocess.CompletedProcess:
    """Run make on MAKEFILE with one extra rule that echoes EXPRESSION."""
    rule = f'uvring-print:\n\t@echo "{expression}"\n'
    return subprocess.run(["make", "-s", "--no-print-directory", "-f", str(makefile), "-f", "-",
                           "uvring-print", *args], input=rule, cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=MAKE_TIMEOUT_S)


def without_names() -> dict:
    return {k: v for k, v in os.environ.items() if k not in ("UVRING_CELLS", "MAKEFLAGS", "MFLAGS")}


# ----------------------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------------------
def test_makefile_takes_the_package_names():
    run = make_print(REPO / "Makefile", "$(CELLS)|$$UVRING_CELLS", env=without_names())
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == f"{' '.join(cells.NAMES)}|{' '.join(cells.NAMES)}"


def test_one_cell_on_the_command_line_leaves_the_flow_every_cell():
    run = make_print(REPO / "Makefile", "$(CELLS)|$$UVRING_CELLS", "CELLS=uv_c2r_1",
                     env=without_names())
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == f"uv_c2r_1|{' '.join(cells.NAMES)}"


def test_makefile_refuses_an_unknown_cell_on_the_command_line():
    run = make_print(REPO / "Makefile", "$(CELLS)", "CELLS=uv_c2r_1 uv_nocell_1",
                     env=without_names())
    assert run.returncode != 0
    assert "unknown cell uv_nocell_1" in run.stderr


@pytest.mark.parametrize("source", ["NAMES = []\n", "NAMES = [\n"])
def test_makefile_refuses_a_package_without_names(tmp_path, source):
    shutil.copy(REPO / "Makefile", tmp_path / "Makefile")
    (tmp_path / "uvring" / "cells").mkdir(parents=True)
    (tmp_path / "uvring" / "__init__.py").write_text("")
    (tmp_path / "uvring" / "cells" / "__init__.py").write_text(source)
    run = make_print(tmp_path / "Makefile", "$(CELLS)", cwd=tmp_path, env=without_names())
    assert run.returncode != 0
    assert "no cell names from uvring/cells/__init__.py" in run.stderr


def test_flow_config_takes_the_names_from_the_makefile():
    env = dict(without_names(), UVRING_CELLS=" ".join(cells.NAMES))
    run = make_print(CONFIG, "$(ADDITIONAL_LEFS)|$(ADDITIONAL_GDS)", env=env)
    assert run.returncode == 0, run.stderr
    lefs, gds = (part.split() for part in run.stdout.strip().split("|"))
    assert lefs == [str(REPO / "lef" / f"{name}.lef") for name in cells.NAMES]
    assert gds == [str(REPO / "build" / "gds" / f"{name}.gds") for name in cells.NAMES]
    assert all(Path(lef).is_file() for lef in lefs)


def test_flow_config_refuses_to_run_without_names():
    run = make_print(CONFIG, "$(ADDITIONAL_LEFS)", env=without_names())
    assert run.returncode != 0
    assert "UVRING_CELLS is empty" in run.stderr


def test_gate_level_bench_reads_the_library_models():
    models = gatesim.models()
    assert [p.name for p in models[:len(cells.NAMES)]] == [f"{n}.v" for n in cells.NAMES]
    assert all(p.is_file() for p in models)


def test_signoff_configuration_lists_the_package_cells():
    config = tomllib.loads((REPO / "signoff" / "uvring.toml").read_text())
    assert config["library"]["cells"] == cells.NAMES


# ----------------------------------------------------------------------------------------
# Fill cells
# ----------------------------------------------------------------------------------------
def test_census_fill_is_the_flow_fill():
    env = dict(without_names(), UVRING_CELLS=" ".join(cells.NAMES))
    run = make_print(CONFIG, "$(FILL_CELLS)", env=env)
    assert run.returncode == 0, run.stderr
    assert census.FILL == tuple(run.stdout.split())
    assert census.FILL == ("sg13g2_fill_1", "sg13g2_fill_2")


@pytest.mark.parametrize("text, message", [
    ("export OR_SEED = 42\n", "0 assignments"),
    ("export FILL_CELLS = sg13g2_fill_1\nexport FILL_CELLS = sg13g2_fill_2\n", "2 assignments"),
    ("export FILL_CELLS += sg13g2_fill_1\n", "not a plain list"),
    ("export FILL_CELLS = $(PLATFORM_FILL)\n", "not a plain list"),
    ("export FILL_CELLS = sg13g2_fill_1 \\\n  sg13g2_fill_2\n", "not a plain list"),
    ("export FILL_CELLS =\n", "not a plain list"),
])
def test_flow_fill_refuses_a_garbled_config(tmp_path, text, message):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(census.CensusError, match=message):
        census.flow_fill_cells(config)


def test_flow_fill_refuses_a_missing_config(tmp_path):
    with pytest.raises(census.CensusError, match="config.mk"):
        census.flow_fill_cells(tmp_path / "config.mk")


def test_flow_fill_reads_a_plain_list(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("# FILL_CELLS = commented\nFILL_CELLS := sg13g2_fill_2 sg13g2_fill_1\n")
    assert census.flow_fill_cells(config) == ("sg13g2_fill_2", "sg13g2_fill_1")
