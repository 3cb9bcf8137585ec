# ----------------------------------------------------------------------------------------
# block.py  Report and picture of the routed block
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .census import FILL, ring_of
from .rings import RINGS

DUMP_TCL = Path(__file__).resolve().parents[2] / "flow" / "ring" / "block_dump.tcl"
OPENROAD_TIMEOUT_S = 300
RING_COLOURS = {"rtz": 0x2f6fd0, "rto": 0xd06a1f, "twin": 0x2e9e48, "rtz3": 0x8e44ad,
                "rto3": 0xc0392b}
ROUTING = {(10, 0): 0x9a9a9a, (30, 0): 0x7a7a7a, (126, 0): 0xc8c8c8, (134, 0): 0xb4b4b4}
LABEL = (1011, 0)                        # ring names at each ring's centre
ROUTE_METRICS = {"wire_um": "detailedroute__route__wirelength",
                 "violations": "detailedroute__route__drc_errors"}
FINISH_UTILISATION = "finish__design__instance__utilization"
UTILISATION_TOLERANCE = 0.005            # absolute, against the flow's own figure


class BlockError(RuntimeError):
    """A routed block whose database, dump or metrics can't be read."""


@dataclass
class Block:
    dbu: int
    die: tuple[int, int, int, int]
    core: tuple[int, int, int, int]
    instances: list[tuple[str, str, tuple[int, int, int, int]]] = field(default_factory=list)


# ----------------------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------------------
def dump(odb: Path) -> str:
    """Die, core and instance boxes of ODB, written by OpenROAD."""
    openroad = shutil.which("openroad")
    if not openroad:
        raise BlockError("openroad is not on PATH")
    if not Path(odb).is_file():
        raise BlockError(f"{odb}: not found")
    env = {**os.environ, "BLOCK_ODB": str(Path(odb).resolve())}
    try:
        run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(DUMP_TCL)],
                             capture_output=True, text=True, env=env, timeout=OPENROAD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"openroad did not finish in {OPENROAD_TIMEOUT_S} s") from None
    if run.returncode != 0:
        tail = (run.stderr or run.stdout).strip().splitlines()[-1:] or [f"exit {run.returncode}"]
        raise BlockError(f"openroad failed on {odb}: {tail[0]}")
    return run.stdout


def parse(text: str) -> Block:
    fields = {"dbu": None, "die": None, "core": None}
    instances, ended = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("dbu", "die", "core", "inst", "end"):
            continue                 # OpenROAD's own messages
        try:
            if words[0] == "dbu" and len(words) == 2:
                fields["dbu"] = int(words[1])
            elif words[0] in ("die", "core") and len(words) == 5:
                fields[words[0]] = tuple(int(w) for w in words[1:])
            elif words[0] == "inst" and len(words) == 7:
                instances.append((words[1], words[2], tuple(int(w) for w in words[3:])))
            elif words[0] == "end" and len(words) == 1:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f"unparsed line of the block dump: {line!r}") from None
    missing = [name for name, value in fields.items() if value is None]
    if missing or not ended or not instances:
        raise BlockError(f"the block dump lacks {missing[0] if missing else 'its end or instances'}")
    return Block(fields["dbu"], fields["die"], fields["core"], instances)


def metrics(path: Path, keys: dict[str, str]) -> dict:
    """Named figures of one of ORFS's JSON metrics files."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: not found") from None
    except json.JSONDecodeError as exc:
        raise BlockError(f"{path}: not JSON ({exc.msg})") from None
    found = {}
    for name, key in keys.items():
        if not isinstance(data.get(key), (int, float)):
            raise BlockError(f"{path}: no {key}")
        found[name] = data[key]
    return found


def route_metrics(path: Path) -> dict:
    """Wire length (um) and violations of the last detailed-route iteration."""
    return metrics(path, ROUTE_METRICS)


def check_utilisation(figs: dict, path: Path) -> float:
    """The flow's own utilisation figure, which must agree with the one computed here."""
    flow = metrics(path, {"utilisation": FINISH_UTILISATION})["utilisation"]
    if abs(flow - figs["utilisation"]) > UTILISATION_TOLERANCE:
        raise BlockError(f"utilisation {figs['utilisation']:.4f} from the instance boxes, "
                         f"{flow:.4f} from {path}")
    return flow


# ----------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------
def area_um2(box, dbu: int) -> float:
    return (box[2] - box[0]) * (box[3] - box[1]) / dbu ** 2


def figures(block: Block) -> dict:
    census: dict[str, dict[str, int]] = {}
    cell_area = 0.0
    fill = 0
    for name, master, box in block.instances:
        if master in FILL:
            fill += 1
            continue
        ring = ring_of(name)
        if ring is None:
            raise BlockError(f"instance {name} ({master}) belongs to no ring")
        census.setdefault(ring, {})
        census[ring][master] = census[ring].get(master, 0) + 1
        cell_area += area_um2(box, block.dbu)
    core = area_um2(block.core, block.dbu)
    return {"die_um": ((block.die[2] - block.die[0]) / block.dbu, (block.die[3] - block.die[1]) / block.dbu),
            "core_um": ((block.core[2] - block.core[0]) / block.dbu,
                        (block.core[3] - block.core[1]) / block.dbu),
            "cell_area_um2": cell_area, "utilisation": cell_area / core, "fill": fill,
            "census": census}


def report(figs: dict, route: dict, run: str) -> str:
    rings = [ring.name for ring in RINGS if ring.name in figs["census"]]
    lines = ["..",
             "   ----------------------------------------------------------------------------------------",
             "   ringtop.rst  Report of the routed block uv_ringtop",
             "   ----------------------------------------------------------------------------------------",
             "",
             "=" * 38,
             "uv_ringtop: report of the routed block",
             "=" * 38,
             "",
             f"Written by uvring.ring.block from the run {run}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - figure",
             "     - value",
             f"   * - die",
             f"     - {figs['die_um'][0]:.2f} um x {figs['die_um'][1]:.2f} um",
             f"   * - core",
             f"     - {figs['core_um'][0]:.2f} um x {figs['core_um'][1]:.2f} um",
             f"   * - cell area (fill aside)",
             f"     - {figs['cell_area_um2']:.1f} um2",
             f"   * - core utilisation",
             f"     - {100 * figs['utilisation']:.1f}%",
             f"   * - fill cells",
             f"     - {figs['fill']}",
             f"   * - wire length",
             f"     - {route['wire_um']} um",
             f"   * - detailed-route violations, last iteration",
             f"     - {route['violations']}",
             "",
             "Instances by ring and cell:",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - cell"] + [f"     - {ring}" for ring in rings]
    cells = sorted({c for counts in figs["census"].values() for c in counts},
                   key=lambda c: (not c.startswith("uv_"), c))
    for cell in cells + ["total"]:
        lines.append(f"   * - {cell}")
        for ring in rings:
            counts = figs["census"][ring]
            value = sum(counts.values()) if cell == "total" else counts.get(cell, 0)
            lines.append(f"     - {value}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------------------
def picture(block: Block, gds: Path, png: Path, pixels: int = 640) -> None:
    """The routed GDS with each ring's instance boxes in its own colour, drawn by KLayout."""
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise BlockError(f"{gds}: not found")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    overlay = {}
    for k, ring in enumerate(RING_COLOURS):
        overlay[ring] = layout.layer(db.LayerInfo(1000 + k, 0, f"ring {ring}"))
    outline = layout.layer(db.LayerInfo(1010, 0, "die"))
    label = layout.layer(db.LayerInfo(*LABEL, "ring names"))
    boxes: dict[str, db.DBox] = {}
    for name, master, box in block.instances:
        ring = ring_of(name)
        if ring in overlay:
            shape = db.DBox(*(v / block.dbu for v in box))
            top.shapes(overlay[ring]).insert(shape)
            boxes[ring] = boxes[ring] + shape if ring in boxes else shape
    for ring, box in boxes.items():
        top.shapes(label).insert(db.DText(ring, box.center().x, box.center().y))
    top.shapes(outline).insert(db.DBox(*(v / block.dbu for v in block.die)))
    view.clear_layers()
    rings = {index: ring for ring, index in overlay.items()}
    routing = {index: ROUTING[info.layer, info.datatype] for index in layout.layer_indexes()
               if ((info := layout.get_info(index)).layer, info.datatype) in ROUTING}

    # later entries are drawn over earlier ones: cells, then routing, outline and names
    for index in [*rings, *routing, outline, label]:
        info = layout.get_info(index)
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        if index in rings:
            props.fill_color = props.frame_color = RING_COLOURS[rings[index]]
            props.dither_pattern = 0
        elif index in routing:
            props.fill_color = props.frame_color = routing[index]
            props.dither_pattern = 0
        else:
            props.fill_color = props.frame_color = 0x000000
            props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "6")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_box(db.DBox(*(v / block.dbu for v in block.die)).enlarged(2.0, 2.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), pixels, pixels)


# ----------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.block",
                                 description="report and picture of the routed uv_ringtop")
    ap.add_argument("--odb", type=Path, default=Path("build/block/6_final.odb"))
    ap.add_argument("--gds", type=Path, default=Path("build/block/6_final.gds"))
    ap.add_argument("--route-json", type=Path, required=True,
                    help="ORFS's metrics of detailed routing (logs/.../5_2_route.json)")
    ap.add_argument("--finish-json", type=Path, required=True,
                    help="ORFS's metrics of the finished block (logs/.../6_report.json)")
    ap.add_argument("--run", required=True, help="the commit and command that made the block")
    ap.add_argument("--report", type=Path, default=Path("build/block/ringtop.rst"))
    ap.add_argument("--png", type=Path, default=Path("build/block/ringtop.png"))
    args = ap.parse_args(argv)
    try:
        block = parse(dump(args.odb))
        figs, route = figures(block), route_metrics(args.route_json)
        check_utilisation(figs, args.finish_json)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(figs, route, args.run))
        picture(block, args.gds, args.png)
    except BlockError as exc:
        print(f"uvring.ring.block: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.report} and {args.png}: die {figs['die_um'][0]:.2f} x "
          f"{figs['die_um'][1]:.2f} um, utilisation {100 * figs['utilisation']:.1f}%, "
          f"wire {route['wire_um']} um, violations {route['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
