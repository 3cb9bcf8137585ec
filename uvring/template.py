# ----------------------------------------------------------------------------------------
# template.py  Row template and pin access points
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

from . import kit

# ----------------------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------------------
# GDS layer/datatype pairs used by the KLayout step and the checks ([inv_1]).
GDS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

# Magic's layer names of the ihp-sg13g2 technology, which the cells draw on
MAGIC_LAYERS = {
    "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont", "metal1",
    "psd", "nsd", "psc", "nsc", "nwell",
}


def um(v_nm: int) -> str:
    """A length in nm as um text, shortest form: 3840 -> '3.84', -220 -> '-0.22', 0 -> '0'."""
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


# ----------------------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------------------
class TemplateError(ValueError):
    """A cell that the row template refuses."""


# Coordinates in nm from the cell's lower left corner, on kit.GRID. A rectangle carries its
# net where that net is drawn in Metal1.
@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.layer not in MAGIC_LAYERS:
            raise TemplateError(f"unknown layer {self.layer!r}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise TemplateError(f"empty rectangle {self}")
        for v in (self.x0, self.y0, self.x1, self.y1):
            if v % kit.GRID:
                raise TemplateError(f"{self.layer} rectangle {self} is off the {kit.GRID} nm grid")


@dataclass(frozen=True)
class Pin:
    name: str
    rect: Rect                 # the labelled Metal1 shape (GDS 8/2 and the 8/25 text)
    direction: str             # INPUT or OUTPUT
    access: tuple[int, int]    # centre of a Via1 landing on the Metal2 x and Metal1 y track grids


@dataclass
class Cell:
    name: str
    sites: int
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.sites, int) or self.sites < 1:
            raise TemplateError(f"{self.name}: width must be a whole number of {kit.SITE_W} nm sites, got {self.sites!r}")

    # -- size ------------------------------------------------------------------
    @property
    def width(self) -> int:
        return self.sites * kit.SITE_W

    @property
    def height(self) -> int:
        return kit.ROW_H

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6

    # -- drawing -----------------------------------------------------------------
    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        r = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(r)
        return r

    def pin(self, name: str, rect: Rect, direction: str, access: tuple[int, int]) -> Pin:
        if rect.layer != "metal1":
            raise TemplateError(f"{self.name}: pin {name} must be on metal1")
        p = Pin(name, rect, direction, access)
        self.pins.append(p)
        return p


# ----------------------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------------------
def cell_width_sites(width_nm: int) -> int:
    """Sites for a drawn width; refuses a width that is not a whole number of sites."""
    if width_nm <= 0 or width_nm % kit.SITE_W:
        raise TemplateError(
            f"cell width {width_nm / 1000:.3f} um is not a whole number of {kit.SITE_W / 1000:.2f} um sites")
    return width_nm // kit.SITE_W


def row_cell(name: str, width_nm: int) -> Cell:
    """A cell of the given width with the template drawn: rails, ties, NWell."""
    c = Cell(name, cell_width_sites(width_nm))
    w, h = c.width, c.height
    # NWell over the PMOS half and the VDD tie.
    c.add("nwell", -kit.NWELL_X_OVER, kit.NWELL_Y0, w + kit.NWELL_X_OVER, kit.NWELL_Y1)
    # Ties: full-width Activ strips under the rails.
    # (Magic's psd and nsd: its ptap and ntap types are the deep-NWell and isolated-substrate
    # ties, which write nBuLay and SUBCUT into the GDS.)
    c.add("psd", 0, -kit.TIE_HALF, w, kit.TIE_HALF)
    c.add("nsd", 0, h - kit.TIE_HALF, w, h + kit.TIE_HALF)
    half = kit.CNT_A // 2
    for k in range(c.sites):
        x = kit.TIE_CONT_X0 + kit.SITE_W * k
        c.add("psc", x - half, -half, x + half, half, net="VSS")
        c.add("nsc", x - half, h - half, x + half, h + half, net="VDD")
    # Rails.
    c.add("metal1", 0, -kit.RAIL_HALF, w, kit.RAIL_HALF, net="VSS")
    c.add("metal1", 0, h - kit.RAIL_HALF, w, h + kit.RAIL_HALF, net="VDD")
    return c


def finish_gds(gds_in: str, gds_out: str, cell: Cell) -> None:
    """KLayout step: add the template's pSD bands and prBoundary to Magic's GDS."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(gds_in)
    top = ly.cell(cell.name)
    if top is None:
        raise TemplateError(f"{gds_in} holds no cell {cell.name}")
    dbu_nm = round(ly.dbu * 1000, 6)
    if dbu_nm != 1:
        raise TemplateError(f"{gds_in}: database unit {ly.dbu} um, expected 0.001")
    w = cell.width

    # Magic generates implants only around devices, so the template's full-width pSD bands
    # are drawn here and merged with Magic's.
    psd = ly.layer(*GDS["pSD"])
    for y0, y1 in (kit.PSD_TIE, kit.PSD_PMOS):
        top.shapes(psd).insert(db.Box(-kit.PSD_X_OVER, y0, w + kit.PSD_X_OVER, y1))
    merged = db.Region(top.shapes(psd))
    merged.merge()
    top.shapes(psd).clear()
    top.shapes(psd).insert(merged)
    top.shapes(ly.layer(*GDS["prBoundary"])).insert(db.Box(0, 0, w, cell.height))
    ly.write(gds_out)


# ----------------------------------------------------------------------------------------
# Access-point rule
# ----------------------------------------------------------------------------------------
def landing(x: int, y: int, horizontal_endcap: bool = True) -> tuple[int, int, int, int]:
    """The Metal1 a Via1 landing at (x, y) needs: the cut plus V1.c on two sides and the
    V1.c1 endcap on the other two."""
    h = kit.V1_A // 2
    ex, ey = (kit.V1_C1, kit.V1_C) if horizontal_endcap else (kit.V1_C, kit.V1_C1)
    return (x - h - ex, y - h - ey, x + h + ex, y + h + ey)


def on_track(x: int, y: int) -> bool:
    return x % kit.M2_TRACK_X == 0 and y % kit.M1_TRACK_Y == 0


class AccessError(ValueError):
    """A pin without a Via1 landing on the track grid, without a label, or missing."""


def access_points(gds_path: str, cell_name: str, pins: list[str]) -> dict[str, tuple[int, int]]:
    """The access-point rule, read from a GDS file.

    Each named pin must have a Metal1 label (8/25) in the top cell, a Metal1 pin shape (8/2)
    under that label, and within that shape and Metal1 (8/0) a Via1 landing (kit.V1_A square,
    with V1.c on two sides and the V1.c1 endcap on the other two, either way round) centred on
    x = 0.48 k, y = 0.42 j. Returns one such centre a pin, in nm; raises AccessError naming
    every pin that fails.
    """
    import klayout.db as db

    ly = db.Layout()
    try:
        ly.read(gds_path)
    except Exception as exc:  # klayout raises RuntimeError for unreadable files
        raise AccessError(f"{gds_path}: cannot read: {exc}") from exc
    top = ly.cell(cell_name)
    if top is None:
        raise AccessError(f"{gds_path}: no cell {cell_name}")
    scale = ly.dbu * 1000  # nm per database unit

    def region(key):
        li = ly.find_layer(*GDS[key])
        r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        return r.transformed(db.ICplxTrans(scale)).merged()

    metal = region("Metal1")
    pin_shapes = region("Metal1.pin")
    labels = {}
    li = ly.find_layer(*GDS["Metal1.text"])
    if li is not None:
        for s in top.shapes(li).each():
            if s.is_text():
                p = s.text.trans.disp
                labels.setdefault(s.text.string, []).append((round(p.x * scale), round(p.y * scale)))

    found, problems = {}, []
    for name in pins:
        if name not in labels:
            has_shape = not pin_shapes.is_empty()
            problems.append(f"pin {name}: no Metal1 label" + (" (pin shapes without it)" if has_shape else ""))
            continue
        shapes = [poly for poly in pin_shapes.each()
                  if any(poly.inside(db.Point(x, y)) for x, y in labels[name])]
        if not shapes:
            problems.append(f"pin {name}: label at {labels[name][0]} nm lies on no Metal1 pin shape")
            continue
        spot = None
        for poly in shapes:
            box = poly.bbox()
            target = db.Region(poly) & metal
            for x in range(-(-box.left // kit.M2_TRACK_X) * kit.M2_TRACK_X, box.right + 1, kit.M2_TRACK_X):
                for y in range(-(-box.bottom // kit.M1_TRACK_Y) * kit.M1_TRACK_Y, box.top + 1, kit.M1_TRACK_Y):
                    for horizontal in (True, False):
                        need = db.Region(db.Box(*landing(x, y, horizontal)))
                        if (need - target).is_empty():
                            spot = (x, y)
                            break
                    if spot:
                        break
                if spot:
                    break
            if spot:
                break
        if spot is None:
            problems.append(f"pin {name}: no Via1 landing centred on the 0.48 x 0.42 um track grid")
        else:
            found[name] = spot
    if problems:
        raise AccessError(f"{cell_name}: " + "; ".join(problems))
    return found
