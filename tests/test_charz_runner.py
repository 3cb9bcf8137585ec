# ----------------------------------------------------------------------------------------
# test_charz_runner.py  ngspice runs, the kit's models and broken output
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import pytest

from uvring import kit
from uvring.charz import measure, runner
from uvring.charz.measure import MeasureError
from uvring.charz.runner import KitFiles, RunFailed

CASES = Path(__file__).resolve().parent / "cases" / "charz"

NMOS_DECK = """* one sg13_lv_nmos at Vgs = Vds = 1.2 V
.lib cornerMOSlv.lib mos_tt
.temp 25
Vd d 0 1.2
Vg g 0 1.2
X1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
set wr_singlescale
set wr_vecnames
op
wrdata nmos.data i(vd)
.endc
.end
"""


@pytest.fixture
def no_pdk_no_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("HOME", str(home))


def test_models_load_with_pdk_nokit_and_an_empty_home(tmp_path, no_pdk_no_home):
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    runner.run(folder, "nmos", NMOS_DECK, ["nmos.data"])
    drain = -measure.read_op(folder / "nmos.data", ["i(vd)"])["i(vd)"]
    # sg13_lv_nmos, W/L = 1/0.13 um, fully on at 1.2 V, tt: some hundreds of uA
    assert 100e-6 < drain < 1e-3, drain
    init = (folder / ".spiceinit").read_text()
    commands = [line for line in init.splitlines() if not line.startswith("*")]
    assert not any("$PDK" in line for line in commands) and "set num_threads=1" in commands
    assert f"{kit.KIT}/libs.tech/ngspice/osdi/psp103.osdi" in init


def test_missing_osdi_fails(tmp_path, no_pdk_no_home):
    files = runner.kit_files()
    broken = KitFiles(files.models, (tmp_path / "psp103.osdi",) + files.osdi[1:])
    folder = runner.prepare(tmp_path / "run" / "w0", broken)
    with pytest.raises(RunFailed, match="ngspice failed"):
        runner.run(folder, "nmos", NMOS_DECK, ["nmos.data"])


def test_unknown_model_fails(tmp_path, no_pdk_no_home):
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    deck = NMOS_DECK.replace("X1 d g 0 0 sg13_lv_nmos", "M1 d g 0 0 sg13_lv_nofet")
    with pytest.raises(RunFailed, match="ngspice failed"):
        runner.run(folder, "nmos", deck, ["nmos.data"])


def test_nodeset_on_a_missing_net_fails(tmp_path, no_pdk_no_home):
    # ngspice only warns and goes on; the stored state would then be left to chance
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    deck = NMOS_DECK.replace(".control", ".nodeset v(x1.nonet)=1.2\n.control")
    with pytest.raises(RunFailed, match="non-existent"):
        runner.run(folder, "nmos", deck, ["nmos.data"])


def test_missing_output_fails(tmp_path, no_pdk_no_home):
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    with pytest.raises(RunFailed, match="wrote no other.data"):
        runner.run(folder, "nmos", NMOS_DECK, ["nmos.data", "other.data"])


def test_time_out_fails(tmp_path):
    folder = runner.prepare(tmp_path / "run" / "w0", runner.kit_files())
    with pytest.raises(RunFailed, match="timed out"):
        runner.run(folder, "nmos", NMOS_DECK, ["nmos.data"], timeout_s=0.001)


def test_corners_from_the_limits_file():
    corners = runner.corners()
    assert corners["tt"] == runner.Corner("tt", "tt", 1.2, 25.0)
    assert corners["ss"] == runner.Corner("ss", "ss", 1.08, 125.0)
    files = runner.kit_files()
    files.check_section("mos_tt")
    files.check_section("mos_ss")
    with pytest.raises(kit.KitMissing):
        files.check_section("mos_nocorner")


def test_kit_without_ngspice_files_fails(tmp_path, monkeypatch):
    magic = tmp_path / "pdk" / kit.KIT / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / f"{kit.KIT}.magicrc").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(kit.KitMissing, match="not found"):
        runner.kit_files()


@pytest.mark.parametrize("case, message", [
    ("garbled.data", "line 3 is not numeric"),
    ("truncated.data", "line 5 has 3 fields"),
    ("short.data", "before the stop time"),
])
def test_broken_output_fails_naming_the_file(case, message):
    path = CASES / case
    with pytest.raises(MeasureError, match=message) as caught:
        measure.read_tran(path, ["v(a_0)", "v(q_0)", "i(vvdd_0)"], stop=2e-9)
    assert str(path) in str(caught.value)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no output file"):
        measure.read_tran(tmp_path / "none.data", ["v(q_0)"], stop=1e-9)


def test_command_with_a_pdk_root_without_the_kit(tmp_path, uvring_cli):
    pdk = tmp_path / "pdk"
    (pdk / "nokit").mkdir(parents=True)
    out = tmp_path / "build"
    run = uvring_cli("charz", "uv_c2_1", "--corner", "tt", "--build", str(out),
                     env=dict(os.environ, PDK_ROOT=str(pdk)))
    assert run.returncode != 0
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert "PDK_ROOT" in run.stderr
    assert not out.exists()
