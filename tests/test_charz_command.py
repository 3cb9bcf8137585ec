# ----------------------------------------------------------------------------------------
# test_charz_command.py  The charz command on uv_c2_1 at one point
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import subprocess
import sys

from conftest import REPO

# The project's files that `signoff extract` reads, linked into a scratch project so that the
# extraction writes nothing under the repository's build/.
LINKED = ("signoff", "cdl", "lef", "verilog", "tests")


def extracted(tmp_path) -> str:
    project = tmp_path / "project"
    project.mkdir()
    for name in LINKED:
        (project / name).symlink_to(REPO / name)
    env = dict(os.environ, PYTHONPATH=str(REPO))
    views = subprocess.run([sys.executable, "-m", "uvring", "views", "uv_c2_1", "--build", "build"],
                           cwd=project, env=env, capture_output=True, text=True, timeout=120)
    assert views.returncode == 0, views.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/uvring.toml", "uv_c2_1",
                              "--out", "build/extract_log"],
                             cwd=project, capture_output=True, text=True, timeout=300)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    netlist = project / "build" / "extracted" / "uv_c2_1.spice"
    assert netlist.is_file()
    return str(netlist)


def test_charz_uv_c2_1_at_one_point(tmp_path, uvring_cli):
    netlist = extracted(tmp_path)
    out = tmp_path / "out"
    run = uvring_cli("charz", "uv_c2_1", "--corner", "tt", "--netlist", netlist,
                     "--transitions", "33", "--loads", "10", "--jobs", "2", "--build", str(out),
                     timeout_s=300)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert sum("->" in line for line in lines) == 4
    assert "wall" in lines[-1]

    result = json.loads((out / "charz" / "uv_c2_1_tt.json").read_text())
    assert result["cell"] == "uv_c2_1" and result["netlist"] == netlist
    assert result["corner"] == {"name": "tt", "process": "tt", "vdd_V": 1.2, "temp_C": 25.0,
                                "models": "cornerMOSlv.lib mos_tt"}
    assert result["grid"] == {"transitions_ps": [33.0], "loads_fF": [10.0]}
    assert result["time_step_ps"] > 0
    arcs = {(a["pin"], a["pin_edge"]): a for a in result["arcs"]}
    assert sorted(arcs) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    for (pin, edge), arc in arcs.items():
        assert arc["output"] == "Q" and arc["output_edge"] == edge
        (point,) = arc["points"]
        for key in ("delay_ps", "slew_ps", "energy_fJ"):
            assert math.isfinite(point[key]), (pin, edge, key)
        assert point["delay_ps"] > 0 and point["slew_ps"] > 0
    assert len(result["static_power"]) == 6
    for state in result["static_power"]:
        assert 0 < state["vdd_pW"] <= state["all_pW"]
