"""Device and net extraction shared by the QA decks.

Mirrors the kit's KLayout LVS deck (libs.tech/klayout/tech/lvs/rule_decks: layers_definitions,
general_derivations/connections, mos_derivations/extraction, res_derivations/extraction) for

* sg13_lv_nmos / sg13_lv_pmos / sg13_hv_nmos / sg13_hv_pmos: GatPoly AND Activ, not under a resistor
  marker; p-type where Activ is under pSD; hv where the gate is under ThickGateOx; excluded under the
  kit's mos_exclude layers (SalBlock, PolyRes, EXTBlock, RES, nSD, Recog.diode/esd, Substrate, ...);
* rppd: PolyRes AND EXTBlock over GatPoly, with pSD and SalBlock, without nSD;
* rsil: PolyRes AND EXTBlock AND RES over GatPoly, without pSD/SalBlock/nSD;

and the kit's connectivity: pwell/ptap, NWell/ntap, Activ (source/drain, taps) and GatPoly -Cont- Metal1
-Via1- Metal2 ... -TopVia2- TopMetal2, net names from the `.text` (datatype 25) labels, as the kit does,
plus (optionally, default on) texts drawn on the `.pin` purposes.

Extraction runs in deep (hierarchical) mode; the result is flattened here into plain Python objects:

    nl = extract("x.gds", "cell")
    nl.devices  -> [Device(name, type, W, L, nf, terminals={'S','G','D','B'} or {'A','B'} -> net name, bbox)]
    nl.nets     -> {name: Net(name, names, labelled, ...)};  nl.nets[name].shapes('Metal1') -> Region (dbu)

W is the total width (sum over parallel fingers), L per finger, nf the number of parallel gates that share
gate, source/drain and bulk nets inside one cell instance (the kit's LVS combines them the same way).
Units are µm. Device bounding boxes are DBox in the top cell's coordinates.
"""
from __future__ import annotations

import os
from pathlib import Path
from dataclasses import dataclass, field

import klayout.db as kdb

from .markers import InputError, load_layout
from .tech import KitError, layer

MOS_TYPES = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
RES_TYPES = ("rppd", "rsil")
HV_TYPES = ("sg13_hv_nmos", "sg13_hv_pmos")
# sheet resistances (Ω/sq) for the R parameter only (see toolchain notes: rppd ~260, rsil ~7)
_RSH = {"rppd": 260.0, "rsil": 7.0}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ROUTING = ("GatPoly",) + METALS  # layers a net's shapes are reported on


@dataclass
class Device:
    name: str
    type: str
    W: float
    L: float
    nf: int
    terminals: dict
    bbox: kdb.DBox
    params: dict = field(default_factory=dict)
    gate_dir: str = ""  # 'V' gate stripes run vertically, 'H' horizontally ('' for resistors)
    path: str = ""      # instance path of the cell holding the device ('' = top)
    gates: list = field(default_factory=list)  # one DBox per finger: the channel (MOS) or the body (resistor)
    finger_W: list = field(default_factory=list)  # W of each finger (parallel to `gates`), µm

    @property
    def is_hv(self) -> bool:
        return self.type in HV_TYPES

    @property
    def channel_terminals(self):
        return ("S", "D") if self.type in MOS_TYPES else ("A", "B")


class Net:
    """One net of the flattened top cell. `names` are all labels on it (top level first)."""

    def __init__(self, nl, name, names, labelled):
        self._nl = nl
        self.name = name
        self.names = names
        self.labelled = labelled
        self._parts = []  # (klayout Net, DCplxTrans in µm)
        self._cache = {}

    def shapes(self, layer_name: str, merged: bool = True) -> kdb.Region:
        """Flat Region (dbu, top-cell coordinates) of this net on a layer of `Netlist.layers` ('Metal1',
        'GatPoly', 'Cont', 'Via1', 'nsd_fet', ...); merged, or (merged=False) the shapes as drawn/derived,
        e.g. to count via cuts."""
        key = (layer_name, merged)
        if key not in self._cache:
            if merged:
                self._cache[key] = self.shapes(layer_name, False).merged()
            else:
                lay = self._nl.layers.get(layer_name)
                r = kdb.Region()
                if lay is not None:
                    dbu = self._nl.dbu
                    for knet, t in self._parts:
                        it = kdb.VCplxTrans(1 / dbu) * t * kdb.CplxTrans(dbu)
                        r.insert(self._nl.l2n.shapes_of_net(knet, lay, False, it))
                self._cache[key] = r
        return self._cache[key]

    def __repr__(self):
        return f"Net({self.name!r})"


@dataclass
class Netlist:
    layout: kdb.Layout
    cell: kdb.Cell
    devices: list
    nets: dict
    l2n: kdb.LayoutToNetlist
    _conductors: dict
    layers: dict = field(default_factory=dict)  # name -> deep Region of the extraction (conductors, cuts, diffusions)
    _by_part: dict = field(default_factory=dict)  # (instance path, circuit name, cluster id) -> Net

    @property
    def dbu(self):
        return self.layout.dbu

    def net_at(self, layer_name: str, point: kdb.Point):
        """The flat Net with a shape on `layer_name` (a key of `layers`) at `point` (dbu, top cell), or None."""
        lay = self.layers.get(layer_name)
        if lay is None:
            return None
        path = []
        knet = self.l2n.probe_net(lay, point, path)
        if knet is None:
            return None
        p = ""
        for sc in path:
            p += (sc.name or f"{sc.circuit_ref().name}#{sc.id()}") + "/"
        return self._by_part.get((p, knet.circuit().name, knet.cluster_id))

    def net(self, name: str):
        """Net by label (case-sensitive first, then case-insensitive); None if absent."""
        if name in self.nets:
            return self.nets[name]
        for n in self.nets.values():
            if name in n.names:
                return n
        low = name.lower()
        for n in self.nets.values():
            if any(x.lower() == low for x in n.names):
                return n
        return None


def _li(layout, name):
    """Layer index of a kit layer in `layout`, None if the layout has no such layer."""
    try:
        ln, dt = layer(name)
    except KitError:
        return None
    return layout.find_layer(ln, dt)


_CACHE: dict = {}


def extract(layout_or_path, cell=None, pin_labels: bool = True, threads: int | None = None,
            netlist: Netlist | None = None) -> Netlist:
    """Extract devices and nets of `cell` (default: the single top cell) of a layout or GDS/OASIS file.

    Results for files are cached per process (path, size, mtime, cell), so several decks share one extraction.
    For a Layout object, extract once and hand the result to each deck (their `netlist=` argument): `netlist`,
    if given, is returned as is after checking it is of `cell` (and of the same Layout object).
    """
    if netlist is not None:
        if cell and netlist.cell.name != cell:
            raise InputError(f"the netlist given is of cell '{netlist.cell.name}', not '{cell}'")
        if isinstance(layout_or_path, kdb.Layout) and layout_or_path is not netlist.layout:
            raise InputError("the netlist given was extracted from another layout")
        return netlist
    key = None
    if not isinstance(layout_or_path, kdb.Layout):
        p = Path(layout_or_path)
        if p.is_file():
            st = p.stat()
            key = (str(p.resolve()), st.st_size, st.st_mtime_ns, cell, pin_labels)
            if key in _CACHE:
                return _CACHE[key]
    nl = _extract_new(layout_or_path, cell, pin_labels, threads)
    if key is not None:
        if len(_CACHE) >= 4:
            _CACHE.pop(next(iter(_CACHE)))
        _CACHE[key] = nl
    return nl


def _extract_new(layout_or_path, cell, pin_labels, threads) -> Netlist:
    ly, top = load_layout(layout_or_path, cell)

    it = kdb.RecursiveShapeIterator(ly, top, [])
    l2n = kdb.LayoutToNetlist(it)
    l2n.threads = threads or min(4, len(os.sched_getaffinity(0)))
    # the kit's `CHIP = extent('*')`: the top cell's box on a scratch layer (removed again below)
    tmp_li = ly.insert_layer(kdb.LayerInfo())
    top.shapes(tmp_li).insert(top.bbox().enlarged(1000))
    try:
        return _extract(ly, top, l2n, tmp_li, pin_labels)
    finally:
        ly.delete_layer(tmp_li)


def _extract(ly, top, l2n, tmp_li, pin_labels):
    empty = None
    chip = l2n.make_polygon_layer(tmp_li)

    def get(*names):
        """Polygons of one or more kit layers (joined), as a deep region."""
        nonlocal empty
        regs = []
        for n in names:
            li = _li(ly, n)
            if li is not None:
                regs.append(l2n.make_polygon_layer(li))
        if not regs:
            if empty is None:
                empty = chip - chip  # an empty deep region in the same store
            return empty
        r = regs[0]
        for x in regs[1:]:
            r = r + x
        return r

    def texts(name):
        li = _li(ly, name)
        return None if li is None else l2n.make_text_layer(li)

    activ = get("Activ", "Activ.filler")
    gatpoly = get("GatPoly", "GatPoly.filler")
    cont = get("Cont")
    nsd_drw, nsd_block, psd = get("nSD"), get("nSD.block"), get("pSD")
    nwell = get("NWell")
    thickox = get("ThickGateOx")
    pwell_block = get("PWell.block")
    polyres, extblock, res_drw, salblock = get("PolyRes"), get("EXTBlock"), get("RES"), get("SalBlock")
    nbulay = get("nBuLay")
    substrate = get("Substrate")
    recog_diode, recog_esd = get("Recog.diode"), get("Recog.esd")
    misc_exclude = get("TRANS", "EmWind", "EmWiHV", "IND", "IND.pin", "Activ.mask")

    # general_derivations
    nm = max(1, round(0.001 / ly.dbu))
    pwell = chip - pwell_block - nwell
    nwell_holes = nwell.holes() - nwell
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    res_mk = polyres + res_drw
    poly_con = gatpoly - res_mk
    tgate = (gatpoly & activ) - res_mk
    ngate, pgate = nactiv & tgate, pactiv & tgate
    nsd_fet = nactiv & ((nactiv - nwell).interacting(ngate) - ngate).not_interacting(res_mk)
    psd_fet = pactiv & ((pactiv & nwell).interacting(pgate) - pgate).not_interacting(res_mk)
    ntap = (nactiv & nwell) - recog_diode - gatpoly
    ptap = (pactiv & pwell) - recog_diode - gatpoly
    nsd_sal, psd_sal = nsd_fet - salblock, psd_fet - salblock
    ntap_sal, ptap_sal = ntap - salblock, ptap - salblock
    nsd_ptap_abutt = (nsd_sal.edges() & ptap_sal.edges()).extended(0, 0, nm, nm, False)
    psd_ntap_abutt = (psd_sal.edges() & ntap_sal.edges()).extended(0, 0, nm, nm, False)

    # mos_derivations (rf-MOS markers are not recognised: their gates are excluded like the kit's)
    mos_exclude = (pwell_block + nsd_drw + salblock + polyres + extblock + res_drw + recog_diode
                   + recog_esd + substrate + nsd_block + misc_exclude)
    rfnmos_exc = nwell + psd + mos_exclude
    rfpmos_exc = pwell + nwell_holes + mos_exclude
    ngate_lv = (ngate - thickox) - rfnmos_exc
    ngate_hv = (ngate & thickox) - rfnmos_exc
    pgate_lv = (pgate - thickox) - rfpmos_exc
    pgate_hv = (pgate & thickox) - rfpmos_exc

    # res_derivations
    polyres_exclude = activ + pwell_block + nsd_block + nbulay + thickox + recog_diode + recog_esd \
        + substrate + misc_exclude
    polyres_mk = (polyres & extblock).interacting(gatpoly) - polyres_exclude
    rppd_res = ((polyres_mk & psd) & salblock) - nsd_block - nsd_drw
    rsil_res = (polyres_mk & res_drw) - (psd + salblock + nsd_drw + nsd_block)

    # conducting layers
    cond = {"GatPoly": poly_con}
    vias = {}
    for m in METALS:
        r = get(m, m + ".filler") - get(m + ".slit") - get(m + ".res")
        if m.startswith("TopMetal"):
            r = r - get("IND")
        cond[m] = r
    for v in VIAS:
        vias[v] = get(v)
    if _li(ly, "MIM") is not None:  # cap_derivations: topvia1_n_cap
        vias["TopVia1"] = vias["TopVia1"] - ((get("Vmim") + vias["TopVia1"]) & get("MIM"))

    regs = dict(pwell=pwell, nwell=nwell, ntap=ntap, ptap=ptap, cont=cont, nsd_fet=nsd_fet, psd_fet=psd_fet,
                nsd_ptap_abutt=nsd_ptap_abutt, psd_ntap_abutt=psd_ntap_abutt,
                ngate_lv=ngate_lv, ngate_hv=ngate_hv, pgate_lv=pgate_lv, pgate_hv=pgate_hv,
                rppd_res=rppd_res, rsil_res=rsil_res)
    for k, v in cond.items():
        regs["c_" + k] = v
    for k, v in vias.items():
        regs["v_" + k] = v
    seen = set()
    for k, v in regs.items():
        if id(v) not in seen:
            seen.add(id(v))
            try:
                l2n.register(v, k)
            except RuntimeError:  # already registered (a plain input layer)
                pass

    # devices (mos_extraction, res_extraction)
    for t, sd, g, w in (("sg13_lv_nmos", nsd_fet, ngate_lv, pwell), ("sg13_hv_nmos", nsd_fet, ngate_hv, pwell),
                        ("sg13_lv_pmos", psd_fet, pgate_lv, nwell), ("sg13_hv_pmos", psd_fet, pgate_hv, nwell)):
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(t),
                            {"SD": sd, "G": g, "tS": sd, "tD": sd, "tG": poly_con, "W": w, "tB": w})
    for t, body in (("rsil", rsil_res), ("rppd", rppd_res)):
        l2n.extract_devices(kdb.DeviceExtractorResistor(t, _RSH[t]), {"R": body, "C": poly_con})

    # general_connections (the DSL's connect() is intra- and inter-layer; the API needs both)
    for r in (pwell, nwell, ntap, ptap, nsd_fet, psd_fet, nsd_ptap_abutt, psd_ntap_abutt,
              *cond.values(), *vias.values()):
        l2n.connect(r)
    for a, b in ((pwell, ptap), (nwell, ntap), (ntap, cont), (ptap, cont), (poly_con, cont),
                 (nsd_fet, cont), (psd_fet, cont), (cont, cond["Metal1"]),
                 (nsd_fet, nsd_ptap_abutt), (nsd_ptap_abutt, ptap),
                 (psd_fet, psd_ntap_abutt), (psd_ntap_abutt, ntap)):
        l2n.connect(a, b)
    for m, v, m2 in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(cond[m], vias[v])
        l2n.connect(vias[v], cond[m2])
    for base in ("NWell",) + METALS:
        target = nwell if base == "NWell" else cond[base]
        for purpose in (".text", ".pin") if pin_labels else (".text",):
            t = texts(base + purpose)
            if t is not None:
                l2n.connect(target, t)

    l2n.extract_netlist()
    conductors = dict(cond)
    conductors["NWell"] = nwell
    layers = dict(conductors)
    layers.update(vias)
    layers.update(Cont=cont, pwell=pwell, nsd_fet=nsd_fet, psd_fet=psd_fet, ntap=ntap, ptap=ptap)
    return _flatten(ly, top, l2n, conductors, layers)


class _UF:
    def __init__(self):
        self.p = []

    def new(self):
        self.p.append(len(self.p))
        return len(self.p) - 1

    def find(self, a):
        p = self.p
        while p[a] != a:
            p[a] = p[p[a]]
            a = p[a]
        return a

    def union(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.p[max(a, b)] = min(a, b)


def _flatten(ly, top, l2n, conductors, layers) -> Netlist:
    knl = l2n.netlist()
    topc = knl.circuit_by_name(top.name)
    dbu = ly.dbu
    uf = _UF()
    net_info = []  # flat id -> list of (depth, path, knet, DCplxTrans in µm)
    raw_devs = []  # (path, kdev, DCplxTrans, {term: flat id})

    def flat_id(netmap, knet, depth, path, trans):
        key = knet.cluster_id
        if key not in netmap:
            netmap[key] = uf.new()
            net_info.append([])
        fid = netmap[key]
        net_info[fid].append((depth, path, knet, trans))
        return fid

    def walk(circ, trans: kdb.DCplxTrans, path, depth, outer):
        # outer: cluster_id -> flat id for nets of this circuit connected from above
        netmap = dict(outer)
        for knet in circ.each_net():
            if knet.cluster_id in netmap:
                net_info[netmap[knet.cluster_id]].append((depth, path, knet, trans))
            else:
                flat_id(netmap, knet, depth, path, trans)
        for dev in circ.each_device():
            terms = {}
            for td in dev.device_class().terminal_definitions():
                kn = dev.net_for_terminal(td.id())
                terms[td.name] = None if kn is None else netmap[kn.cluster_id]
            raw_devs.append((path, dev, trans, terms))
        for sc in circ.each_subcircuit():
            inner = sc.circuit_ref()
            sub_outer = {}
            for pin in inner.each_pin():
                on = sc.net_for_pin(pin.id())
                inn = inner.net_for_pin(pin.id())
                if on is None or inn is None:
                    continue
                fid = netmap[on.cluster_id]
                if inn.cluster_id in sub_outer:
                    uf.union(sub_outer[inn.cluster_id], fid)
                else:
                    sub_outer[inn.cluster_id] = fid
            t = trans * sc.trans
            name = sc.name or f"{inner.name}#{sc.id()}"
            walk(inner, t, f"{path}{name}/", depth + 1, sub_outer)

    walk(topc, kdb.DCplxTrans(), "", 0, {})

    # merge flat ids, then name the nets
    groups = {}
    for fid in range(len(net_info)):
        groups.setdefault(uf.find(fid), []).extend(net_info[fid])
    nl = Netlist(ly, top, [], {}, l2n, conductors, layers)
    root_net = {}
    used = set()
    for root, parts in groups.items():
        parts.sort(key=lambda p: p[0])
        top_names, inner_names = [], []
        for depth, path, knet, _t in parts:
            if knet.name:
                for n in knet.name.split(","):
                    (top_names if depth == 0 else inner_names).append((path + n) if depth else n)
        names = list(dict.fromkeys(top_names + inner_names))
        if names:
            name = names[0]
        else:
            depth, path, knet, _t = parts[0]
            name = path + knet.expanded_name()
        if name in used:
            name = f"{name}#{root}"
        used.add(name)
        net = Net(nl, name, names, bool(top_names))
        net._parts = [(knet, t) for _d, _p, knet, t in parts]
        for _d, p, knet, _t in parts:
            nl._by_part[(p, knet.circuit().name, knet.cluster_id)] = net
        nl.nets[name] = net
        root_net[root] = net

    # devices: combine parallel fingers inside one cell instance
    ily = l2n.internal_layout()
    gate_li = l2n.layer_of(conductors["GatPoly"])
    combined = {}
    order = []
    for path, dev, trans, terms in raw_devs:
        cls = dev.device_class().name
        tn = {k: (None if v is None else root_net[uf.find(v)].name) for k, v in terms.items()}
        acell = ily.cell(dev.device_abstract.cell_index())
        t = trans * dev.trans
        box = t * acell.dbbox()
        params = {p.name: dev.parameter(p.name) for p in dev.device_class().parameter_definitions()}
        if cls in MOS_TYPES:
            W, L = dev.parameter("W"), dev.parameter("L")
        else:  # the resistor extractor gives R, A, P: recover W and L of the (rectangular) body
            A, R = dev.parameter("A"), dev.parameter("R")
            W = (A * _RSH[cls] / R) ** 0.5 if R > 0 else 0.0
            L = A / W if W > 0 else 0.0
            params.update(W=W, L=L)
        g = t * acell.dbbox_per_layer(gate_li) if cls in MOS_TYPES else box
        if cls in MOS_TYPES:
            gd = "V" if abs(g.height() - W) <= abs(g.width() - W) else "H"
            key = (path, cls, round(L, 4), frozenset((tn.get("S"), tn.get("D"))), tn.get("G"), tn.get("B"), gd)
            prefix = "M"
        else:
            gd = ""
            key = (path, cls, id(dev))
            prefix = "R"
        if key in combined:
            d = combined[key]
            d.W += W
            d.nf += 1
            d.bbox += box
            d.gates.append(g)
            d.finger_W.append(W)
            d.params["W"] = d.W
        else:
            d = Device(f"{path}{prefix}{dev.id()}", cls, W, L, 1, tn, box, params, gd, path, [g], [W])
            combined[key] = d
            order.append(d)
    for d in order:
        d.W = round(d.W, 6)
        d.L = round(d.L, 6)
    nl.devices = order
    return nl
