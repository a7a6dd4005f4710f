"""ota_core layout (sky130A): gain-boosted telescopic OTA, its two boosters and their C_U.

Reads every device size (w, l, nf, m; w, l of each MIM) from the ip/ netlists, one device a
line (python/netlist.py reads them), and the placement (blocks, rows, order, mirroring, dummies,
C_U and output MIMs) from layout/ota_core_place.toml; a resize is a rerun. Writes
build/gds/ota_core.gds.

Drawing scheme:
  device rows   gates vertical, one poly bar with licons per device (top or bottom), each
                source/drain a licon/li column under a met1 strap;
  row tracks    one met2 track a net over each row; a strap gets a via where its net's track
                crosses it, a gate through a met1 stub at the device's end (or over a finger
                inside a shared-diffusion chain);
  verticals     met3: a net in two rows of one block rises on a met3 line over the block;
                nets shared between blocks or brought out as ports run on met3 spines in the
                spine column between the boosters and ota_main (booster tracks enter it on
                met2, ota_main's lift to met4 at its edge); ota_main's own ports, outp/outn
                and the output MIMs' ground on met3 lines at its right;
  MIMs          cap_mim_m3_1: met3 bottom plate, capm, via3 array to a met4 top plate; each
                C_U pair over its booster, the output MIMs over ota_main; a plate reaches its
                line by a straight met2 (bottom) or met4 (top) wire at a free height.
Every port is labelled on its met3 spine in the top cell (bn_p/gn_p etc. apart, side by side).

Usage: python3 layout/ota_core.py [--out build/gds/ota_core.gds] [--place TABLE] [--netlist SP]
"""
import argparse
import math
import pathlib
import re
import sys
import tomllib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import netlist  # noqa: E402

CELL = "ota_core"

# ---- the kit's GDS layers (sky130A) -------------------------------------------------------
LAY = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "boundary": (235, 4),
}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---- sizes in um: kit minimums and the pitches of this drawing -----------------------------
GRID = 0.005
CT = 0.17          # licon and mcon side
SD = 0.36          # source/drain column between gates: licon 0.17 + 2 x 0.095 to the gate
ENDCAP = 0.13      # poly past diffusion (poly.8)
BAR_LO, BAR_HI = 0.19, 0.46    # gate poly bar, from the diffusion edge
PC_LO = 0.24       # gate licon from the diffusion edge (licon.14 0.19; licon.9 + psdm.5a 0.235)
STRAP = 0.26       # met1 strap over a source/drain column (via1 0.15 + 2 x 0.055)
STUB_OFF = 0.22    # gate stub centre past the diffusion end
TRACK_W = 0.30     # met2 track
PITCH = 0.66       # track pitch: met4 lifts at 0.3 + 0.33 / 2 + spacing
V3_W = 0.40        # met3 line
V3_PITCH = 0.80
MIM_GAP = 1.6      # between two capm plates (capm.2a 0.84, with room for a plate's wire)
M4_W = 0.30
TAP_W = 0.41       # tap column: licon 0.17 + 2 x 0.12 (licon.7)
ROW_MARGIN = 0.60  # band above and below the diffusion of a row
NW_MARGIN = 0.30   # nwell past the outer item of a group (0.18 over p+ and n+ taps)
CAP_KEEP = 1.50    # other met3 from a capm edge (capm.2b_a 1.2 past 0.14; Magic 1.34)


def s(v):
    """Snap to the 5 nm manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


# ---- the netlists (read by python/netlist.py) ---------------------------------------------
def _num(v, params, where):
    try:
        return netlist.number(v, params)
    except netlist.NetlistError as e:
        raise SystemExit(f"layout: {where}: {e}") from None


def read_core(netlist_path=None):
    """Flatten ota_core one level: devices (MOS) and MIMs with top-level net names."""
    path = pathlib.Path(netlist_path) if netlist_path else ROOT / "ip" / "ota_core.sp"
    try:
        subs = netlist.read(path).subckts
    except netlist.NetlistError as e:
        raise SystemExit(f"layout: {e}") from None
    if CELL not in subs:
        raise SystemExit(f"{path} has no .subckt ota_core")
    top = subs[CELL]
    mos, mims = {}, {}
    for el in top.elements:
        inst = el.name
        if not inst.startswith("x"):
            raise SystemExit(f"ota_core: {inst} ({el.where()}) is not a subcircuit instance")
        sub = el.cell
        if sub not in subs:
            raise SystemExit(f"ota_core: {inst} instances unknown {sub}")
        cell = subs[sub]
        if len(cell.ports) != len(el.nets):
            raise SystemExit(f"ota_core: {inst} has {len(el.nets)} nets, {sub} {len(cell.ports)} ports")
        if cell.directives:
            raise SystemExit(f"{sub}: '{cell.directives[0]}' is not read here")
        params = dict(cell.params, **el.params)
        params.update(cell.local)
        nmap = dict(zip(cell.ports, el.nets))
        net = lambda n: nmap.get(n, f"{inst}.{n}")
        for d in cell.elements:
            name = f"{inst}.{d.name}"
            dpos, dpar, model = d.args, d.params, d.cell
            if "cap_mim_m3_1" in model:
                mims[name] = dict(top=net(dpos[0]), bot=net(dpos[1]),
                                  w=_num(dpar["w"], params, name), l=_num(dpar["l"], params, name))
            elif re.search(r"[np]fet_01v8", model):
                dd, gg, ss, bb = (net(x) for x in dpos[:4])
                mos[name] = dict(d=dd, g=gg, s=ss, b=bb, model=model,
                                 pmos="pfet" in model, lvt=model.endswith("_lvt"),
                                 w=_num(dpar["w"], params, name), l=_num(dpar["l"], params, name),
                                 nf=int(_num(dpar.get("nf", "1"), params, name)),
                                 m=int(_num(dpar.get("m", "1"), params, name)))
            else:
                raise SystemExit(f"{sub}: device {d.name} of model {model} is not drawn here")
    return top.ports, mos, mims


# ---- the canvas: shapes by layer, each with its net, for the straight-wire slot search ------
class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = {}          # layer -> [(x0, y0, x1, y1, net)]

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((s(x0), s(x1)))
        y0, y1 = sorted((s(y0), s(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAY[layer]))
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1, net))
        if layer.startswith("via"):     # a cut keeps every wire's landing off it
            for m in {"via": ("met1", "met2"), "via2": ("met2", "met3"),
                      "via3": ("met3", "met4")}[layer]:
                self.shapes.setdefault(m, []).append((x0, y0, x1, y1, "cut"))
        return (x0, y0, x1, y1)

    def clear(self, layer, x0, y0, x1, y1, net, space):
        """True if a rectangle of net on layer touches only its own net's shapes and keeps space
        from every shape it does not touch."""
        x0, y0, x1, y1 = s(x0), s(y0), s(x1), s(y1)
        for a0, b0, a1, b1, n in self.shapes.get(layer, []):
            dx = max(a0 - x1, x0 - a1, 0.0)
            dy = max(b0 - y1, y0 - b1, 0.0)
            if dx < 1e-6 and dy < 1e-6:
                if n != net or n is None:        # touching another net
                    return False
            elif math.hypot(dx, dy) < space - 1e-6:     # too near, whatever its net
                return False
        return True

    def label(self, layer, x, y, text, w=0.3, h=0.3):
        self.cell.add(gdstk.rectangle((s(x - w / 2), s(y - h / 2)), (s(x + w / 2), s(y + h / 2)),
                                      *PIN[layer]))
        self.cell.add(gdstk.Label(text, (s(x), s(y)), layer=TXT[layer][0],
                                  texttype=TXT[layer][1]))


# ---- unit helpers -------------------------------------------------------------------------
def via1(cv, x, y, net):
    """met1 -> met2 via at (x, y) with its landing pads."""
    cv.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    cv.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    cv.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15, net)


def via2(cv, x, y, net):
    """met2 -> met3 via."""
    cv.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cv.rect("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15, net)
    cv.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via3(cv, x, y, net):
    """met3 -> met4 via."""
    cv.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cv.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    cv.rect("met4", x - 0.165, y - 0.2, x + 0.165, y + 0.2, net)


def hwire(cv, layer, x0, x1, y, w, net):
    cv.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2, net)


def vwire(cv, layer, x, y0, y1, w, net):
    cv.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1), net)


def contact_column(cv, x, y0, y1, net, cut="licon"):
    """A column of licons (or mcons) centred on x inside [y0, y1]: n at 0.34 (0.36) pitch."""
    pitch = 0.34 if cut == "licon" else 0.36
    n = int((y1 - y0 - CT) / pitch + 1e-6) + 1
    if n < 1:
        raise ValueError(f"no room for a {cut} in {y1 - y0:.3f} um")
    first = s((y0 + y1) / 2 - (n - 1) * pitch / 2)
    for i in range(n):
        yc = first + i * pitch
        cv.rect(cut, x - CT / 2, yc - CT / 2, x + CT / 2, yc + CT / 2)
    return first - CT / 2, first + (n - 1) * pitch + CT / 2


def sd_column(cv, x, y0, y1, net):
    """Source/drain (or tap) column over diffusion [y0, y1]: licons, li, mcons, met1."""
    c0, c1 = contact_column(cv, x, y0 + 0.06, y1 - 0.06, net)
    cv.rect("li", x - CT / 2, c0 - 0.08, x + CT / 2, c1 + 0.08, net)
    m0, m1 = contact_column(cv, x, c0, c1, net, cut="mcon")
    return (min(c0, m0 - 0.06), max(c1, m1 + 0.06))


class Mos:
    """A MOS of nf fingers (gate vertical), drawn with its lower-left diffusion corner at x, y.

    cols: the net of each source/drain column (nf + 1); gate: the gate net; bar: 'top' or
    'bot'; stub: 'r', 'l' (met1 gate stub beyond that end) or a finger index (stub over that
    finger, inside a chain).
    """

    def __init__(self, name, w, l, nf, cols, gate, pmos, lvt, bar="top", stub="r"):
        self.name, self.w, self.l, self.nf = name, w, l, nf
        self.cols, self.gate, self.pmos, self.lvt = cols, gate, pmos, lvt
        self.bar, self.stub = bar, stub
        self.pitch = s(l + SD)
        self.dw = s(nf * l + (nf + 1) * SD)
        assert len(cols) == nf + 1

    def col_x(self, j):
        return s(SD / 2 + j * self.pitch)

    def gate_x(self, i):
        return s(SD + i * self.pitch + self.l / 2)

    def draw(self, cv, x, y):
        """Draw; returns the pins: (kind, net, x, y_lo, y_hi) of every strap and stub."""
        w, l = self.w, self.l
        top = self.bar == "top"
        cv.rect("diff", x, y, x + self.dw, y + w)
        bar0, bar1 = (y + w + BAR_LO, y + w + BAR_HI) if top else (y - BAR_HI, y - BAR_LO)
        pcy = s(y + w + PC_LO + CT / 2) if top else s(y - PC_LO - CT / 2)
        g_lo, g_hi = (y - ENDCAP, bar1) if top else (bar0, y + w + ENDCAP)
        gx = [x + self.gate_x(i) for i in range(self.nf)]
        for xc in gx:
            cv.rect("poly", xc - l / 2, g_lo, xc + l / 2, g_hi, self.gate)
        # the bar runs 0.06 past the outer fingers: licon.8a (0.08 poly over a licon) at L 0.25
        cv.rect("poly", gx[0] - l / 2 - 0.06, bar0, gx[-1] + l / 2 + 0.06, bar1, self.gate)
        for xc in gx:
            cv.rect("licon", xc - CT / 2, pcy - CT / 2, xc + CT / 2, pcy + CT / 2)
        cv.rect("npc", gx[0] - CT / 2 - 0.1, pcy - CT / 2 - 0.1, gx[-1] + CT / 2 + 0.1,
                pcy + CT / 2 + 0.1)
        # li gate bar, out to the stub
        if self.stub == "r":
            sx = s(x + self.dw + STUB_OFF)
        elif self.stub == "l":
            sx = s(x - STUB_OFF)
        else:
            sx = gx[int(self.stub)]
        li0 = min(gx[0] - CT / 2 - 0.08, sx - CT / 2 - 0.08)
        li1 = max(gx[-1] + CT / 2 + 0.08, sx + CT / 2 + 0.08)
        cv.rect("li", li0, pcy - CT / 2, li1, pcy + CT / 2, self.gate)
        cv.rect("mcon", sx - CT / 2, pcy - CT / 2, sx + CT / 2, pcy + CT / 2)
        pins = [("g", self.gate, sx, pcy - 0.145, pcy + 0.145)]
        for j, net in enumerate(self.cols):
            cx = x + self.col_x(j)
            m0, m1 = sd_column(cv, cx, y, y + w, net)
            pins.append(("sd", net, cx, m0, m1))
        return pins


def tap_column(cv, x, y, h, net):
    """A tap column (diffusion x..x+TAP_W, y..y+h) contacted to met1; implant and well apart."""
    cv.rect("tap", x, y, x + TAP_W, y + h)
    cx = s(x + TAP_W / 2)
    m0, m1 = sd_column(cv, cx, y + 0.06, y + h - 0.06, net)
    return [("sd", net, cx, m0, m1)]


def mim(cv, x, y, w, l, top, bot, plate=(0.14, 0.14, 0.14, 0.14), band=None):
    """cap_mim_m3_1 of w x l with its capm's lower-left corner at x, y: met3 bottom plate grown
    by plate (left, bottom, right, top); a via3 array (1 um pitch, 0.5 um in from the capm's
    edge) under a met4 top plate over the capm, or over the band (y0, y1) of it only."""
    ty0, ty1 = band if band else (y, y + l)
    cv.rect("capm", x, y, x + w, y + l)
    cv.rect("met3", x - plate[0], y - plate[1], x + w + plate[2], y + l + plate[3], bot)
    cv.rect("met4", x + 0.1, ty0 + 0.1, x + w - 0.1, ty1 - 0.1, top)
    nx = max(1, int((w - 1.2) / 1.0) + 1)
    ny = max(1, int((ty1 - ty0 - 1.2) / 1.0) + 1)
    for i in range(nx):
        for j in range(ny):
            vx = s(x + w / 2 + (i - (nx - 1) / 2) * 1.0)
            vy = s((ty0 + ty1) / 2 + (j - (ny - 1) / 2) * 1.0)
            cv.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)


# ---- placement ------------------------------------------------------------------------------
class Item:
    """One item of a row: a tap column or a chain of devices on one diffusion."""

    def __init__(self, kind, parts, left_stub=False, right_stub=False):
        self.kind, self.parts = kind, parts
        self.left_stub, self.right_stub = left_stub, right_stub
        self.x = None

    @property
    def width(self):
        if self.kind == "tap":
            return TAP_W
        return s(sum(p.dw for p in self.parts) - SD * (len(self.parts) - 1))

    @property
    def height(self):
        return max(p.w for p in self.parts) if self.kind == "chain" else None


def make_item(tok, block, mos, well_pmos, well_net):
    """A row token to an Item (taps get their height from the group)."""
    if tok == "tap":
        return Item("tap", [])
    names = tok.split("+")
    real = [n for n in names if n != "dum"]
    if not real:
        raise SystemExit(f"{block}: chain {tok} has no device")
    parts, specs = [], []
    for n in names:
        if n == "dum":
            specs.append(None)
            continue
        flip = "~" in n
        left = "<" in n
        key = f"{block}.{n.strip('<~')}"
        if key not in mos:
            raise SystemExit(f"placement: {key} is not a device of ip/{CELL}.sp")
        specs.append((key, flip, left))
    chain = len(names) > 1
    prev_net = None
    for i, sp in enumerate(specs):
        if sp is None:
            continue
        key, flip, left = sp
        d = mos[key]
        if d["pmos"] != well_pmos:
            raise SystemExit(f"placement: {key} is in a {'n-well' if well_pmos else 'substrate'} group")
        if d["b"] != well_net:
            raise SystemExit(f"placement: body of {key} is {d['b']}, its group's well is {well_net}")
        nfing = d["nf"] * d["m"]
        first, other = (d["d"], d["s"]) if flip else (d["s"], d["d"])
        cols = [first if j % 2 == 0 else other for j in range(nfing + 1)]
        stub = 0 if chain else ("l" if left else "r")
        if chain and d["l"] < 0.44:
            raise SystemExit(f"placement: {key} in a chain needs L >= 0.44 for its gate stub")
        m = Mos(key, s(d["w"] / d["nf"]), d["l"], nfing, cols, d["g"], d["pmos"], d["lvt"],
                stub=stub)
        parts.append((i, m))
    # dummies: one finger of the neighbour's size, gate and both columns on the shared net (a
    # shorted device, off at Vgs = 0, which LVS drops)
    full = []
    byi = dict(parts)
    for i, sp in enumerate(specs):
        if sp is not None:
            full.append(byi[i])
            continue
        nb = byi.get(i + 1) or byi.get(i - 1)
        if nb is None:
            raise SystemExit(f"placement: dummy in {tok} has no device beside it")
        net = nb.cols[0] if byi.get(i + 1) is nb else nb.cols[-1]
        full.append(Mos(f"{block}.dummy{i}", nb.w, nb.l, 1, [net, net], net, nb.pmos, nb.lvt,
                        stub=0))
    for a, b in zip(full, full[1:]):
        if a.cols[-1] != b.cols[0]:
            raise SystemExit(f"placement: {a.name} and {b.name} share a column but not a net "
                             f"({a.cols[-1]}, {b.cols[0]}): flip one with ~")
    it = Item("chain", full)
    if not chain:
        it.left_stub, it.right_stub = full[0].stub == "l", full[0].stub == "r"
    return it


class Group:
    def __init__(self, well, items, pmos, net):
        self.well, self.items, self.pmos, self.net = well, items, pmos, net


class Row:
    def __init__(self, groups):
        self.groups = groups
        self.items = [it for g in groups for it in g.items]
        self.y0 = None
        self.pins = []          # (kind, net, x, y_lo, y_hi)
        self.tracks = {}        # net -> y

    def place_x(self):
        x = 0.0
        prev, prev_g = None, None
        for g in self.groups:
            for it in g.items:
                if prev is not None:
                    if prev_g is not g:
                        gap = 1.2 if (prev_g.pmos != g.pmos) else (2.2 if prev_g.net != g.net else 0.4)
                        gap += 0.4 * (prev.right_stub + it.left_stub)
                    else:
                        gap = {0: 0.4, 1: 0.6, 2: 1.0}[prev.right_stub + it.left_stub]
                    x += gap
                it.x = s(x)
                x += it.width
                prev, prev_g = it, g
        self.width = s(x)
        self.left_over = 0.4 if self.items[0].left_stub else 0.0
        self.right_over = 0.4 if self.items[-1].right_stub else 0.0

    def device_height(self):
        return max(it.height for it in self.items if it.kind == "chain")


def parse_rows(block, spec, mos, ports):
    rows = []
    for text in spec["rows"]:
        groups = []
        for gtxt in text.split("||"):
            if ":" not in gtxt:
                raise SystemExit(f"placement {block}: group without a well: {gtxt!r}")
            well, items = gtxt.split(":", 1)
            w = well.split()
            if w == ["sub"]:
                pmos, net = False, "vss"
            elif len(w) == 2 and w[0] == "nw":
                pmos = True
                net = w[1] if w[1] in ports else f"{block}.{w[1]}"
            else:
                raise SystemExit(f"placement {block}: unknown well {well!r}")
            its = [make_item(t, block, mos, pmos, net) for t in items.split()]
            groups.append(Group(well, its, pmos, net))
        rows.append(Row(groups))
    return rows


# ---- drawing a block: rows, wells, implants, devices, tracks --------------------------------
def draw_block(cv, rows, x_left, width, y_start):
    """Draw the rows of one block from y_start up, centred in [x_left, x_left + width]."""
    y = y_start
    prev = None
    for row in rows:
        h_dev = row.device_height()
        top_bar = any(p.bar == "top" for it in row.items if it.kind == "chain" for p in it.parts)
        # tracks: the nets of the row, in the order of their first pin from the left
        nets = []
        for it in row.items:
            if it.kind == "tap":
                continue
            for p in it.parts:
                for n in p.cols + [p.gate]:
                    if n not in nets:
                        nets.append(n)
        for g in row.groups:
            if any(it.kind == "tap" for it in g.items) and g.net not in nets:
                nets.append(g.net)
        ntr = len(nets)
        h = max(h_dev + (BAR_HI + 0.05 if top_bar else 0.0), 0.3 + (ntr - 1) * PITCH + 0.3)
        # an n-well of another net in the row below needs 1.27 um
        extra = 0.0
        if prev is not None:
            wells = {g.net for g in row.groups if g.pmos}
            pwells = {g.net for g in prev.groups if g.pmos}
            if any(a != b for a in wells for b in pwells):
                extra = 1.4
        y0 = s(y + extra + ROW_MARGIN)
        row.y0, row.h = y0, s(h)
        row.band = (s(y0 - ROW_MARGIN), s(y0 + h + ROW_MARGIN))
        ext = row.left_over + row.width + row.right_over
        xoff = s(x_left + (width - ext) / 2 + row.left_over)
        row.xoff = xoff
        # wells and implants, group by group
        for g in row.groups:
            gx0 = xoff + g.items[0].x - 0.3
            gx1 = xoff + g.items[-1].x + g.items[-1].width + 0.3
            if g.pmos:
                cv.rect("nwell", gx0, row.band[0], gx1, row.band[1], g.net)
            imp, timp = ("psdm", "nsdm") if g.pmos else ("nsdm", "psdm")
            # the group's implant, cut round its tap columns (each tap an island of the other)
            # a tap at the group's end takes the island out to the group's edge (no sliver)
            th = max(h_dev, 1.0)
            isl = []
            for k, it in enumerate(g.items):
                if it.kind == "tap":
                    cx = xoff + it.x
                    isl.append((gx0 if k == 0 else cx - 0.13,
                                gx1 if k == len(g.items) - 1 else cx + TAP_W + 0.13))
            xs = [gx0] + [v for a in isl for v in a] + [gx1]
            for a, b in zip(xs[::2], xs[1::2]):
                if b - a > 1e-6:
                    cv.rect(imp, a, row.band[0], b, row.band[1])
            for a, b in isl:
                cv.rect(imp, a, row.band[0], b, y0 - 0.13)
                cv.rect(imp, a, y0 + th + 0.13, b, row.band[1])
                cv.rect(timp, a, y0 - 0.13, b, y0 + th + 0.13)
            for it in g.items:
                if it.kind == "tap":
                    row.pins += tap_column(cv, xoff + it.x, y0, th, g.net)
                    continue
                x = xoff + it.x
                for k, p in enumerate(it.parts):
                    pins = p.draw(cv, x, y0)
                    if k > 0:        # the shared column was drawn by the device before
                        pins = [q for q in pins if not (q[0] == "sd" and abs(q[2] - x - SD / 2) < 1e-6)]
                    row.pins += pins
                    if p.lvt:
                        lx0 = x - (0.3 if k == 0 else 0)
                        lx1 = x + p.dw + (0.3 if k == len(it.parts) - 1 else 0)
                        cv.rect("lvtn", lx0, row.band[0], lx1, row.band[1])
                    x += p.dw - SD
        # tracks
        for k, net in enumerate(nets):
            row.tracks[net] = s(y0 + 0.3 + k * PITCH)
        y = row.band[1]
        prev = row
    return y


def draw_tracks(cv, row, extend):
    """met2 tracks of a row, its straps and stubs, and the vias between them.
    extend: net -> list of x the track must also reach (verticals, spines, lifts)."""
    span = {}
    for kind, net, x, y_lo, y_hi in row.pins:
        ty = row.tracks[net]
        cv.rect("met1", x - STRAP / 2, min(y_lo, ty - 0.16), x + STRAP / 2, max(y_hi, ty + 0.16), net)
        via1(cv, x, ty, net)
        span.setdefault(net, []).append(x)
    for net, xs in span.items():
        xs = xs + extend.get(net, [])
        hwire(cv, "met2", min(xs) - 0.2, max(xs) + 0.2, row.tracks[net], TRACK_W, net)


def block_width(rows):
    return s(max(r.left_over + r.width + r.right_over for r in rows) + 1.0)


def free_slot(cv, layer, fixed, lo, hi, width, net, space, horizontal, prefer=None):
    """A straight wire of net on layer: the free position nearest prefer (default the middle)
    in [lo, hi] across it; horizontal wires span fixed = (x0, x1), vertical ones (y0, y1)."""
    prefer = (lo + hi) / 2 if prefer is None else prefer
    n = int((hi - lo) / 0.05) + 1
    cands = sorted((s(lo + i * 0.05) for i in range(n)), key=lambda v: abs(v - prefer))
    a0, a1 = fixed
    for c in cands:
        if horizontal:
            box = (a0, c - width / 2, a1, c + width / 2)
        else:
            box = (c - width / 2, a0, c + width / 2, a1)
        if cv.clear(layer, *box, net, space):
            return c
    raise SystemExit(f"layout: no free {layer} slot for {net} in [{lo:.2f}, {hi:.2f}]")


def build(place_path, netlist_path=None):
    ports, mos, mims = read_core(netlist_path)
    place = tomllib.loads(place_path.read_text())
    fp = place["floorplan"]
    left, center = fp["left"], fp["center"]
    names = left + [center]
    rows = {}
    for b in names:
        rows[b] = parse_rows(b, place["block"][b], mos, ports)
        for r in rows[b]:
            r.place_x()
    placed = [p.name for b in names for r in rows[b] for it in r.items for p in it.parts
              if ".dummy" not in p.name]
    missing = sorted(set(mos) - set(placed))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    if missing or twice:
        raise SystemExit(f"placement: not placed {missing}, placed twice {twice}")

    cv = Canvas(CELL)
    spines, right = fp["spines"], fp["right"]
    for p in ports:
        if p not in spines and p not in right:
            raise SystemExit(f"placement: port {p} has no spine")

    # ---- x: booster column | spines | lifts | ota_main (output MIMs above it) | right lines
    wl = max(block_width(rows[b]) for b in left)
    spine_w = {n: (1.0 if n in ("vdd", "vss") else V3_W) for n in spines}
    x = wl + 0.7
    spine_x = {}
    for n in spines:
        spine_x[n] = s(x + spine_w[n] / 2)
        x += spine_w[n] + 0.4
    spines_end = x - 0.4
    lift_x = (s(x + 0.2 + 0.75), s(x + 0.2))     # column A (near ota_main), column B
    xm0 = s(lift_x[0] + 0.225 + 0.6)
    wm = block_width(rows[center])
    mim = place["block"][center]["mim"]
    cols = mim_columns(mim)
    cw = max(mims[f"{center}.{c}"]["w"] for c in mim["caps"])
    mim_w = cols * cw + (cols - 1) * MIM_GAP
    # centred over ota_main (above its lifts), a capm CAP_KEEP from the spines on its left
    mim_x = s(max(xm0 + (wm - mim_w) / 2, spines_end + CAP_KEEP))
    if right[0] != "vss":
        raise SystemExit("placement: the right-hand lines start with vss (the MIMs' bottom plate)")
    x = max(xm0 + wm + 0.5, mim_x + mim_w + 0.3)
    right_w = {n: (1.0 if n == "vss" else V3_W) for n in right}
    right_x = {}
    for n in right:
        right_x[n] = s(x + right_w[n] / 2)
        x += right_w[n] + 0.4

    # ---- y: the booster column and ota_main from 0 up, the output MIMs above ota_main
    y = 0.0
    for b in left:
        bw = block_width(rows[b])
        y = draw_block(cv, rows[b], s(wl - bw), bw, y)
    h_left = y
    draw_block(cv, rows[center], xm0, wm, 0.0)

    return dict(cv=cv, rows=rows, mos=mos, mims=mims, ports=ports, place=place, left=left,
                center=center, wl=wl, spine_x=spine_x, spine_w=spine_w, lift_x=lift_x,
                xm0=xm0, wm=wm, right_x=right_x, right_w=right_w, h_left=h_left, mim_x=mim_x)


def cap_positions(r):
    """capm lower-left corners of the C_U pairs (over their boosters) and the output MIMs."""
    rows, mims, place = r["rows"], r["mims"], r["place"]
    pos = {}
    for b in r["left"]:
        cu = place["block"][b].get("cu")
        if not cu:
            continue
        c1, c2 = mims[f"{cu['pair']}.xc1"], mims[f"{cu['pair']}.xc2"]
        ra, rb = cu["rows"]
        yr0, yr1 = rows[b][ra].band[0], rows[b][rb].band[1]
        right = s(r["wl"] - 1.0)
        if cu["arrange"] == "stack":
            tot = c1["l"] + 1.6 + c2["l"]
            yb = s(max(yr0, (yr0 + yr1) / 2 - tot / 2))
            pos[f"{cu['pair']}.xc1"] = (s(right - c1["w"]), yb, "full")
            pos[f"{cu['pair']}.xc2"] = (s(right - c2["w"]), s(yb + c1["l"] + 1.6), "full")
        elif cu["arrange"] == "row":
            l = max(c1["l"], c2["l"])
            yb = s(max(yr0, (yr0 + yr1) / 2 - l / 2))
            pos[f"{cu['pair']}.xc1"] = (s(right - c1["w"]), yb, "low")
            pos[f"{cu['pair']}.xc2"] = (s(right - c1["w"] - 2.2 - c2["w"]), yb, "high")
        else:
            raise SystemExit(f"placement: unknown C_U arrangement {cu['arrange']}")
        r.setdefault("cu_rows", {})[cu["pair"]] = (b, cu["rows"])
    mim = place["block"][r["center"]]["mim"]
    caps = [f"{r['center']}.{c}" for c in mim["caps"]]
    cols = mim_columns(mim)
    cw = max(mims[c]["w"] for c in caps)
    y = s(r["rows"][r["center"]][-1].band[1] + MIM_GAP)
    for k in range(0, len(caps), cols):
        row = caps[k:k + cols]
        if len({mims[c]["top"] for c in row}) > 1:
            raise SystemExit(f"placement: output MIMs {row} share a row but not a top net")
        for j, c in enumerate(row):
            pos[c] = (s(r["mim_x"] + j * (cw + MIM_GAP)), y, "full")
        y = s(y + max(mims[c]["l"] for c in row) + MIM_GAP)
    return pos


def mim_columns(mim):
    """Columns of the output MIMs: one ("stack") or mim.columns ("grid", one top net a row)."""
    if mim.get("arrange", "stack") == "stack":
        return 1
    if mim["arrange"] == "grid" and int(mim.get("columns", 0)) >= 1:
        return int(mim["columns"])
    raise SystemExit(f"placement: unknown output MIM arrangement {mim}")


def route(r):
    cv, rows, mims = r["cv"], r["rows"], r["mims"]
    left, center, ports = r["left"], r["center"], r["ports"]
    spines, right = r["place"]["floorplan"]["spines"], r["place"]["floorplan"]["right"]
    spine_x, right_x, lift_x = r["spine_x"], r["right_x"], r["lift_x"]
    occ = {}
    for b, rs in rows.items():
        for i, row in enumerate(rs):
            for n in row.tracks:
                occ.setdefault(n, []).append((b, i))
    pos = cap_positions(r)
    keep = [(x - CAP_KEEP, y - CAP_KEEP, x + mims[c]["w"] + CAP_KEEP, y + mims[c]["l"] + CAP_KEEP)
            for c, (x, y, _) in pos.items()]

    ext = {}              # (block, row index) -> {net: [x]}
    conn = {}             # spine or vertical net -> [(y, how)]
    for n, where in occ.items():
        blocks = {b for b, _ in where}
        if n in spines:
            for b, i in where:
                row = rows[b][i]
                if b == center:
                    k = list(row.tracks).index(n)
                    ext.setdefault((b, i), {}).setdefault(n, []).append(lift_x[k % 2] - 0.2)
                    conn.setdefault(n, []).append((row.tracks[n], ("lift", lift_x[k % 2])))
                else:
                    ext.setdefault((b, i), {}).setdefault(n, []).append(spine_x[n] + 0.2)
                    conn.setdefault(n, []).append((row.tracks[n], ("via2", spine_x[n])))
        if n in right:
            for b, i in where:
                if b != center:
                    continue
                row = rows[b][i]
                ext.setdefault((b, i), {}).setdefault(n, []).append(right_x[n] + 0.2)
                conn.setdefault("right:" + n, []).append((row.tracks[n], ("via2", right_x[n])))
        if n in spines or n in right:
            continue
        if len(blocks) > 1:
            raise SystemExit(f"layout: net {n} joins blocks {sorted(blocks)} but has no spine")
        if len(where) < 2:
            continue
        b = where[0][0]
        ys = [rows[b][i].tracks[n] for _, i in where]
        xs = [p[2] for _, i in where for p in rows[b][i].pins if p[1] == n]
        if b == center:
            lo, hi = r["xm0"] + 0.6, r["xm0"] + r["wm"] - 0.6
        else:
            lo, hi = -12.0, r["wl"] - 0.6
        y0, y1 = min(ys) - 0.25, max(ys) + 0.25
        vx = None
        for c in sorted((s(lo + k * 0.05) for k in range(int((hi - lo) / 0.05) + 1)),
                        key=lambda v: abs(v - sum(xs) / len(xs))):
            box = (c - V3_W / 2, y0, c + V3_W / 2, y1)
            if not cv.clear("met3", *box, n, 0.3):
                continue
            if any(box[0] < k[2] and k[0] < box[2] and box[1] < k[3] and k[1] < box[3] for k in keep):
                continue
            vx = c
            break
        if vx is None:
            raise SystemExit(f"layout: no room for the met3 vertical of {n}")
        vwire(cv, "met3", vx, y0, y1, V3_W, n)
        for _, i in where:
            ext.setdefault((b, i), {}).setdefault(n, []).append(vx)
            via2(cv, vx, rows[b][i].tracks[n], n)
    for b, rs in rows.items():
        for i, row in enumerate(rs):
            draw_tracks(cv, row, ext.get((b, i), {}))

    # ota_main's lifts to met4 at its left edge, then the spines' landings
    for n, lst in conn.items():
        for y, (how, x) in lst:
            if how == "lift":
                cv.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                cv.rect("met3", x - 0.225, y - 0.3, x + 0.225, y + 0.3, n)
                cv.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                hwire(cv, "met4", spine_x[n] - 0.165, x + 0.165, y, M4_W, n)
                cv.rect("met4", x - 0.165, y - 0.2, x + 0.165, y + 0.2, n)
                via3(cv, spine_x[n], y, n)
            elif not n.startswith("right:"):
                via2(cv, x, y, n)
            else:
                via2(cv, x, y, n[6:])

    # C_U and output MIMs: plates, then their straight wires to the spines at a free height
    for c, (x, y, half) in pos.items():
        m = mims[c]
        w, l = m["w"], m["l"]
        on_right = c.startswith(center + ".")
        band = (y, y + l) if half == "full" else ((y, y + l / 2) if half == "low" else (y + l / 2, y + l))
        if on_right:
            # bottom plate joined to the vss line on its right
            vx = right_x["vss"] + r["right_w"]["vss"] / 2
            mim(cv, x, y, w, l, m["top"], m["bot"], plate=(0.14, 0.14, vx - x - w, 0.14), band=band)
        else:
            # bottom plate with a margin on its spine side for the via2 of its wire
            mim(cv, x, y, w, l, m["top"], m["bot"], plate=(0.14, 0.14, 0.6, 0.14), band=band)
        r.setdefault("caps", {})[c] = (x, y, w, l)
    for c, (x, y, half) in pos.items():
        m = mims[c]
        w, l = m["w"], m["l"]
        on_right = c.startswith(center + ".")
        ty0, ty1 = (y, y + l) if half == "full" else ((y, y + l / 2) if half == "low" else (y + l / 2, y + l))
        if on_right:
            # a grid row: its top plates (one net) joined by met4 across each gap, and only
            # the row's last plate wired to the net's line
            nxt = [px for c2, (px, py, _) in pos.items()
                   if c2.startswith(center + ".") and abs(py - y) < 1e-6 and px > x]
            if nxt:
                cv.rect("met4", x + w - 0.2, y + 0.1, min(nxt) + 0.2, y + l - 0.1, m["top"])
                continue
            tx = right_x[m["top"]]
            yt = free_slot(cv, "met4", (x + w - 0.1, tx + 0.2), ty0 + 0.5, ty1 - 0.5, 0.4,
                           m["top"], 0.3, True)
            hwire(cv, "met4", x + w - 0.2, tx + 0.165, yt, M4_W, m["top"])
            via3(cv, tx, yt, m["top"])
            conn.setdefault("right:" + m["top"], []).append((yt, ("cap", None)))
            continue
        # top: met4 to the spine of its net
        tx = spine_x[m["top"]]
        yt = free_slot(cv, "met4", (x + w - 0.1, tx + 0.2), ty0 + 0.5, ty1 - 0.5, 0.4,
                       m["top"], 0.3, True)
        hwire(cv, "met4", x + w - 0.3, tx + 0.165, yt, M4_W, m["top"])
        via3(cv, tx, yt, m["top"])
        conn.setdefault(m["top"], []).append((yt, ("cap", None)))
        # bottom: a via2 on the plate's right margin, met2 to the spine of its net
        bx = s(x + w + 0.3)
        sx = spine_x[m["bot"]]
        yb = free_slot(cv, "met2", (bx - 0.2, sx + 0.2), y + 0.4, y + l - 0.4, 0.3,
                       m["bot"], 0.16, True)
        cv.rect("via2", bx - 0.1, yb - 0.1, bx + 0.1, yb + 0.1)
        hwire(cv, "met2", bx - 0.19, sx + 0.19, yb, TRACK_W, m["bot"])
        via2(cv, sx, yb, m["bot"])
        conn.setdefault(m["bot"], []).append((yb, ("cap", None)))

    # spines and right-hand lines over the span of their connections (vdd and vss over the
    # whole height), each port labelled at its line's top end
    y_top = s(max(r["h_left"], rows[center][-1].band[1],
                  max(y + l for (x, y, w, l) in r["caps"].values())) + 0.5)
    r["y_top"] = y_top
    for n in spines:
        ys = [y for y, _ in conn.get(n, [])]
        if not ys:
            raise SystemExit(f"layout: spine {n} connects nothing")
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if n in ("vdd", "vss"):
            y0, y1 = 0.0, y_top
        vwire(cv, "met3", spine_x[n], y0, y1, r["spine_w"][n], n)
        if n in ports:
            cv.label("met3", spine_x[n], y1 - 0.3, n)
    for n in right:
        lst = conn.get("right:" + n, [])
        ys = [y for y, _ in lst]
        if n == "vss":
            caps = [v for c, v in r["caps"].items() if c.startswith(center + ".")]
            ys += [min(y for (_, y, _, _) in caps), max(y + l for (_, y, _, l) in caps)]
        if not ys:
            raise SystemExit(f"layout: right-hand line {n} connects nothing")
        y1 = max(ys) + 0.3
        vwire(cv, "met3", right_x[n], min(ys) - 0.3, y1, r["right_w"][n], n)
        if n in ports and n != "vss":
            cv.label("met3", right_x[n], y1 - 0.3, n)
    return r


def under_cap_check(r):
    """Wires (li, met1, met2) of a booster's fold nodes or of its inputs (the C_U's top nets)
    under a plate of its C_U; the list must be empty (architecture, layout)."""
    bad = []
    for pair, (b, _) in r.get("cu_rows", {}).items():
        caps = (f"{pair}.xc1", f"{pair}.xc2")
        forbid = {f"{b}.fp", f"{b}.fn"} | {r["mims"][c]["top"] for c in caps}
        for c in caps:
            x, y, w, l = r["caps"][c]
            box = (x - 0.14, y - 0.14, x + w + 0.6, y + l + 0.14)
            for layer in ("li", "met1", "met2"):
                for a0, b0, a1, b1, n in r["cv"].shapes.get(layer, []):
                    if n in forbid and a0 < box[2] and box[0] < a1 and b0 < box[3] and box[1] < b1:
                        bad.append(f"{n} on {layer} under {c}")
    return sorted(set(bad))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    ap.add_argument("--place", default=str(ROOT / "layout" / "ota_core_place.toml"))
    ap.add_argument("--netlist", default=str(ROOT / "ip" / f"{CELL}.sp"),
                    help="the schematic to draw (its .include files beside it)")
    a = ap.parse_args()
    if not pathlib.Path(a.place).exists():
        raise SystemExit(f"layout: missing placement table {a.place}")
    r = build(pathlib.Path(a.place), a.netlist)
    route(r)
    bad = under_cap_check(r)
    if bad:
        raise SystemExit("layout: under a C_U plate: " + "; ".join(bad))
    cv = r["cv"]
    bb = cv.cell.bounding_box()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.cell)
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = bb
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
