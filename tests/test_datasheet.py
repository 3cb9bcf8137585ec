# ----------------------------------------------------------------------------------------
# test_datasheet.py  Datasheet pages read back against the committed views
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import copy
import json
import math
import re
import shutil

import pytest

from conftest import REPO
from uvring import cells, datasheet, liberty

SECTIONS = ["1 Function", "2 Pins", "3 Area and devices", "4 Timing", "5 Energy and leakage",
            "6 Constraints", "7 Beside the kit gates", "8 Layout"]
CORNERS = ["tt", "ss"]
POINT = (0.033, 0.010)                 # ns, pF
VIEWS = ["lib", "lef", "cdl", "verilog", "signoff/uvring.limits.toml"]


# ----------------------------------------------------------------------------------------
# Reading a page back
# ----------------------------------------------------------------------------------------
def sections(text: str) -> dict[str, str]:
    """Body of each numbered section, by title."""
    found = {}
    parts = re.split(r"^(\d+ [^\n]+)\n-+\n", text, flags=re.M)
    for title, body in zip(parts[1::2], parts[2::2]):
        assert title not in found, f"section {title!r} twice"
        found[title] = body
    return found


def tables(body: str) -> list[list[list[str]]]:
    """Each list-table of a section as rows of cells, the header row first."""
    found = []
    for block in re.findall(r"^\.\. list-table::\n(.*?)(?=^\S|\Z)", body, flags=re.M | re.S):
        rows = []
        for line in block.splitlines():
            if line.startswith("   * - "):
                rows.append([line[7:]])
            elif line.startswith("     - "):
                rows[-1].append(line[7:])
        found.append(rows)
    return found


def close(text: str, value: float, where: str) -> None:
    """A figure on the page equals value to the page's last digit."""
    m = re.fullmatch(r"-?\d+(?:\.(\d+))?", text.strip())
    assert m, f"{where}: {text!r} is not a number"
    tolerance = 0.5 * 10 ** -len(m.group(1) or "") + 1e-9
    assert abs(float(text) - value) <= tolerance, f"{where}: page {text}, Liberty {value:.6g}"


def pair(text: str, low: float, high: float, where: str) -> None:
    parts = text.split(" to ")
    assert len(parts) == 2, f"{where}: {text!r} is no range"
    close(parts[0], low, f"{where}, least")
    close(parts[1], high, f"{where}, greatest")


def cell_of(library, name: str):
    found = library.find("cell", name)
    assert len(found) == 1, f"{name} is not once in the Liberty"
    return found[0]


def pin_of(group, name: str):
    found = group.find("pin", name)
    assert len(found) == 1, f"no pin {name}"
    return found[0]


def values(table) -> list[float]:
    return [float(v) for row in table.complex["values"][0] for v in row.split(",")]


def check_page(text: str, name: str, libraries: dict, reports: dict) -> None:
    """Every figure of the page against the Liberty entry or report row it came from."""
    found = sections(text)
    assert list(found) == SECTIONS, f"{name}: sections {list(found)}"
    groups = {corner: cell_of(libraries[corner], name) for corner in CORNERS}
    typical = groups["tt"]

    # function: every statetable row once
    table = typical.find("statetable")[0]
    rows = [r.split(":") for r in table.simple["table"].replace("\\\n", " ").split(",")]
    truth = tables(found["1 Function"])[0]
    assert len(truth) - 1 == len(rows), f"{name}: {len(truth) - 1} truth rows, {len(rows)}"
    for row, (ins, _, outs) in zip(truth[1:], rows):
        assert row[:len(ins.split())] == ["1" if v == "H" else "0" for v in ins.split()]
        for shown, level in zip(row[len(ins.split()):], outs.split()):
            assert shown.split()[0] == {"L": "0", "H": "1", "N": "hold"}[level], row

    # pins
    pins = tables(found["2 Pins"])[0]
    listed = {row[0] for row in pins[1:]}
    for pin in typical.find("pin"):
        if pin.simple.get("direction") in ("input", "output"):
            assert pin.args[0] in listed, f"{name}: pin {pin.args[0]} is not listed"
    for row in pins[1:]:
        if row[1] == "input":
            for k, corner in enumerate(CORNERS):
                cap = float(pin_of(groups[corner], row[0]).simple["capacitance"]) * 1000
                close(row[2 + k], cap, f"{name} {row[0]} capacitance {corner}")
        elif row[1] == "output":
            limit = float(pin_of(typical, row[0]).simple["max_capacitance"]) * 1000
            close(row[4], limit, f"{name} {row[0]} largest load")

    # area, sites and devices
    area = dict(tables(found["3 Area and devices"])[0][1:])
    close(area["area (um2)"], float(typical.simple["area"]), f"{name} area")
    lef = (REPO / "lef" / f"{name}.lef").read_text()
    width = float(re.search(r"SIZE ([\d.]+) BY", lef).group(1))
    assert int(area["sites of CoreSite"]) == round(width / 0.48), f"{name} sites"
    devices = [line for line in (REPO / "cdl" / f"{name}.cdl").read_text().splitlines()
               if line[:1] in "Mm"]
    assert area["transistors"].split()[0] == str(len(devices)), f"{name} transistors"

    # timing: every edge of every timing group of the outputs
    arcs = tables(found["4 Timing"])[0]
    expected = 0
    for out in [p for p in typical.find("pin") if p.simple.get("direction") == "output"]:
        for timing in out.find("timing"):
            expected += len(timing.find("cell_rise")) + len(timing.find("cell_fall"))
    assert len(arcs) - 1 == expected, f"{name}: {len(arcs) - 1} arcs on the page, {expected}"
    for row in arcs[1:]:
        pin, out = row[0].split(" -> ")
        edge, kind = row[1], row[2]
        when = kind.replace("release when ", "").replace(" ", "") if "when" in kind else ""
        for k, corner in enumerate(CORNERS):
            timing = [t for t in pin_of(groups[corner], out).find("timing")
                      if t.simple["related_pin"] == pin and t.simple.get("when", "") == when
                      and t.find(f"cell_{edge}")]
            assert len(timing) == 1, f"{name}: {row[0]} {edge} {kind} at {corner}"
            delay = timing[0].find(f"cell_{edge}")[0]
            where = f"{name} {row[0]} {edge} {corner}"
            close(row[3 + 2 * k], liberty.lookup(delay, *POINT, where) * 1000, where)
            slew = timing[0].find(f"{edge}_transition")[0]
            close(row[4 + 2 * k], liberty.lookup(slew, *POINT, where) * 1000, f"{where} slew")
            grid = values(delay)
            pair(row[7 + k], min(grid) * 1000, max(grid) * 1000, f"{where} range")

    # energy of the arcs, of the input edges and leakage
    energy, inputs, leakage = tables(found["5 Energy and leakage"])
    expected = sum(len(p.find("internal_power")) * 2 for p in typical.find("pin")
                   if p.simple.get("direction") == "output")
    assert len(energy) - 1 == expected, f"{name}: {len(energy) - 1} arc energies, {expected}"
    for row in energy[1:]:
        pin, out = row[0].split(" -> ")
        for k, corner in enumerate(CORNERS):
            power = [p for p in pin_of(groups[corner], out).find("internal_power")
                     if p.simple["related_pin"] == pin]
            assert len(power) == 1, f"{name}: internal power {row[0]} at {corner}"
            where = f"{name} energy {row[0]} {row[1]} {corner}"
            close(row[2 + k], liberty.lookup(power[0].find(f"{row[1]}_power")[0], *POINT,
                                             where) * 1000, where)
    for row in inputs[1:]:
        for k, corner in enumerate(CORNERS):
            powers = pin_of(groups[corner], row[0]).find("internal_power")
            assert int(row[2]) == len(powers), f"{name} {row[0]}: held states"
            at_point = []
            for power in powers:
                table = power.find(f"{row[1]}_power")[0]
                index = [float(v) for v in table.complex["index_1"][0][0].split(",")]
                at_point.append(values(table)[index.index(POINT[0])] * 1000)
            pair(row[3 + k], min(at_point), max(at_point), f"{name} {row[0]} {row[1]} {corner}")
    header = leakage[0]
    signals = header[:-len(CORNERS)]
    assert len(leakage) - 2 == len(typical.find("leakage_power")), f"{name}: leakage states"
    for row in leakage[1:-1]:
        when = "&".join(("" if v == "1" else "!") + s for s, v in zip(signals, row))
        for k, corner in enumerate(CORNERS):
            power = [p for p in groups[corner].find("leakage_power") if p.simple["when"] == when]
            assert len(power) == 1, f"{name}: leakage {when} at {corner}"
            close(row[len(signals) + k], float(power[0].simple["value"]),
                  f"{name} leakage {when} {corner}")
    for k, corner in enumerate(CORNERS):
        close(leakage[-1][len(signals) + k], float(groups[corner].simple["cell_leakage_power"]),
              f"{name} mean leakage {corner}")

    # constraints: every scalar of every pin
    listed = tables(found["6 Constraints"])
    expected = sum(len([g for g in t.groups if g.kind.endswith("_constraint")])
                   for p in typical.find("pin") for t in p.find("timing"))
    assert (len(listed[0]) - 1 if listed else 0) == expected, f"{name}: constraints"
    for row in (listed[0][1:] if listed else []):
        kind, pin = row[0].split(", ")
        for k, corner in enumerate(CORNERS):
            timings = pin_of(groups[corner], pin.split()[-2]).find("timing")
            if kind == "least pulse width":
                level = pin.split()[-1]
                tables_ = [g for t in timings if t.simple["timing_type"] == "min_pulse_width"
                           for g in t.groups
                           if g.kind == ("rise" if level == "high" else "fall") + "_constraint"]
            else:
                related, related_edge = row[1].split()
                tables_ = [g for t in timings
                           if t.simple["timing_type"] == f"{kind}_{related_edge}ing"
                           .replace("eing", "ing")
                           and t.simple["related_pin"] == related for g in t.groups]
            assert len(tables_) == 1, f"{name}: {row[0]} {row[1]} at {corner}"
            close(row[2 + k], values(tables_[0])[0] * 1000, f"{name} {row[0]} {corner}")

    # kit gates: each ratio from the two rows of the report
    listed = tables(found["7 Beside the kit gates"])
    for row in (listed[0][1:] if listed else []):
        for k, corner in enumerate(CORNERS):
            rows = [r for report in reports[corner] for r in report["rows"]]
            ours = next(r for r in rows if r["cell"] == name)
            theirs = next(r for r in rows if r["cell"] == row[0])
            close(row[2], ours["area_um2"] / theirs["area_um2"], f"{name} area ratio")
            worst = (max(ours["delay_rise_ps"], ours["delay_fall_ps"])
                     / max(theirs["delay_rise_ps"], theirs["delay_fall_ps"]))
            close(row[3 + 2 * k], worst, f"{name} delay ratio {row[0]} {corner}")
            if "energy_cycle_fJ" in ours:
                close(row[4 + 2 * k], ours["energy_cycle_fJ"] / theirs["energy_cycle_fJ"],
                      f"{name} energy ratio {row[0]} {corner}")
            else:
                assert row[4 + 2 * k] == "not measured"
    mine = [r for c in CORNERS for report in reports[c] for r in report["rows"]
            if r["cell"] == name]
    assert bool(listed) == bool(mine), f"{name}: kit-gate table and reports disagree"

    assert f".. image:: {name}.png" in found["8 Layout"], f"{name}: no layout picture"


# ----------------------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def libraries():
    return {corner: liberty.read_library(REPO / "lib" / f"uvring_{corner}.lib")
            for corner in CORNERS}


@pytest.fixture(scope="module")
def reports():
    return {corner: [json.loads((REPO / "doc" / "datasheets" /
                                 f"kitgates_{kind}_{corner}.json").read_text())
                     for kind in ("c2", "reset_set", "registers")] for corner in CORNERS}


# The C3 cells have no page text or kit-gate comparison yet: listed misses
NO_PAGE = {"uv_c3r_1", "uv_c3s_1"}
PAGE_CASES = [pytest.param(name, marks=pytest.mark.xfail(
                  strict=True, reason="signoff/pending brief:view:datasheets: no page yet"))
              if name in NO_PAGE else name for name in cells.NAMES]


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheets")
    datasheet.write(list(cells.NAMES), out, REPO, named=False)
    return {name: (out / f"{name}.rst").read_text() for name in cells.NAMES
            if (out / f"{name}.rst").is_file()}


@pytest.fixture
def root(tmp_path):
    """A copy of the committed views that a datasheet reads."""
    for view in VIEWS:
        source = REPO / view
        if source.is_dir():
            shutil.copytree(source, tmp_path / view)
        else:
            (tmp_path / view).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, tmp_path / view)
    (tmp_path / "doc" / "datasheets").mkdir(parents=True)
    for report in (REPO / "doc" / "datasheets").glob("kitgates_*.json"):
        shutil.copy(report, tmp_path / "doc" / "datasheets")
    return tmp_path


def table_of(library, cell: str, output: str, pin: str, kind: str):
    timing = [t for t in pin_of(cell_of(library, cell), output).find("timing")
              if t.simple["related_pin"] == pin and not t.simple.get("when")]
    return timing[0].find(kind)[0]


def set_point(table, value_ns: float) -> None:
    """Set a 3 x 5 table's entry at 33 ps and 10 fF."""
    rows = [row.split(",") for row in table.complex["values"][0]]
    rows[1][2] = f" {value_ns:.5f}"
    table.complex["values"][0] = [",".join(row) for row in rows]


# ----------------------------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", PAGE_CASES)
def test_page_matches_the_committed_views(pages, libraries, reports, name):
    check_page(pages[name], name, libraries, reports)


@pytest.mark.parametrize("name", PAGE_CASES)
def test_committed_page_and_picture(pages, name):
    committed = REPO / "doc" / "datasheets" / f"{name}.rst"
    assert committed.is_file(), f"{committed} is missing; run make datasheets"
    assert committed.read_text() == pages[name], f"{committed} differs; run make datasheets"
    picture = REPO / "doc" / "datasheets" / f"{name}.png"
    assert picture.is_file() and picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_page_names_what_wrote_it(pages):
    for name, text in pages.items():
        head = text.split("1 Function")[0]
        assert "uvring.datasheet" in head and "lib/uvring_tt.lib" in head, name
        assert f"lef/{name}.lef" in head and f"cdl/{name}.cdl" in head, name


def test_changed_delay_fails(pages, libraries, reports):
    changed = copy.deepcopy(libraries)
    table = table_of(changed["ss"], "uv_c2r_1", "Q", "A", "cell_rise")
    value = liberty.lookup(table, *POINT, "test")
    set_point(table, value * 1.01)
    with pytest.raises(AssertionError, match=r"uv_c2r_1 A -> Q rise ss"):
        check_page(pages["uv_c2r_1"], "uv_c2r_1", changed, reports)


def test_delay_just_past_the_page_digit_fails(pages, libraries, reports):
    # the page gives delays to 0.01 ps: 0.004 ps off its figure passes, 0.006 ps fails
    shown = re.search(r"\* - A -> Q\n     - rise\n     - data\n     - ([\d.]+)",
                      pages["uv_c2_1"]).group(1)
    for offset, passes in ((0.004, True), (-0.004, True), (0.006, False), (-0.006, False)):
        changed = copy.deepcopy(libraries)
        set_point(table_of(changed["tt"], "uv_c2_1", "Q", "A", "cell_rise"),
                  (float(shown) + offset) / 1000)
        if passes:
            check_page(pages["uv_c2_1"], "uv_c2_1", changed, reports)
        else:
            with pytest.raises(AssertionError, match="A -> Q rise tt"):
                check_page(pages["uv_c2_1"], "uv_c2_1", changed, reports)


@pytest.mark.parametrize("change, message", [
    ("leakage", "leakage"), ("constraint", "removal"), ("capacitance", "capacitance"),
    ("energy", "energy"), ("area", "area")])
def test_changed_liberty_value_fails(pages, libraries, reports, change, message):
    changed = copy.deepcopy(libraries)
    cell = cell_of(changed["tt"], "uv_drreg_s_1")
    if change == "leakage":
        power = cell.find("leakage_power")[3]
        power.simple["value"] = str(float(power.simple["value"]) + 1.0)
    elif change == "constraint":
        timing = [t for t in pin_of(cell, "SET").find("timing")
                  if t.simple["timing_type"] == "removal_rising"][0]
        timing.groups[0].complex["values"][0] = ["-0.01000"]
    elif change == "capacitance":
        pin = pin_of(cell, "EN")
        pin.simple["capacitance"] = str(float(pin.simple["capacitance"]) * 1.02)
    elif change == "energy":
        power = pin_of(cell, "QT").find("internal_power")[0]
        table = power.find("rise_power")[0]
        set_point(table, liberty.lookup(table, *POINT, "test") * 1.05)
    else:
        cell.simple["area"] = "34.9536"
    with pytest.raises(AssertionError, match=message):
        check_page(pages["uv_drreg_s_1"], "uv_drreg_s_1", changed, reports)


def test_changed_kitgate_figure_fails(pages, libraries, reports):
    changed = copy.deepcopy(reports)
    row = next(r for r in changed["ss"][0]["rows"] if r["cell"] == "kitgate_c2_o21ai")
    row["delay_fall_ps"] *= 1.1
    with pytest.raises(AssertionError, match="delay ratio kitgate_c2_o21ai ss"):
        check_page(pages["uv_c2_1"], "uv_c2_1", libraries, changed)


@pytest.mark.parametrize("title", SECTIONS)
def test_missing_section_fails(pages, libraries, reports, title):
    text = pages["uv_c2s_1"]
    start = text.index(f"{title}\n")
    end = min([text.index(f"{t}\n") for t in SECTIONS if text.index(f"{t}\n") > start]
              + [len(text)])
    with pytest.raises(AssertionError, match="sections"):
        check_page(text[:start] + text[end:], "uv_c2s_1", libraries, reports)


def test_missing_cell_fails(pages, libraries, reports, root):
    changed = copy.deepcopy(libraries)
    changed["ss"].groups = [g for g in changed["ss"].groups if g.args[:1] != ["uv_c2s_1"]]
    with pytest.raises(AssertionError, match="uv_c2s_1 is not once"):
        check_page(pages["uv_c2s_1"], "uv_c2s_1", changed, reports)

    text = (root / "lib" / "uvring_ss.lib").read_text()
    start = text.index("  cell (uv_c2s_1) {")
    end = text.index("  cell (uv_drreg_r_1) {")
    (root / "lib" / "uvring_ss.lib").write_text(text[:start] + text[end:])
    with pytest.raises(datasheet.DatasheetError, match="0 cells uv_c2s_1"):
        datasheet.write(["uv_c2s_1"], root / "out", root)
    datasheet.write(["uv_c2_1"], root / "out", root)     # the other cells are still written


# ----------------------------------------------------------------------------------------
# The generator's refusals
# ----------------------------------------------------------------------------------------
def test_generator_refuses_missing_or_garbled_views(root):
    out = root / "out"
    (root / "lib" / "uvring_tt.lib").write_text(
        (REPO / "lib" / "uvring_tt.lib").read_text()[:5000])
    with pytest.raises(datasheet.DatasheetError, match="uvring_tt.lib"):
        datasheet.write(["uv_c2_1"], out, root)
    shutil.copy(REPO / "lib" / "uvring_tt.lib", root / "lib")

    library = root / "lib" / "uvring_ss.lib"
    library.write_text(re.sub(r"^ \*   uv_c2_1_ss\.json: .*\n", "", library.read_text(),
                              flags=re.M))
    with pytest.raises(datasheet.DatasheetError, match="names no measurement of uv_c2_1"):
        datasheet.write(["uv_c2_1"], out, root)
    shutil.copy(REPO / "lib" / "uvring_ss.lib", root / "lib")

    (root / "lef" / "uv_c2_1.lef").unlink()
    with pytest.raises(datasheet.DatasheetError, match=r"uv_c2_1\.lef: not found"):
        datasheet.write(["uv_c2_1"], out, root)
    shutil.copy(REPO / "lef" / "uv_c2_1.lef", root / "lef")

    cdl = root / "cdl" / "uv_c2_1.cdl"
    cdl.write_text("\n".join(line for line in cdl.read_text().splitlines()
                             if not line.startswith("M")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="holds no device"):
        datasheet.write(["uv_c2_1"], out, root)
    shutil.copy(REPO / "cdl" / "uv_c2_1.cdl", root / "cdl")

    verilog = root / "verilog" / "uv_c2_1.v"
    verilog.write_text(verilog.read_text().replace("input A, B;", "input A;\n  inout B;"))
    with pytest.raises(datasheet.DatasheetError, match="declares"):
        datasheet.write(["uv_c2_1"], out, root)
    shutil.copy(REPO / "verilog" / "uv_c2_1.v", root / "verilog")

    lef = root / "lef" / "uv_c2_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 3.84 BY", "SIZE 4.32 BY"))
    with pytest.raises(datasheet.DatasheetError, match="Liberty area"):
        datasheet.write(["uv_c2_1"], out, root)
    lef.write_text(lef.read_text().replace("SIZE 4.32 BY", "SIZE 4.30 BY"))
    with pytest.raises(datasheet.DatasheetError, match="not whole"):
        datasheet.write(["uv_c2_1"], out, root)


@pytest.mark.parametrize("fault, message", [
    ("missing", "not found"), ("garbled", "not JSON"), ("corner", "corner ss, not tt"),
    ("point", "not at 33 ps"), ("figure", "no number delay_fall_ps"), ("rows", "rows"),
    ("energy", "no number energy_cycle_fJ"), ("shape", "garbled")])
def test_generator_refuses_a_faulty_kitgate_report(root, fault, message):
    path = root / "doc" / "datasheets" / "kitgates_c2_tt.json"
    report = json.loads(path.read_text())
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text(path.read_text()[:200])
    else:
        if fault == "corner":
            report["corner"]["name"] = "ss"
        elif fault == "point":
            report["point"]["load_fF"] = 10.5
        elif fault == "figure":
            del report["rows"][1]["delay_fall_ps"]
        elif fault == "energy":
            report["rows"][1]["energy_cycle_fJ"] = "42"
        elif fault == "shape":
            report["point"] = [33.0, 10.0]
        else:
            report["rows"] = []
        path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.write(["uv_c2_1"], root / "out", root)


@pytest.mark.parametrize("cell, kind, edge", [("uv_c2_1", "c2", "rise"),
                                               ("uv_drreg_s_1", "registers", "fall")])
def test_report_of_another_characterisation_is_refused(root, libraries, cell, kind, edge):
    # the report's own delay of the cell against the Liberty: 0.9% off passes, 1.1% fails
    path = root / "doc" / "datasheets" / f"kitgates_{kind}_ss.json"
    report = json.loads(path.read_text())
    pin, out = ("DT", "QT") if kind == "registers" else ("A", "Q")
    table = table_of(libraries["ss"], cell, out, pin, f"cell_{edge}")
    stated = liberty.lookup(table, *POINT, "test") * 1000
    row = next(r for r in report["rows"] if r["cell"] == cell)
    for share, passes in ((1.009, True), (0.991, True), (1.011, False), (0.989, False)):
        row[f"delay_{edge}_ps"] = stated * share
        path.write_text(json.dumps(report))
        if passes:
            datasheet.write([cell], root / "out", root)
        else:
            with pytest.raises(datasheet.DatasheetError, match="another characterisation"):
                datasheet.write([cell], root / "out", root)
    row[f"delay_{edge}_ps"] = stated
    row["area_um2"] += 0.48 * 3.78
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match=f"{cell} area"):
        datasheet.write([cell], root / "out", root)


def test_cell_without_page_text_fails_where_named_and_is_printed_otherwise(tmp_path, capsys):
    with pytest.raises(datasheet.DatasheetError, match="uv_c3r_1: no page text"):
        datasheet.write(["uv_c3r_1"], tmp_path, REPO)
    written = datasheet.write(["uv_c3r_1", "uv_c2_1"], tmp_path, REPO, named=False)
    assert [path.name for path in written] == ["uv_c2_1.rst"]
    assert "uv_c3r_1 (C3R) left out" in capsys.readouterr().out


def test_command_exit_status(root, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "ROOT", root)
    assert datasheet.main(["uv_c2_1", "--out", str(root / "out")]) == 0
    assert (root / "out" / "uv_c2_1.rst").is_file()
    assert datasheet.main(["nocell", "--out", str(root / "out")]) == 2
    (root / "lib" / "uvring_ss.lib").write_text("library (x) {")
    assert datasheet.main(["uv_c2_1", "--out", str(root / "out")]) == 1
    assert "uvring_ss.lib: ends early at line 1" in capsys.readouterr().err


# ----------------------------------------------------------------------------------------
# Figures that the generator picks or reads
# ----------------------------------------------------------------------------------------
def test_span_and_worst_delay_in_both_orders():
    assert datasheet.span([2.0, -1.0, 3.0]) == (-1.0, 3.0)
    assert datasheet.span([3.0, -1.0, 2.0]) == (-1.0, 3.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.span([])
    assert datasheet.worst_delay({"delay_rise_ps": 120.0, "delay_fall_ps": 110.0}) == 120.0
    assert datasheet.worst_delay({"delay_rise_ps": 110.0, "delay_fall_ps": 120.0}) == 120.0
    assert datasheet.ratio(None, 2.0) is None
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ratio(1.0, 0.0)


def test_area_ratio_against_a_hand_figure(pages):
    # users' form: sg13g2_nand2_1, sg13g2_nor2_1 (1.92 um each), sg13g2_inv_1 (1.44 um) and
    # sg13g2_a21oi_1 (2.40 um) in the 3.78 um row: 29.0304 um2 against uv_c2_1's 8 sites
    hand = (8 * 0.48 * 3.78) / ((1.92 + 1.92 + 1.44 + 2.40) * 3.78)
    row = re.search(r"\* - kitgate_c2_a21oi\n     - 4\n     - ([\d.]+)", pages["uv_c2_1"])
    assert row, "no users' form on the page of uv_c2_1"
    assert float(row.group(1)) == pytest.approx(hand, abs=0.005)


def test_point_must_be_a_grid_point(libraries):
    table = copy.deepcopy(table_of(libraries["tt"], "uv_c2_1", "Q", "A", "cell_rise"))
    assert datasheet.grid_point(table, "t") == pytest.approx(
        liberty.lookup(table, *POINT, "t"))
    table.complex["index_1"][0][0] = "0.0165, 0.034, 0.066"
    with pytest.raises(datasheet.DatasheetError, match="not a grid point"):
        datasheet.grid_point(table, "t")


def test_statetable_rows_and_refusals(libraries):
    cell = copy.deepcopy(cell_of(libraries["tt"], "uv_c2s_1"))
    truth = datasheet.truth_table(cell, "uv_c2s_1", ("SET", 1))
    assert len(truth["rows"]) == 8
    assert ({"A": 0, "B": 1, "SET": 0}, {"Q": "hold"}) in truth["rows"]
    assert ({"A": 0, "B": 0, "SET": 1}, {"Q": "1 (set)"}) in truth["rows"]
    table = cell.find("statetable")[0]
    table.simple["table"] = table.simple["table"].replace("H H H : - : H", "H H H : - : N")
    with pytest.raises(datasheet.DatasheetError, match="holds with SET active"):
        datasheet.truth_table(cell, "uv_c2s_1", ("SET", 1))
    table.simple["table"] = table.simple["table"].replace("H H H : - : N", "H H : - : H")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.truth_table(cell, "uv_c2s_1", ("SET", 1))


def test_when_levels():
    assert datasheet.when_levels("DT&!DF&EN", "t") == {"DT": 1, "DF": 0, "EN": 1}
    for garbled in ("DT|DF", "DT&DT", "!(DT)"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.when_levels(garbled, "t")


# ----------------------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------------------
def test_picture_of_a_small_layout(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("uv_test")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 3840, 3780))
    layout.write(str(tmp_path / "uv_test.gds"))
    datasheet.picture(tmp_path / "uv_test.gds", tmp_path / "uv_test.png", scale=50)
    png = (tmp_path / "uv_test.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    margin = 2 * datasheet.PICTURE_MARGIN_UM
    assert int.from_bytes(png[16:20], "big") == round(50 * (3.84 + margin))
    assert int.from_bytes(png[20:24], "big") == round(50 * (3.78 + margin))

    layout = db.Layout()
    layout.create_cell("uv_empty")
    layout.write(str(tmp_path / "uv_empty.gds"))
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.picture(tmp_path / "uv_empty.gds", tmp_path / "uv_empty.png")
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.picture(tmp_path / "absent.gds", tmp_path / "absent.png")
