"""`asdrvck build cells/<cell>.py`: kit Magic device generators -> placed and wired GDS, LEF, CDL and SPICE.

A cell file defines `define(c)`; `c` is a `Cell` (below) on which the file places devices, wires them and
draws pins. The devices it places are the one source of truth for the reference netlists.
"""
from __future__ import annotations

import functools
import hashlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .markers import InputError

DBU = 0.001
METAL_STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
               "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = METAL_STACK[0::2]
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rppd", "rsil")
CAP_MODELS = ("cap_cmim",)
# the kit's fixed-layout ESD diodes (KLayout pycell `esd`, libs.tech/klayout/python/sg13g2_pycell_lib/ihp/esd_code.py);
# terminals in the kit symbols' order (libs.tech/xschem/sg13g2_pr/diodev*_*kv.sym: vdd pad vss)
ESD_MODELS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
ESD_PYCELL = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp/esd_code.py"


class BuildError(RuntimeError):
    """A build failed: one line for the user."""


def _cut_rules(cut: str):
    """(size, space, enclosure below, enclosure above) of a cut layer, from the kit's DRC rule values."""
    if cut in ("Via1", "Via2", "Via3", "Via4"):
        # Vn.b1 (array spacing) is used everywhere so any array size is legal; c1 is the endcap enclosure
        return tech.rule("Vn_a"), tech.rule("Vn_b1"), tech.rule("Vn_c1"), tech.rule("Vn_c1")
    if cut == "TopVia1":
        return tech.rule("TV1_a"), tech.rule("TV1_b"), tech.rule("TV1_c"), tech.rule("TV1_d")
    if cut == "TopVia2":
        return tech.rule("TV2_a"), tech.rule("TV2_b"), tech.rule("TV2_c"), tech.rule("TV2_d")
    raise BuildError(f"unknown cut layer '{cut}'")


def _grid(v: float) -> float:
    return round(round(v / 0.005) * 0.005, 4)


# ---------------------------------------------------------------------------------------------- Magic devices

def _magic_cache_dir() -> Path:
    return Path(os.environ.get("ASDRVCK_CACHE", Path.home() / ".cache" / "asdrvck" / "magic"))


def _cached_gds(model: str, key_text: str) -> Path:
    """The cache path of a generated device GDS, keyed by its model and `key_text` (parameters, generator mtime)."""
    key = hashlib.sha1(f"{model} {key_text}".encode()).hexdigest()[:16]
    cache = _magic_cache_dir()
    cache.mkdir(parents=True, exist_ok=True)
    return cache / f"{model}_{key}.gds"


def generate_device(model: str, params: dict) -> Path:
    """GDS of one device from the kit's Magic generator, cached by its parameters."""
    args = " ".join(f"{k} {v}" for k, v in params.items())
    magicrc = tech.kit_path(tech.MAGICRC)
    out = _cached_gds(model, f"{args} {magicrc.stat().st_mtime}")
    if out.exists():
        return out
    if shutil.which("magic") is None:
        raise BuildError("magic not found on PATH (needed for the kit's device generators)")
    # an empty scratch folder per run: stale .mag files with the same generated name are reloaded by Magic
    with tempfile.TemporaryDirectory(prefix="asdrvck-magic-") as scratch:
        tmp_gds = Path(scratch) / "dev.gds"
        script = Path(scratch) / "gen.tcl"
        script.write_text(
            "load top -silent\nbox values 0 0 0 0\n"
            f"magic::gencell sg13g2::{model} D1 {args}\n"
            f"gds write {tmp_gds}\nquit -noprompt\n")
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                           cwd=scratch, capture_output=True, text=True, timeout=120)
        if r.returncode != 0 or not tmp_gds.exists():
            last = (r.stderr.strip() or r.stdout.strip() or "no output").splitlines()[-1]
            raise BuildError(f"Magic failed to generate {model} {args}: {last}")
        shutil.move(str(tmp_gds), out)
    return out


_ESD_SCRIPT = """
import os, sys
K = os.environ["ASDRVCK_KIT_KLAYOUT"]
sys.path[:0] = [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
ly = pya.Layout()
pc = ly.create_cell("esd", "SG13_dev", {"model": os.environ["ASDRVCK_ESD_MODEL"]})
if pc is None:
    raise SystemExit("the kit pycell library has no esd cell")
out = pya.Layout()
out.dbu = ly.dbu
c = out.create_cell(os.environ["ASDRVCK_ESD_MODEL"])
c.copy_tree(pc)
out.write(os.environ["ASDRVCK_ESD_OUT"])
"""


def generate_esd(model: str) -> Path:
    """GDS of one of the kit's fixed-layout ESD diodes from its KLayout pycell (`esd`, library SG13_dev), run in a
    batch KLayout; cached like the Magic devices. (The kit's Magic scripts for these devices write no Recog.esd
    layer, which the kit LVS needs to extract them, and diodevss_2kv fails in Magic: measured here.)"""
    if model not in ESD_MODELS:
        raise BuildError(f"unknown ESD device '{model}' (kit ESD models: {', '.join(ESD_MODELS)})")
    src = tech.kit_path(ESD_PYCELL)
    out = _cached_gds(model, f"{src.stat().st_mtime}")
    if out.exists():
        return out
    if shutil.which("klayout") is None:
        raise BuildError("klayout not found on PATH (needed for the kit's ESD pycell)")
    with tempfile.TemporaryDirectory(prefix="asdrvck-esd-") as scratch:
        script = Path(scratch) / "esd.py"
        script.write_text(_ESD_SCRIPT)
        tmp = Path(scratch) / "esd.gds"
        env = dict(os.environ, ASDRVCK_KIT_KLAYOUT=str(src.parents[3]), ASDRVCK_ESD_MODEL=model,
                   ASDRVCK_ESD_OUT=str(tmp))
        r = subprocess.run(["klayout", "-b", "-r", str(script)], cwd=scratch, env=env, capture_output=True,
                           text=True, timeout=300)
        if r.returncode != 0 or not tmp.exists():
            last = (r.stderr.strip() or r.stdout.strip() or "no output").splitlines()[-1]
            raise BuildError(f"KLayout failed to generate {model}: {last}")
        shutil.move(str(tmp), out)
    return out


# ---------------------------------------------------------------------------------------------- cell model

@dataclass
class Device:
    name: str
    model: str
    nets: dict                     # terminal -> net
    params: dict                   # W (total, um), L, ng / w, l, m
    box: kdb.DBox = None           # placed bounding box
    strips: dict = field(default_factory=dict)   # MOS: 'S'/'D' -> [DBox on Metal2]; RES: 'P'/'N' -> [DBox on Metal2]
    gates: list = field(default_factory=list)   # MOS: Metal2 gate bars (top, bottom)
    ring: kdb.DBox = None          # guard ring Metal1 outer box, if any
    ring_inner: kdb.DBox = None


class Cell:
    """A cell under construction on the template: devices, wires, vias, pins, rails."""

    def __init__(self, name: str, template):
        self.name = name
        self.t = template
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.devices: list[Device] = []
        self.pins: list[tuple] = []        # (net, layer, DBox, direction, use)
        self.ports: list[str] = []         # subcircuit port order
        self.instances: list[Instance] = []  # placed subcells (place())
        self.width = template.WIDTH        # slots(n) widens a cell of cells to n pad-pitch slots
        self.cells_dir = None              # where place() finds cells/<stem>.py (set by build())
        self._subcells: dict = {}          # cell name -> built sub Cell, shared by every instance of it
        self.lane_slot = False             # True for a slot placed in a cell of cells (place())
        self.pad_nets: dict = {}           # cell file PAD_NETS: pad-facing net -> direction (LEF CLASS PAD)
        self.pad_pins: list = []           # (net, slot) drawn by pad_pin()

    # ---- drawing primitives
    def li(self, name: str) -> int:
        ln, dt = tech.layer(name)
        return self.layout.layer(ln, dt)

    def rect(self, layer: str, x1, y1, x2, y2):
        box = kdb.DBox(_grid(min(x1, x2)), _grid(min(y1, y2)), _grid(max(x1, x2)), _grid(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise BuildError(f"{self.name}: empty {layer} rectangle {x1},{y1},{x2},{y2}")
        self.top.shapes(self.li(layer)).insert(box)
        return box

    def label(self, net: str, layer: str, x, y):
        self.top.shapes(self.li(f"{layer}.text")).insert(kdb.DText(net, _grid(x), _grid(y)))

    def cuts(self, cut: str, box: kdb.DBox):
        """Fill `box` (the overlap of the metals below and above) with legal cuts of layer `cut`."""
        size, space, enc_lo, enc_hi = _cut_rules(cut)
        enc = max(enc_lo, enc_hi)
        x1, y1, x2, y2 = box.left + enc, box.bottom + enc, box.right - enc, box.top - enc
        nx = int((x2 - x1 + space) // (size + space) + 1e-9)
        ny = int((y2 - y1 + space) // (size + space) + 1e-9)
        if nx < 1 or ny < 1:
            raise BuildError(f"{self.name}: no room for a {cut} cut in {box}")
        # centre the array, snapped to the 5 nm grid
        x0 = _grid((x1 + x2 - (nx * size + (nx - 1) * space)) / 2)
        y0 = _grid((y1 + y2 - (ny * size + (ny - 1) * space)) / 2)
        shapes = self.top.shapes(self.li(cut))
        for i in range(nx):
            for j in range(ny):
                x, y = _grid(x0 + i * (size + space)), _grid(y0 + j * (size + space))
                shapes.insert(kdb.DBox(x, y, _grid(x + size), _grid(y + size)))
        return nx * ny

    def via_stack(self, bottom: str, top: str, x1, y1, x2, y2):
        """Metal on every layer from `bottom` to `top` over the box, with cuts between each pair."""
        i0, i1 = METAL_STACK.index(bottom), METAL_STACK.index(top)
        if i0 >= i1:
            raise BuildError(f"{self.name}: via stack {bottom}->{top} goes nowhere")
        box = kdb.DBox(x1, y1, x2, y2)
        for i in range(i0, i1 + 1, 2):
            self.rect(METAL_STACK[i], x1, y1, x2, y2)
        for i in range(i0 + 1, i1, 2):
            self.cuts(METAL_STACK[i], box)
        return box

    def pin(self, net: str, layer: str, x1, y1, x2, y2, direction="INOUT", use="SIGNAL"):
        """Pin: drawn metal, pin-purpose box and a text on the layer's .text purpose (both LVS and Magic need it)."""
        box = self.rect(layer, x1, y1, x2, y2)
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.label(net, layer, box.center().x, box.center().y)
        self.pins.append((net, layer, box, direction, use))
        if net not in self.ports:
            self.ports.append(net)
        return box

    def edge_pin(self, net: str, x: float, width: float, length: float = 2.0, edge="top", direction="INOUT",
                 symmetric=False):
        """A Metal2 pin on the Metal2 track nearest x, touching the top (core-side) or bottom cell edge.
        Returns the pin box; extend the wire to it with rect().

        symmetric=True: the metal is centred on x itself, one track pitch wider than the pin, and the pin box sits
        on the nearest track inside it. The Metal2 track grid (0.48 um from x = 0) is not symmetric about the
        centre of an 80 um cell, so this is how a true/complement pair keeps mirror-image metal while each pin
        stays on its track. Returns the metal box then."""
        xc = self.t.m2_track_x(x)
        y1, y2 = (self.t.HEIGHT - length, self.t.HEIGHT) if edge == "top" else (0.0, length)
        if not symmetric:
            return self.pin(net, "Metal2", xc - width / 2, y1, xc + width / 2, y2, direction=direction)
        pitch = self.t.TRACKS["Metal2"].pitch
        metal = self.rect("Metal2", x - width / 2 - pitch / 2, y1, x + width / 2 + pitch / 2, y2)
        self.pin(net, "Metal2", xc - width / 2, y1, xc + width / 2, y2, direction=direction)
        return metal

    # ---- supply straps from the template
    def rails(self, stitch_width: float = 2.0):
        """Supply straps across the full width on the template's layers and y-bands, stitched by via columns
        where the same net overlaps on adjacent layers; pins for the LEF, labels for LVS.
        Three stitch columns per band suffice (the ring current runs along the straps, not between layers); a dense
        stitch (every 6 um) put ~30 000 vias in every cell and klayout-pex's RC mode did not finish (reports/pex.md).
        The straps span the cell's width (self.width: a cell widened by slots() gets them over every slot)."""
        W = self.width
        for net, bands in self.t.RAILS.items():
            for layer, ys in bands.items():
                for (y1, y2) in ys:
                    self.rect(layer, 0, y1, W, y2)
                    self.pins.append((net, layer, kdb.DBox(0, y1, W, y2), "INOUT", self.t.SUPPLY_USE[net]))
            layers = [m for m in METALS if m in bands]
            for lo, hi in zip(layers, layers[1:]):
                if METALS.index(hi) != METALS.index(lo) + 1:
                    continue
                cut = METAL_STACK[METAL_STACK.index(lo) + 1]
                for (a1, a2) in bands[lo]:
                    for (b1, b2) in bands[hi]:
                        y1, y2 = max(a1, b1), min(a2, b2)
                        if y2 - y1 < 2.5:
                            continue
                        # three columns, at both ends and in the middle: mirror-symmetric about the centre line
                        for x in (2.0, (W - stitch_width) / 2, W - 2.0 - stitch_width):
                            self.cuts(cut, kdb.DBox(x, y1 + 0.5, x + stitch_width, y2 - 0.5))
            lowest = next(m for m in METALS if m in bands)
            ys = bands[lowest]
            y1, y2 = ys[0]
            # a pin box under the label: Magic makes a port only from a text over a .pin shape
            self.rect(f"{lowest}.pin", 0, y1, W, y2)
            self.label(net, lowest, W / 2, (y1 + y2) / 2)
            if net not in self.ports:
                self.ports.append(net)
        # Metal3 edge rails at the kit heights (template EDGE_M3); they also join a net's separate bands. A slot of
        # a lane leaves out VDD/VSS (the lane wires over its slot edges in y 150..176; the lane draws them at its
        # own outer edges, abutted_rails()).
        skip = ("VDD", "VSS") if self.lane_slot else ()
        self.edge_rails(0.0, self.width, [n for n in getattr(self.t, "EDGE_M3", {}) if n not in skip])
        # the kit pads' guard rings at their heights, at both edges (template EDGE_RINGS); a lane slot leaves them
        # out (the lane wires across its slot edges on Metal1 too) and the lane draws them at its outer edges
        if not self.lane_slot:
            self.edge_rings(0.0, self.width)

    def edge_rings(self, x_left: float, x_right: float):
        """Strips of the kit pads' tap rings (template EDGE_RINGS) at the edges x_left (as drawn) and x_right
        (mirrored): Metal1 from the edge, Activ inset EDGE_RING_INSET, NWell (n rings) or pSD (p rings) around it.
        Abutted to a kit pad or filler, that cell's ring runs on into the strip."""
        rings = getattr(self.t, "EDGE_RINGS", ())
        if not rings:
            return
        d, a = self.t.EDGE_RING_W, self.t.EDGE_RING_INSET
        for kind, (ay1, ay2), (my1, my2) in rings:
            boxes = [("Metal1", 0.0, my1, d, my2), ("Activ", a, ay1, d, ay2)]
            if kind == "n":
                boxes.append(("NWell", 0.0, ay1 - a, d + a, ay2 + a))
            else:
                e = tech.rule("pSD_c")
                boxes.append(("pSD", 0.0, ay1 - e, d + e, ay2 + e))
            for layer, x1, y1, x2, y2 in boxes:
                self.rect(layer, x_left + x1, y1, x_left + x2, y2)
                self.rect(layer, x_right - x2, y1, x_right - x1, y2)

    def edge_rails(self, x_left: float, x_right: float, nets):
        """The template's Metal3 edge rails of `nets` at the edge x_left (as drawn) and x_right (mirrored), with
        Via3 onto the Metal4 bands and LEF pins."""
        for net in nets:
            use = self.t.SUPPLY_USE[net]
            boxes = [(layer, x_left + x1, y1, x_left + x2, y2) for layer, x1, y1, x2, y2 in self.t.EDGE_M3[net]]
            boxes += [(layer, x_right - x2, y1, x_right - x1, y2) for layer, x1, y1, x2, y2 in self.t.EDGE_M3[net]]
            for layer, x1, y1, x2, y2 in boxes:
                self.rect(layer, x1, y1, x2, y2)
                self.pins.append((net, layer, kdb.DBox(x1, y1, x2, y2), "INOUT", use))
            # cuts stay half a cut space (Vn.b1) plus their enclosure inside the cell edge, so a neighbour's edge
            # rail cuts (ours, mirrored, or a kit pad's) keep Vn.b1 across the boundary
            inset = tech.rule("Vn_b1") / 2
            for n, x1, y1, x2, y2 in self.t.edge_m3_via3():
                x1 = max(x1, inset)
                if n == net:
                    self.cuts("Via3", kdb.DBox(x_left + x1, y1, x_left + x2, y2))
                    self.cuts("Via3", kdb.DBox(x_right - x2, y1, x_right - x1, y2))

    def pad_pin(self, net: str, slot: int):
        """The kit pad's `pad` pin (template PAD_PIN_BOX, on PAD_PIN_LAYERS with every via between) in pad-pitch
        slot `slot` of this cell, as pin `net`. The Metal2 port is the widest box inside the drawn metal whose
        centre sits on a Metal2 track (the pins deck); the metal itself is the kit's box. Returns the box."""
        x1, y1, x2, y2 = self.t.PAD_PIN_BOX
        x0 = slot * self.t.WIDTH
        if not 0 <= x0 + x2 <= self.width:
            raise BuildError(f"{self.name}: pad pin {net} in slot {slot} is outside the cell ({self.width:g} um)")
        layers = self.t.PAD_PIN_LAYERS
        box = self.via_stack(layers[0], layers[-1], x0 + x1, y1, x0 + x2, y2)
        use = self.pad_nets.get(net) or ("INOUT" if self.lane_slot else None)
        if use is None:
            # (a slot placed in a lane may carry a pad pin of its own; the lane declares PAD_NETS and draws it too)
            raise BuildError(f"{self.name}: pad pin {net}: not in the cell file's PAD_NETS")
        for layer in layers:
            bx1, bx2 = x0 + x1, x0 + x2
            if layer in self.t.TRACKS:
                c = self.t.TRACKS[layer].nearest((bx1 + bx2) / 2)
                half = min(c - bx1, bx2 - c)
                bx1, bx2 = c - half, c + half
            self.rect(f"{layer}.pin", bx1, y1, bx2, y2)
            # the pin keeps the direction the cell gave the net elsewhere (Verilog/LEF agree); PAD_NETS sets the
            # LEF CLASS PAD direction
            direction = next((d for n, _, _, d, _ in self.pins if n == net), use)
            self.pins.append((net, layer, kdb.DBox(bx1, y1, bx2, y2), direction, "SIGNAL"))
            self.label(net, layer, box.center().x, box.center().y)
        self.pad_pins.append((net, slot))
        if net not in self.ports:
            self.ports.append(net)
        return box

    # ESD beside a pad pin: the kit pads' own protection (sg13g2_io.cdl: IOPadOut4mA/16mA/30mA and IOPadIn carry
    # sg13g2_DCPDiode, pad -> iovdd, = 2 x dpantenna w=1.26u l=27.78u, and sg13g2_DCNDiode, iovss -> pad, = 2 x
    # dantenna w=1.26u l=27.78u). The kit's diodevdd_4kv / diodevss_4kv are exactly that: two p+ (n+) emitter
    # fingers of 1.26 x 27.78 um each (measured on the pycell's Activ), so one of each per pad net.
    ESD_PAIR = ("diodevss_4kv", "diodevdd_4kv")
    ESD_GAP = 3.0                  # between the two devices' Recog.esd boxes; the PAD tabs overlap across it

    def _label_esd(self, devcell, model):
        """Port texts on the kit ESD cell's own pin shapes (its pycell writes them on the TEXT layer only), in the
        kit symbol's pin order vdd pad vss: Magic makes ports from texts on .pin shapes, so the netgen flow can
        keep the device as a black box of that name (the kit's Magic tech has no ESD extraction rule)."""
        tabs = sorted((pp.bbox() for pp in kdb.Region(devcell.shapes(self.li("Metal2.pin"))).merged().each()),
                      key=lambda b: b.left)
        ring = kdb.Region(devcell.shapes(self.li("Metal1.pin"))).bbox()
        # diodevdd: PAD comb left, VDD comb right, VSS the p+ ring; diodevss: PAD left, VSS right, VDD the n+ ring
        sup_tab, ring_net = ("VDD", "VSS") if "vdd" in model else ("VSS", "VDD")
        where = {"VDD": None, "PAD": ("Metal2", tabs[0]), "VSS": None}
        where[sup_tab] = ("Metal2", tabs[1])
        where[ring_net] = ("Metal1", ring)
        for name in ("VDD", "PAD", "VSS"):
            layer, b = where[name]
            devcell.shapes(self.li(f"{layer}.text")).insert(kdb.Text(name, b.center().x, b.center().y))

    def esd(self, net: str, slot: int, x: float = 7.0, y: float = 4.5, mirror: bool = False, vdd: str = None,
            vss: str = None):
        """ESD on pad net `net` in pad-pitch slot `slot`: a diodevss_4kv (pad -> VSSIO) and a diodevdd_4kv
        (pad -> VDDIO) from the kit's pycell, side by side from slot-local x (left edge of the first device's
        Recog.esd box) and y (bottom), their PAD tabs joined between them and run down on Metal2 into the pad pin
        (y 0..3; draw it with pad_pin()). Supplies: the diodevss's VSS comb and the diodevdd's p+ guard ring up to
        the VSSIO Metal4 bands, the diodevdd's VDD comb and the diodevss's n+ guard ring (its NWell) on Metal2
        columns up to the lowest VDDIO Metal4 band. mirror=True mirrors the whole group about the slot's centre
        line (the right-hand slot of a mirror-symmetric cell). Returns the two Devices. Needs Metal1/Metal2 free
        in the slot over x .. x + 2 x 14.32 + ESD_GAP (+2.3 um tabs each side), y .. VDDIO band + 4.5 um."""
        vdd = vdd or self.t.VDD33
        vss = vss or next(n for n, u in self.t.SUPPLY_USE.items() if u == "GROUND" and n.endswith("IO"))
        W, x0 = self.t.WIDTH, slot * self.t.WIDTH
        if not 0 <= x0 < self.width:
            raise BuildError(f"{self.name}: ESD of {net}: slot {slot} is outside the cell")

        def T(x1, y1, x2, y2):
            """slot-local box -> cell box (mirrored about the slot centre when mirror)"""
            if mirror:
                x1, x2 = W - x2, W - x1
            return x0 + x1, y1, x0 + x2, y2

        devs, geo = [], {}
        for i, model in enumerate(self.ESD_PAIR):
            devcell = self.layout.cell(model)
            if devcell is None:
                devcell = self._import_device(generate_esd(model), model)
                self._label_esd(devcell, model)
            rec = kdb.Region(devcell.begin_shapes_rec(self.li("Recog.esd"))).bbox().to_dtype(DBU)
            tabs = sorted((pp.bbox().to_dtype(DBU) for pp in
                           kdb.Region(devcell.begin_shapes_rec(self.li("Metal2.pin"))).merged().each()),
                          key=lambda b: b.left)
            ring_w = kdb.Region(devcell.begin_shapes_rec(self.li("Metal1.pin"))).bbox().to_dtype(DBU).height()
            if len(tabs) != 2 or ring_w <= 0:
                raise BuildError(f"{self.name}: unexpected kit ESD layout {model} ({len(tabs)} Metal2 pins)")
            w, h = rec.width(), rec.height()
            # the first device mirrored about its own axis (PAD tab on its right), the second as drawn (PAD left)
            flip = (i == 0) != mirror
            left = x + i * (w + self.ESD_GAP)
            tx1, _, tx2, _ = T(left, y, left + w, y + h)
            trans = (kdb.DTrans(kdb.DTrans.M90, _grid(tx2 + rec.left), _grid(y - rec.bottom)) if flip
                     else kdb.DTrans(kdb.DTrans.R0, _grid(tx1 - rec.left), _grid(y - rec.bottom)))
            self.top.insert(kdb.DCellInstArray(devcell.cell_index(), trans))
            term = {"VDD": vdd, "PAD": net, "VSS": vss}
            dev = Device(f"ESD_{net}_{'N' if 'vss' in model else 'P'}", model, term, {"m": 1})
            dev.box = rec.transformed(trans)
            # slot-local geometry (before the slot mirror): pad tab, supply tab, outer ring's top segment
            def local(b):
                b = b.moved(-rec.left, -rec.bottom)
                if i == 0:
                    b = kdb.DBox(w - b.right, b.bottom, w - b.left, b.top)
                return b.moved(left, y)
            pad_tab, sup_tab = (tabs[0], tabs[1])
            geo[model] = (local(pad_tab), local(sup_tab), kdb.DBox(left, y + h - ring_w, left + w, y + h))
            self.devices.append(dev)
            devs.append(dev)
        (pn, sn, rn), (pp, sp, rp) = geo[self.ESD_PAIR[0]], geo[self.ESD_PAIR[1]]
        # PAD: one Metal2 column between the devices over both PAD tabs, down into the pad pin
        xm = x + w + self.ESD_GAP / 2
        top = min(pn.top, pp.top)
        self.rect("Metal2", *T(xm - 1.2, 0.0, xm + 1.2, top))
        # VSSIO: the diodevss's VSS comb straight up into every VSSIO Metal4 band it crosses
        for (b1, b2) in self.t.RAILS[vss]["Metal4"]:
            y1, y2 = max(sn.bottom, b1) + 0.3, min(sn.top, b2) - 0.3
            if y2 - y1 > 1.0:
                self.via_stack("Metal2", "Metal4", *T(sn.left, y1, sn.right, y2))
        # VSSIO: the diodevdd's p+ guard ring (top segment) up into the VSSIO band over it
        if not any(b1 <= rp.bottom and rp.top <= b2 for (b1, b2) in self.t.RAILS[vss]["Metal4"]):
            raise BuildError(f"{self.name}: ESD of {net}: the diodevdd ring top {rp.bottom:g}..{rp.top:g} is not "
                             f"under a {vss} Metal4 band (move it with y=)")
        self.via_stack("Metal1", "Metal4", *T(rp.left + 1.0, rp.bottom, sp.left - 1.5, rp.top))
        # VDDIO: the diodevdd's VDD comb and the diodevss's n+ ring, on Metal2 columns up to the VDDIO band
        vb = min(b for (b, _) in self.t.RAILS[vdd]["Metal4"] if b > rp.top)
        ya, yb = vb + 0.5, vb + 4.5
        cx1, cx2 = sp.left, sp.right - 0.6           # Mn.f to a Metal3 rail just beside the slot's side
        self.rect("Metal2", *T(cx1, sp.top - 1.0, cx2, yb))
        self.via_stack("Metal2", "Metal4", *T(cx1, ya, cx2, yb))
        rx1, rx2 = rn.left + 4.0, rn.left + 10.0
        self.via_stack("Metal1", "Metal2", *T(rx1, rn.bottom, rx2, rn.top))
        self.rect("Metal2", *T(rx1, rn.bottom, rx2, yb))
        self.via_stack("Metal2", "Metal4", *T(rx1, ya, rx2, yb))
        return devs

    def export_pins(self, ins, tracks: bool = True):
        """Re-export an instance's non-supply pins as this cell's pins (a pad cell around a placed core). The metal
        is the instance's; with tracks=True a Metal1/Metal2 pin box is the widest box inside it whose centre sits
        on a pin track (an instance at an off-grid x keeps the pins deck passing)."""
        for net, layer, box, direction, use in ins.cell.pins:
            if use in ("POWER", "GROUND"):
                continue
            b = box.transformed(ins.trans)
            x1, x2 = b.left, b.right
            if tracks and layer in self.t.TRACKS and self.t.TRACKS[layer].direction == "VERTICAL":
                xc = self.t.TRACKS[layer].nearest((x1 + x2) / 2)
                half = min(xc - x1, x2 - xc)
                x1, x2 = xc - half, xc + half
            self.pin(ins.nets.get(net, net), layer, x1, b.bottom, x2, b.top, direction=direction, use=use)

    def bias(self, net: str, slot: int, drops=()):
        """Bias strap `net` on the template's TopMetal2 slot (never crossing the cell edge), with a pin, and a via
        stack down to Metal2 at each x in `drops`. Returns the strap box."""
        x1, y1, x2, y2 = self.t.bias_strap(slot)
        box = self.pin(net, self.t.BIAS_LAYER, x1, y1, x2, y2, direction="INPUT", use="ANALOG")
        for x in drops:
            self.via_stack("Metal2", self.t.BIAS_LAYER, x - 1.5, y1, x + 1.5, y2)
        return box

    # ---- cells of cells
    def slots(self, n: int):
        """Make this cell n pad-pitch slots wide (n x template WIDTH): boundary and LEF SIZE follow."""
        if not isinstance(n, int) or n < 1:
            raise BuildError(f"{self.name}: slots must be a positive integer, got {n!r}")
        self.width = n * self.t.WIDTH
        return self.width

    def abutted_rails(self):
        """A cell of cells draws no rails of its own: its slots' rails abut into straps across the whole width.
        This declares them: LEF pins over the full width, and on each net's lowest rail layer a pin box and a
        label in this cell (LVS names the net from it, Magic makes the port from it)."""
        W = self.width
        # LEF pins: the slots' own supply pin boxes (a slot may open a strap, e.g. vm_slice's MIM), merged
        regions = {}
        for ins in self.instances:
            for net, layer, box, _, use in ins.cell.pins:
                if use in ("POWER", "GROUND"):
                    key = (ins.nets[net], layer, use)
                    regions.setdefault(key, kdb.Region()).insert(box.transformed(ins.trans).to_itype(DBU))
        for (net, layer, use), reg in regions.items():
            for p in reg.merged().decompose_trapezoids_to_region().each():
                self.pins.append((net, layer, p.bbox().to_dtype(DBU), "INOUT", use))
        # the lane's own VDD/VSS Metal3 edge rails at its outer edges (its slots leave them out, rails())
        self.edge_rails(0.0, W, [n for n in getattr(self.t, "EDGE_M3", {}) if n in ("VDD", "VSS")])
        self.edge_rings(0.0, W)
        for net, bands in self.t.RAILS.items():
            lowest = next(m for m in METALS if m in bands)
            y1, y2 = bands[lowest][0]
            self.rect(f"{lowest}.pin", 0, y1, W, y2)
            self.label(net, lowest, W / 2, (y1 + y2) / 2)
            if net not in self.ports:
                self.ports.append(net)

    def place(self, sub, x: float, y: float = 0.0, mirror: bool = False, name: str = None, nets: dict = None,
              cellname: str = None):
        """Place a subcell as an instance (not a copy of its shapes): `sub` is a cell file stem (cells/<sub>.py,
        built here with the same template and device generators as on its own) or a define(c) function (then
        `cellname` names it). mirror=True mirrors it about its own vertical centre line; (x, y) is its lower
        left corner either way. `nets` maps the subcell's ports to nets of this cell; supply ports keep their
        names, any other unmapped port becomes '<name>_<port>' (unconnected here). Returns an Instance whose
        pins() are the subcell's pin shapes in this cell's coordinates, for wiring."""
        if callable(sub):
            if not cellname:
                raise BuildError(f"{self.name}: place(define_function) needs cellname=")
            key, define = cellname, sub
        else:
            key = str(sub)
            if self.cells_dir is None:
                raise BuildError(f"{self.name}: place('{sub}'): no cells folder known")
            define = load_cell_file(Path(self.cells_dir) / f"{key}.py").define
        subcell = self._subcells.get(key)
        if subcell is None:
            subcell = _make_cell(key, self.t, define, self.cells_dir, lane_slot=True)
            target = self.layout.create_cell(key)
            target.copy_tree(subcell.top)
            subcell.layout_cell = target
            self._subcells[key] = subcell
        name = name or f"I{len(self.instances)}"
        if any(i.name == name for i in self.instances):
            raise BuildError(f"{self.name}: two instances named {name}")
        nets = dict(nets or {})
        unknown = sorted(set(nets) - set(subcell.ports))
        if unknown:
            raise BuildError(f"{self.name}: {key} has no port(s) {', '.join(unknown)} (ports: {' '.join(subcell.ports)})")
        conn = {p: nets.get(p, p if p in self.t.SUPPLY_USE else f"{name}_{p}") for p in subcell.ports}
        trans = kdb.DTrans(kdb.DTrans.M90, _grid(x + subcell.width), _grid(y)) if mirror \
            else kdb.DTrans(_grid(x), _grid(y))
        inst = self.top.insert(kdb.DCellInstArray(subcell.layout_cell.cell_index(), trans))
        ins = Instance(name, subcell, trans, conn, inst)
        self.instances.append(ins)
        return ins

    def rail_band(self, net: str, layer: str = "Metal4", index: int = 0):
        return self.t.RAILS[net][layer][index]

    # ---- devices
    def _import_device(self, gds: Path, cellname: str):
        src = kdb.Layout()
        src.read(str(gds))
        devs = [c for c in src.each_cell() if c.name != "top"]
        if len(devs) != 1:
            raise BuildError(f"unexpected Magic output in {gds}: {[c.name for c in src.each_cell()]}")
        target = self.layout.cell(cellname) or self.layout.create_cell(cellname)
        target.clear()
        target.copy_tree(devs[0])
        return target

    def mos(self, name, model, w, l, nf, at, d, g, s, b, outer="D"):
        """A guarded MOS from the kit generator, centred at `at`. w is per finger (um). Its source/drain strips get
        Via1 columns and Metal2 strips (Magic leaves fingers unstrapped); strap them with strap(). `outer` says
        which terminal the outermost strips are ('D' or 'S'), so the drain can be the smaller diffusion."""
        if outer not in ("D", "S"):
            raise BuildError(f"{self.name}: {name}: outer must be 'D' or 'S'")
        if model not in MOS_MODELS:
            raise BuildError(f"{self.name}: unknown device '{model}' (MOS models: {', '.join(MOS_MODELS)})")
        if nf < 2:
            raise BuildError(f"{self.name}: {name}: use nf >= 2 (nf = 1 leaves M1.d on the gate pads)")
        lmin = tech.rule({"sg13_hv_nmos": "Gat_a3", "sg13_hv_pmos": "Gat_a4"}.get(model, "Gat_a"))
        if not (isinstance(w, (int, float)) and isinstance(l, (int, float))) or w <= 0 or l < lmin:
            raise BuildError(f"{self.name}: {name}: w must be a positive number (um per finger) and l >= {lmin} um "
                             f"for {model} (kit Gat.a rules); got w={w!r} l={l!r}")
        params = {"w": w, "l": l, "nf": nf, "guard": 1, "conn_gates": 1, "viagate": 1, "viasrc": 0, "viadrn": 0}
        gds = generate_device(model, params)
        devcell = self._import_device(gds, f"{self.name}_{name}")
        cx, cy = _grid(at[0]), _grid(at[1])
        self.top.insert(kdb.DCellInstArray(devcell.cell_index(), kdb.DTrans(cx, cy)))
        dev = Device(name, model, {"D": d, "G": g, "S": s, "B": b},
                     {"W": round(w * nf, 4), "L": l, "ng": nf})
        m1 = kdb.Region(devcell.begin_shapes_rec(self.li("Metal1"))).merged()
        m2 = kdb.Region(devcell.begin_shapes_rec(self.li("Metal2"))).merged()
        ring = max(m1.each(), key=lambda p: p.bbox().area())
        dev.ring = ring.bbox().to_dtype(DBU).moved(cx, cy)
        hole = kdb.Region(ring.bbox()) - kdb.Region(ring)
        dev.ring_inner = hole.bbox().to_dtype(DBU).moved(cx, cy)
        gates = sorted((p.bbox().to_dtype(DBU).moved(cx, cy) for p in m2.each()), key=lambda bx: bx.bottom)
        dev.gates = [gates[-1], gates[0]]                     # top, bottom
        for g in dev.gates:
            # fill the gate bar to its bounding box: wires landing between the via bumps leave M2.b notches
            self.rect("Metal2", g.left, g.bottom, g.right, g.top)
        strips = sorted((p.bbox().to_dtype(DBU).moved(cx, cy) for p in m1.each()
                         if p.bbox().height() > p.bbox().width() and p != ring), key=lambda bx: bx.left)
        # Magic labels strips D0 S1 D2 ... from the left
        gap, endcap = tech.rule("Mn_b"), tech.rule("Vn_c1")
        y_lo, y_hi = gates[0].top + gap, gates[-1].bottom - gap
        for i, st in enumerate(strips):
            role = outer if i % 2 == 0 else ("S" if outer == "D" else "D")
            m2box = self.rect("Metal2", st.center().x - 0.1, max(y_lo, st.bottom), st.center().x + 0.1,
                              min(y_hi, st.top))
            self.via_column("Via1", st.center().x, m2box.bottom + endcap, m2box.top - endcap)
            dev.strips.setdefault(role, []).append(m2box)
        # Magic silently clamps parameters it dislikes: check that it drew what was asked
        fingers = [p.bbox().to_dtype(DBU) for p in
                   (kdb.Region(devcell.begin_shapes_rec(self.li("GatPoly"))) &
                    kdb.Region(devcell.begin_shapes_rec(self.li("Activ")))).merged().each()]
        if len(fingers) != nf or any(abs(f.width() - l) > 1e-3 or abs(f.height() - w) > 1e-3 for f in fingers):
            raise BuildError(f"{self.name}: {name}: Magic drew {len(fingers)} gates of "
                             f"{fingers[0].width() if fingers else 0:g} x {fingers[0].height() if fingers else 0:g} um, "
                             f"not {nf} of {l:g} x {w:g} um")
        dev.box = devcell.dbbox().moved(cx, cy)
        self.devices.append(dev)
        return dev

    def mos_bare(self, name, model, w, l, nf, at, d, g, s, b):
        """A MOS from the kit generator WITHOUT guard ring (guard 0, conn_gates 1, viagate 0), centred at `at`,
        for row cells that draw their own taps. Nothing is wired: dev.strips = {'S': outer Metal1 strips,
        'D': inner ones} (S D S ... from the left), dev.gates = [top, bottom] Metal1 gate bars."""
        if model not in MOS_MODELS:
            raise BuildError(f"{self.name}: unknown device '{model}' (MOS models: {', '.join(MOS_MODELS)})")
        gds = generate_device(model, {"w": w, "l": l, "nf": nf, "guard": 0, "conn_gates": 1, "viagate": 0,
                                      "viasrc": 0, "viadrn": 0})
        devcell = self._import_device(gds, f"{self.name}_{name}")
        cx, cy = _grid(at[0]), _grid(at[1])
        self.top.insert(kdb.DCellInstArray(devcell.cell_index(), kdb.DTrans(cx, cy)))
        dev = Device(name, model, {"D": d, "G": g, "S": s, "B": b}, {"W": round(w * nf, 4), "L": l, "ng": nf})
        m1 = [p.bbox().to_dtype(DBU).moved(cx, cy) for p in
              kdb.Region(devcell.begin_shapes_rec(self.li("Metal1"))).merged().each()]
        # the two widest shapes are the gate bars (a narrow finger's strip can be as wide as it is tall)
        by_width = sorted(m1, key=lambda bx: bx.width())
        bars = sorted(by_width[-2:], key=lambda bx: bx.bottom)
        strips = sorted(by_width[:-2], key=lambda bx: bx.left)
        if len(bars) != 2 or len(strips) != nf + 1:
            raise BuildError(f"{self.name}: {name}: unexpected Magic device ({len(bars)} gate bars, "
                             f"{len(strips)} strips)")
        dev.gates = [bars[-1], bars[0]]
        for i, st in enumerate(strips):
            dev.strips.setdefault("S" if i % 2 == 0 else "D", []).append(st)
        dev.box = devcell.dbbox().moved(cx, cy)
        self.devices.append(dev)
        return dev

    def via_column(self, cut, x, y1, y2):
        """A column of `cut` cuts centred on x between y1 and y2 (the caller has taken off the enclosure)."""
        size, space, _, _ = _cut_rules(cut)
        n = int((y2 - y1 + space) // (size + space) + 1e-9)
        if n < 1:
            raise BuildError(f"{self.name}: no room for {cut} at x={x:g} y={y1:g}..{y2:g}")
        y0 = _grid((y1 + y2 - (n * size + (n - 1) * space)) / 2)
        for j in range(n):
            y = _grid(y0 + j * (size + space))
            self.top.shapes(self.li(cut)).insert(kdb.DBox(_grid(x - size / 2), y, _grid(x + size / 2),
                                                          _grid(y + size)))

    def supply_strips(self, dev: Device, term: str):
        """Each `term` strip of a small device straight up into the Metal4 supply band over it: a Metal3 pad and
        Via2 + Via3 columns on the strip (for devices too small for a strap bar)."""
        enc = tech.rule("Vn_c1")
        for st in dev.strips[term]:
            self.rect("Metal3", st.left, st.bottom, st.right, st.top)
            for cut in ("Via2", "Via3"):
                self.via_column(cut, st.center().x, st.bottom + enc, st.top - enc)

    def strap(self, dev: Device, term: str, y1, y2, x1=None, x2=None, layer="Metal3"):
        """Metal3 bar over the device from y1 to y2, with Via2 on every strip of `term` ('S'/'D', 'P'/'N')."""
        strips = dev.strips[term]
        x1 = min(s.left for k in dev.strips for s in dev.strips[k]) if x1 is None else x1
        x2 = max(s.right for k in dev.strips for s in dev.strips[k]) if x2 is None else x2
        bar = self.rect(layer, x1, y1, x2, y2)
        for s in strips:
            ov = s & bar
            if ov.empty() or ov.height() < 0.4:
                raise BuildError(f"{self.name}: strap {dev.name}.{term} at y {y1}..{y2} misses a strip")
            self.via_column("Via2", s.center().x, ov.bottom + tech.rule("Vn_c1"), ov.top - tech.rule("Vn_c1"))
        return bar

    def res(self, name, model, w, l, at, p, n, b, guard=1):
        """A poly resistor from the kit generator, centred at `at`; terminals 'P' (top bar) and 'N' (bottom bar)."""
        if model not in RES_MODELS:
            raise BuildError(f"{self.name}: unknown device '{model}' (resistor models: {', '.join(RES_MODELS)})")
        # bar 0: single contacts on the heads (bar 1 writes contact bars that trip CntB.h1)
        gds = generate_device(model, {"w": w, "l": l, "guard": guard, "bar": 0})
        devcell = self._import_device(gds, f"{self.name}_{name}")
        if model == "rppd":
            # Magic writes rppd without EXTBlock; the kit LVS extracts rppd from PolyRes AND EXTBlock, so without
            # it the resistor vanishes from the netlist. Draw EXTBlock over the resistor poly and its heads,
            # enclosing GatPoly by the kit's Rsil.e value (the rule the kit states for the sister device), and
            # clear of the guard ring: the kit excludes EXTBlock from substrate taps.
            poly = kdb.Region(devcell.begin_shapes_rec(self.li("GatPoly"))).merged()
            enc = int(round(tech.rule("Rsil_e") / DBU))
            devcell.shapes(self.li("EXTBlock")).insert(kdb.Region(poly.bbox()).sized(enc))
        cx, cy = _grid(at[0]), _grid(at[1])
        self.top.insert(kdb.DCellInstArray(devcell.cell_index(), kdb.DTrans(cx, cy)))
        dev = Device(name, model, {"P": p, "N": n, "B": b}, {"w": w, "l": l, "m": 1})
        m2 = sorted((pp.bbox().to_dtype(DBU).moved(cx, cy) for pp in
                     kdb.Region(devcell.begin_shapes_rec(self.li("Metal2"))).merged().each()),
                    key=lambda bx: bx.bottom)
        dev.strips = {"P": [m2[-1]], "N": [m2[0]]}
        m1 = kdb.Region(devcell.begin_shapes_rec(self.li("Metal1"))).merged()
        rings = [pp for pp in m1.each() if pp.holes()]
        if rings:
            ring = max(rings, key=lambda pp: pp.bbox().area())
            dev.ring = ring.bbox().to_dtype(DBU).moved(cx, cy)
            dev.ring_inner = (kdb.Region(ring.bbox()) - kdb.Region(ring)).bbox().to_dtype(DBU).moved(cx, cy)
        dev.box = devcell.dbbox().moved(cx, cy)
        self.devices.append(dev)
        return dev

    def cap(self, name, model, w, l, at, p, n):
        """A MIM capacitor from the kit generator (cap_cmim: w, l of the MIM in um), centred at `at`; terminals 'P'
        (top plate, TopMetal1 over Vmim) and 'N' (bottom plate, Metal5). Returns the Device; its strips are
        {'P': [TopMetal1 box], 'N': [Metal5 box]} so the caller wires the plates out."""
        if model not in CAP_MODELS:
            raise BuildError(f"{self.name}: unknown device '{model}' (capacitor models: {', '.join(CAP_MODELS)})")
        gds = generate_device(model, {"w": w, "l": l})
        devcell = self._import_device(gds, f"{self.name}_{name}")
        cx, cy = _grid(at[0]), _grid(at[1])
        self.top.insert(kdb.DCellInstArray(devcell.cell_index(), kdb.DTrans(cx, cy)))
        dev = Device(name, model, {"P": p, "N": n}, {"w": w, "l": l, "m": 1})
        plate = {t: kdb.Region(devcell.begin_shapes_rec(self.li(layer))).bbox().to_dtype(DBU).moved(cx, cy)
                 for t, layer in (("P", "TopMetal1"), ("N", "Metal5"))}
        dev.strips = {t: [b] for t, b in plate.items()}
        dev.box = devcell.dbbox().moved(cx, cy)
        self.devices.append(dev)
        return dev

    def tap(self, kind: str, x1, y1, x2, y2):
        """A substrate (kind 'p') or well (kind 'n', inside an NWell the caller draws) tie: Activ, implant,
        contacts, Metal1."""
        self.rect("Activ", x1, y1, x2, y2)
        if kind == "p":
            e = tech.rule("pSD_c")
            self.rect("pSD", x1 - e, y1 - e, x2 + e, y2 + e)
        self.rect("Metal1", x1, y1, x2, y2)
        size, sp = tech.rule("Cnt_a"), tech.rule("Cnt_b1")
        enc = tech.rule("Cnt_c")
        box = kdb.DBox(x1 + enc, y1 + enc, x2 - enc, y2 - enc)
        nx = int((box.width() + sp) // (size + sp))
        ny = int((box.height() + sp) // (size + sp))
        x0 = _grid(box.center().x - (nx * size + (nx - 1) * sp) / 2)
        y0 = _grid(box.center().y - (ny * size + (ny - 1) * sp) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = _grid(x0 + i * (size + sp)), _grid(y0 + j * (size + sp))
                self.top.shapes(self.li("Cont")).insert(kdb.DBox(x, y, _grid(x + size), _grid(y + size)))

    # ---- outputs
    def boundary(self):
        self.top.shapes(self.li("prBoundary.boundary")).insert(kdb.DBox(0, 0, self.width, self.t.HEIGHT))


class Instance:
    """A placed subcell: its Cell, placement and port -> net map of the parent."""

    def __init__(self, name, cell: Cell, trans: kdb.DTrans, nets: dict, inst):
        self.name, self.cell, self.trans, self.nets, self.inst = name, cell, trans, nets, inst

    @property
    def box(self) -> kdb.DBox:
        return kdb.DBox(0, 0, self.cell.width, self.cell.t.HEIGHT).transformed(self.trans)

    def pins(self, port: str, layer: str = None) -> list:
        """The subcell's pin boxes of `port` (on `layer`, if given) in the parent's coordinates."""
        out = [box.transformed(self.trans) for net, lay, box, _, _ in self.cell.pins
               if net == port and (layer is None or lay == layer)]
        if not out:
            raise BuildError(f"{self.name} ({self.cell.name}) has no pin {port}" + (f" on {layer}" if layer else ""))
        return out

    def pin(self, port: str, layer: str = "Metal2") -> kdb.DBox:
        return self.pins(port, layer)[0]


# ---------------------------------------------------------------------------------------------- netlists

def _um(v):
    return f"{v:g}u"


def _subcells_in_order(cell: Cell, seen=None) -> list:
    """Every distinct subcell below `cell`, leaves first (each subcircuit is defined before it is called)."""
    seen = {} if seen is None else seen
    for ins in cell.instances:
        if ins.cell.name not in seen:
            _subcells_in_order(ins.cell, seen)
            seen[ins.cell.name] = ins.cell
    return list(seen.values())


def _netlist(cell: Cell, style: str) -> str:
    """One device list, two spellings: 'cdl' (M/R elements, for the kit's KLayout LVS) and 'spice' (X calls of
    the kit's device subcircuits, for netgen and ngspice). W is the total width in both.
    A cell of cells is hierarchical: one subcircuit per placed subcell, then the top with an X call per instance
    (subcircuit calls; devices stay M/R elements in the CDL)."""
    subs = _subcells_in_order(cell)
    if subs:
        body = "\n".join(_netlist_one(s, style) for s in subs)
        return body + "\n" + _netlist_one(cell, style)
    return _netlist_one(cell, style)


def _netlist_one(cell: Cell, style: str) -> str:
    cdl = style == "cdl"
    lines = [f"* {cell.name}: reference netlist written by asdrvck build from {getattr(cell, 'source', None) or f'cells/{cell.name}.py'}",
             f"{'.SUBCKT' if cdl else '.subckt'} {cell.name} {' '.join(cell.ports)}"]
    x = "" if cdl else "X"
    for ins in cell.instances:
        lines.append(f"X{ins.name} {' '.join(ins.nets[p] for p in ins.cell.ports)} {ins.cell.name}")
    for d in cell.devices:
        n, p = d.nets, d.params
        if d.model in MOS_MODELS:
            w, l = ("W", "L") if cdl else ("w", "l")
            lines.append(f"{x}M{d.name} {n['D']} {n['G']} {n['S']} {n['B']} {d.model} {w}={_um(p['W'])} "
                         f"{l}={_um(p['L'])} ng={p['ng']} m=1")
        elif d.model in ESD_MODELS:
            # kit symbol order vdd pad vss (libs.tech/xschem/sg13g2_pr/diodev*.sym: lvs_format "D@name @pinlist
            # @model m=@m", format "@spiceprefix@name ..." with spiceprefix X)
            lines.append(f"{'' if cdl else 'X'}D{d.name} {n['VDD']} {n['PAD']} {n['VSS']} {d.model} m=1")
        elif d.model in CAP_MODELS:
            lines.append(f"{x}C{d.name} {n['P']} {n['N']} {d.model} w={_um(p['w'])} l={_um(p['l'])} m=1")
        else:
            lines.append(f"{x}R{d.name} {n['P']} {n['N']} {n['B']} {d.model} w={_um(p['w'])} l={_um(p['l'])} m=1"
                         + ("" if cdl else " b=0"))
    lines += [".ENDS" if cdl else ".ends", ""]
    return "\n".join(lines)


def cdl_netlist(cell: Cell) -> str:
    return _netlist(cell, "cdl")


def spice_netlist(cell: Cell) -> str:
    return _netlist(cell, "spice")


def _cut_obs(drawn: kdb.Region, cut: str) -> kdb.Region:
    """The OBS of a cut layer: every drawn cut, the gaps inside an array closed (one rectangle per array).

    A gap is closed when it is at most the tech LEF's largest SPACING of the layer (the array spacing: Via1..Via4
    0.29, TopVia1 0.42, TopVia2 1.06): a router's own cut in such a gap would need the cut width plus twice the
    spacing, so the closed gaps hide no legal via position. The closing (grow, merge, shrink) keeps every cut."""
    if drawn.is_empty():
        return drawn
    d = int(round(_cut_array_gap(cut) / DBU)) // 2
    return (drawn.sized(d).merged().sized(-d) | drawn).merged()


def _cut_array_gap(cut: str) -> float:
    """The largest SPACING of cut layer `cut` in the kit's tech LEF (the spacing of a cut array)."""
    return max(_cut_spacings(cut))


@functools.lru_cache(None)
def _cut_spacings(cut: str) -> tuple:
    """Every SPACING value of cut layer `cut` in the kit's tech LEF (plain and ADJACENTCUTS), in file order."""
    text = re.sub(r"#[^\n]*", "", tech.kit_path(tech.TECH_LEF).read_text())
    m = re.search(rf"^\s*LAYER\s+{cut}\s*\n(.*?)^\s*END\s+{cut}\b", text, re.M | re.S)
    if m is None or "CUT" not in re.findall(r"\bTYPE\s+(\w+)", m.group(1)):
        raise BuildError(f"the tech LEF has no cut layer {cut}")
    spacings = tuple(float(v) for v in re.findall(r"\bSPACING\s+([\d.]+)", m.group(1)))
    if not spacings:
        raise BuildError(f"the tech LEF gives no SPACING for cut layer {cut}")
    return spacings


def lef_text(cell: Cell) -> str:
    """MACRO CLASS BLOCK with SIZE from the template, pins as drawn, OBS for all other metal and every cut."""
    W, H = cell.width, cell.t.HEIGHT
    cls, sym, site = getattr(cell.t, 'LEF_CLASS', 'BLOCK'), "X Y", getattr(cell.t, "SITE", None)
    if cell.pad_nets:                          # a pad-ring IO cell: as the kit's signal pads
        dirs = set(cell.pad_nets.values())
        cls = f"PAD {dirs.pop() if len(dirs) == 1 else 'INOUT'}"
        sym = cell.t.PAD_SYMMETRY
    elif getattr(cell.t, "LEF_CLASS", None) is None:
        site = None                            # a pad-pitch block without pad pins: no SITE
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {cell.name}",
           f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {W:g} BY {H:g} ;", f"  SYMMETRY {sym} ;"]
    if site:
        out.append(f"  SITE {site} ;")
    by_net = {}
    for net, layer, box, direction, use in cell.pins:
        by_net.setdefault(net, (direction, use, []))[2].append((layer, box))
    pin_regions = {}
    for net, (direction, use, shapes) in by_net.items():
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer, box in shapes:
            out += ["    PORT", f"      LAYER {layer} ;",
                    f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;", "    END"]
            pin_regions.setdefault(layer, kdb.Region()).insert(box.to_itype(DBU))
        out.append(f"  END {net}")
    out.append("  OBS")
    for layer in METAL_STACK:
        drawn = kdb.Region(cell.top.begin_shapes_rec(cell.li(layer))).merged()
        if layer in METALS:
            obs = drawn - pin_regions.get(layer, kdb.Region())
        else:
            obs = _cut_obs(drawn, layer)
        if obs.is_empty():
            continue
        out.append(f"    LAYER {layer} ;")
        # rectangles, not bounding boxes: a ring's box would hide the free area inside it
        for p in obs.merged().decompose_trapezoids_to_region().each():
            b = p.bbox().to_dtype(DBU)
            out.append(f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;")
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------------------------- entry point

def load_cell_file(path: Path):
    if not path.is_file():
        raise InputError(f"cell file {path} not found")
    cells_dir = str(path.resolve().parent)
    if cells_dir not in sys.path:
        sys.path.insert(0, cells_dir)
    spec = importlib.util.spec_from_file_location(f"asdrvck_cell_{path.stem}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:  # the cell file is user code: report where it broke, in one line
        tb = traceback.extract_tb(e.__traceback__)
        where = next((f"{Path(f.filename).name}:{f.lineno}" for f in reversed(tb) if f.filename == str(path)),
                     path.name)
        raise BuildError(f"{where}: {type(e).__name__}: {e}") from None
    if not hasattr(mod, "define"):
        raise BuildError(f"{path}: a cell file must define define(c)")
    return mod


def _make_cell(name: str, template, define, cells_dir, path: Path = None, lane_slot: bool = False,
               pad_nets: dict = None) -> Cell:
    """A Cell of the template, drawn by `define` (a cell file's define(c)), with its boundary."""
    cell = Cell(name, template)
    cell.lane_slot = lane_slot
    cell.pad_nets = dict(pad_nets or {})
    bad = {n: d for n, d in cell.pad_nets.items() if d not in ("INPUT", "OUTPUT", "INOUT")}
    if bad:
        raise BuildError(f"{name}: PAD_NETS directions must be INPUT, OUTPUT or INOUT: {bad}")
    cell.cells_dir = cells_dir
    if path is None:
        # a subcell drawn by a function of another cell file (e.g. vm_fb in cells/vm_driver.py)
        f = getattr(getattr(define, "func", define), "__code__", None)
        cell.source = f"cells/{Path(f.co_filename).name} ({getattr(define, 'func', define).__name__})" if f else None
    try:
        define(cell)
    except (BuildError, InputError, tech.KitError):
        raise
    except Exception as e:
        tb = traceback.extract_tb(e.__traceback__)
        src = Path(path or getattr(define, "__code__", None) and define.__code__.co_filename or name)
        where = next((f"{Path(f.filename).name}:{f.lineno}" for f in reversed(tb)
                      if Path(f.filename).resolve() == src.resolve()), src.name)
        raise BuildError(f"{where}: {type(e).__name__}: {e}") from None
    missing = sorted(set(cell.pad_nets) - {n for n, _ in cell.pad_pins})
    if missing:
        raise BuildError(f"{name}: PAD_NETS {', '.join(missing)} without a pad pin (c.pad_pin(net, slot))")
    slots = [s for _, s in cell.pad_pins]
    if len(slots) != len(set(slots)):
        raise BuildError(f"{name}: two pad pins in one 80 um slot: {cell.pad_pins}")
    if cell.pad_nets and abs(cell.width - round(cell.width)) > 1e-9:
        raise BuildError(f"{name}: a pad cell's width must be a whole number of um, not {cell.width:g}")
    cell.boundary()
    return cell


def build(path, out_dir="build") -> dict:
    """Build one cell file; returns {'gds':…, 'lef':…, 'cdl':…, 'spice':…}. Nothing is left half-written."""
    path = Path(path)
    mod = load_cell_file(path)
    if getattr(mod, "TEMPLATE", "pad") == "core":
        import _template_core as template  # core-row cells (cells/_template_core.py)
    else:
        import template  # the template beside the cell file
    cell = _make_cell(path.stem, template, mod.define, path.parent, path, pad_nets=getattr(mod, "PAD_NETS", None))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    results = {}
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=f".{cell.name}-") as tmp:
        tmp = Path(tmp)
        cell.layout.write(str(tmp / f"{cell.name}.gds"))
        (tmp / f"{cell.name}.lef").write_text(lef_text(cell))
        (tmp / f"{cell.name}.cdl").write_text(cdl_netlist(cell))
        (tmp / f"{cell.name}.spice").write_text(spice_netlist(cell))
        for ext in ("gds", "lef", "cdl", "spice"):
            dst = out_dir / f"{cell.name}.{ext}"
            os.replace(tmp / f"{cell.name}.{ext}", dst)
            results[ext] = dst
    return results


def add_arguments(p):
    p.add_argument("cell_file", nargs="+", help="cells/<cell>.py")
    p.add_argument("-o", "--out-dir", default="build")


def run(args) -> int:
    for f in args.cell_file:
        p = Path(f)
        if p.is_dir():
            print(f"asdrvck build: error: {f} is a directory, not a cell file (give cells/<cell>.py)", file=sys.stderr)
            return 2
        if not p.is_file():
            print(f"asdrvck build: error: cell file {f} not found", file=sys.stderr)
            return 2
    out = Path(args.out_dir)
    anc = out
    while not anc.exists() and anc != anc.parent:
        anc = anc.parent
    if not anc.is_dir() or (out.exists() and not out.is_dir()):
        bad = out if out.exists() else anc
        print(f"asdrvck build: error: cannot write to {out}: {bad} is not a directory", file=sys.stderr)
        return 2
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        print(f"asdrvck build: error: cannot write to {out}: {e.strerror}", file=sys.stderr)
        return 2
    for f in args.cell_file:
        try:
            res = build(f, args.out_dir)
        except BuildError as e:
            print(f"asdrvck build: error: {e}", file=sys.stderr)
            return 2
        print(f"built {res['gds']} {res['lef']} {res['cdl']} {res['spice']}")
    return 0
