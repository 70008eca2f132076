"""The kit, read in place: layer numbers from sg13g2.lyp, tracks from the tech LEF, pad footprint from the pad LEF."""
from __future__ import annotations

import functools
import os
import xml.etree.ElementTree as ET
from pathlib import Path

from .lef import read_lef


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {root} (set PDK_ROOT)")
    return root


def kit_path(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


LYP = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
PAD_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
PAD_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
PAD_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
NETGEN_SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"


@functools.lru_cache(None)
def layers() -> dict[str, tuple[int, int]]:
    """'Metal1' -> (8, 0), 'Metal1.pin' -> (8, 2), ... from the kit's layer properties file."""
    out = {}
    for props in ET.parse(kit_path(LYP)).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src or "/" not in src:
            continue
        try:
            ln, dt = (int(v) for v in src.split("@")[0].strip().split("/"))
        except ValueError:
            continue
        out[name] = (ln, dt)
        base, _, purpose = name.partition(".")
        if purpose == "drawing":
            out[base] = (ln, dt)
    return out


def layer(name: str) -> tuple[int, int]:
    """Layer/datatype of a kit layer name ('Metal1', 'Metal2.pin', 'prBoundary.boundary')."""
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"unknown layer '{name}' (not in the kit's sg13g2.lyp)") from None


@functools.lru_cache(None)
def tech_lef():
    return read_lef(kit_path(TECH_LEF))


@functools.lru_cache(None)
def pad_lef():
    return read_lef(kit_path(PAD_LEF))


DRC_RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@functools.lru_cache(None)
def _drc_rules() -> dict:
    import json
    return json.loads(kit_path(DRC_RULES_JSON).read_text())["drc_rules"]


def rule(name: str) -> float:
    """A kit DRC rule value in µm, e.g. rule('V1_a') (names as in the kit's rule-deck JSON)."""
    try:
        return float(_drc_rules()[name])
    except KeyError:
        raise KitError(f"unknown DRC rule '{name}' in the kit's {DRC_RULES_JSON}") from None


@functools.lru_cache(None)
def model_block(lib: str, kind: str, name: str) -> str:
    """Text of a `.lib` section (kind 'lib') or `.subckt` (kind 'subckt') in a kit ngspice model file."""
    import re
    text = kit_path(f"libs.tech/ngspice/models/{lib}").read_text()
    end = {"lib": "endl", "subckt": "ends"}[kind]
    m = re.search(rf"^\.{kind}\s+{re.escape(name)}\b(.*?)^\.{end}", text, re.S | re.M | re.I)
    if not m:
        raise KitError(f"{kind} {name} not found in {lib}")
    return m.group(1)


def _number(lib: str, kind: str, block: str, name: str) -> float:
    import re
    p = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", model_block(lib, kind, block))
    if not p:
        raise KitError(f"parameter {name} not found in {lib} {block}")
    return float(p.group(1))


def model_param(lib: str, section: str, name: str) -> float:
    """A .param value from a kit ngspice model library section, e.g. ('cornerRES.lib', 'res_typ', 'rsh_rppd')."""
    return _number(lib, "lib", section, name)


def subckt_param(lib: str, subckt: str, name: str) -> float:
    """A default parameter of a subcircuit in a kit model file, e.g. ('resistors_mod.lib', 'rppd', 'rzspec')."""
    return _number(lib, "subckt", subckt, name)
