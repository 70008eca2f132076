"""Shared layout of the two series-termination cells (rppd and rsil): P half on the left, N half its mirror image.

Pins on Metal2 tracks: DP/DN from the driver on the core edge (top), PADP/PADN to the pads on the pad edge (y 0),
where a lane's bond-pad slot meets them; the PADP/PADN trunks also run up to the core edge for hybrid_tx. Not pad cells (no CLASS PAD, no pad pin, no ESD of their own): a termination
has two pad nets in one 80 um slot and sits in a lane between the driver and the pads, so in vm_driver the pad pins
and the kit ESD of PADP/PADN are in the two pad slots beside it (pad_slot below: one bond pad each, bridged to the
trunks along the pad edge). Stand-alone they are lane slots, built to be placed. The resistor length
follows from the kit's own model values (sheet resistance in cornerRES.lib res_typ, end resistance rzspec and
width correction in resistors_mod.lib), so that the drawn resistor plus the cell's own wiring is R_OHM at the typical
corner: the device is drawn to R_OHM - ROUTE_OHM, where ROUTE_OHM is the Metal1/Via1/Metal2 resistance from the pin
to the resistor's contacts, measured per cell on the Magic R+C extraction (sim/rterm_r.spice; cell files).

Which extractor is right about the heads (measured, reports/pex.md "Resistor heads"): the kit model's end resistance
rz = rzspec/w already holds the head and its contacts (resistors_mod.lib; only the contact share rqrc = 4.5 ohm*um
is meant to come from a layout extractor: `postsim=1` subtracts it). Magic extracts the device with the model and
adds only the metal; klayout-pex RC also adds lateral poly-head resistance from a single-point device terminal,
~8.6 ohm on a bare 18 um rppd that the model already counts. So the cell is sized on the Magic figure.
"""
from asdrvck import tech

# The value a termination is sized to (DP -> pad-edge pin, extracted): the lane's pad must see the line's 50 ohm
# (paper shared/seeds/000_6409ff71bce2458b.txt: ~5 ohm driver + 45 ohm termination = 50 ohm, eq. 8 and the text
# after it). Our lane's closed-loop output resistance at the pad, R_out = Z_pad - R_term, measured on vm_driver's
# Magic R+C extraction (subcell labels stripped) at tt / res_typ / 3.3 V: 3.17 ohm (proof measure 3, `make proof`;
# it holds the pad slot's bridge too). The paper's 5 ohm would leave the pad at 47.4 ohm, outside 50 +/- 5 %.
Z0_OHM = 50.0
R_OUT_LANE = 3.17
R_TERM_OHM = round(Z0_OHM - R_OUT_LANE, 2)

TRUNK_W = 9.0       # Metal2 trunks: 2 mA/um (tech LEF DCCURRENTDENSITY) x 9 um = 18 mA >= 16.5 mA


def resistor_length(model: str, r_ohm: float, w_um: float) -> float:
    rsh = tech.model_param("cornerRES.lib", "res_typ", f"rsh_{model}")
    rz = tech.subckt_param("resistors_mod.lib", model, "rzspec") * 1e6        # ohm*um per contact end
    weff = w_um + _weff_delta(model)
    l = (r_ohm - 2 * rz / w_um) * weff / rsh
    return round(l, 2)          # Magic draws resistor lengths on a 0.01 um grid


def _weff_delta(model):
    """The model's width correction: weff = w + delta (resistors_mod.lib)."""
    import re
    m = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", tech.model_block("resistors_mod.lib", "subckt", model))
    return float(m.group(1)) * 1e6 if m else 0.0


def termination(c, model, r_ohm, w_um, route_ohm=0.0, y_centre=46.0):
    W, H = c.t.WIDTH, c.t.HEIGHT
    c.rails()
    l_um = resistor_length(model, r_ohm - route_ohm, w_um)
    halves = {}
    for side, sign in (("P", -1), ("N", +1)):
        xc = W / 2 + sign * 18.0
        # the generator's guard ring around rsil sits 0.2 um from its EXTBlock (EXTB.c wants 0.31): no ring there
        guard = 0 if model == "rsil" else 1
        r = c.res(f"R{side}", model, w_um, l_um, (xc, y_centre), p=f"D{side}", n=f"PAD{side}", b="VSSIO",
                  guard=guard)
        halves[side] = (r, sign)
    for side, (r, sign) in halves.items():
        top_bar, bot_bar = r.strips["P"][0], r.strips["N"][0]
        xc = r.box.center().x
        # driver side: straight up from the top terminal to the core edge
        pin = c.edge_pin(f"D{side}", xc, TRUNK_W, symmetric=True)
        c.rect("Metal2", pin.left, top_bar.bottom, pin.right, pin.top)
        # the head's Metal2 strip is only ~0.4 um tall: spread the trunk over the whole head so the current reaches
        # every Via1 from above, not along the strip (asdrvck density: 24 Via1 + 0.74 um Metal2 = 11 mA otherwise)
        c.rect("Metal2", top_bar.left, top_bar.bottom, top_bar.right, top_bar.top + TRUNK_W)
        # pad side: down from the bottom terminal, out to a trunk beside the resistor, up to the core edge
        outer = 1.5 if sign < 0 else W - 1.5
        trunk_x = outer + (-sign) * TRUNK_W / 2       # trunk centre, inside the cell
        # the pad-side pin at the pad edge (y 0), where a lane's bond-pad slot meets the trunk (vm_driver's
        # pad_bridges): the termination is sized DP -> this pin, the path the pad sees
        pin2 = c.edge_pin(f"PAD{side}", trunk_x, TRUNK_W, edge="bottom", symmetric=True)
        leg_y2 = bot_bar.top
        leg_y1 = r.box.bottom - 1.0 - TRUNK_W
        c.rect("Metal2", bot_bar.left, leg_y1, bot_bar.right, leg_y2)
        c.rect("Metal2", min(pin2.left, bot_bar.left), leg_y1, max(pin2.right, bot_bar.right), leg_y1 + TRUNK_W)
        # the trunk runs from the pad edge (y 0, the pin, where vm_driver's pad slot bridges to it) up to the core
        # edge, where hybrid_tx meets it (hyb_isrc's X across the slot edge, PADN's Metal3 row in y 150..176)
        c.rect("Metal2", pin2.left, 0.0, pin2.right, c.t.HEIGHT)
        # substrate tie to VSSIO on Metal4: through the generator's guard ring where it draws one (rppd), else a
        # substrate tap of our own beside the resistor (rsil: the generator's ring trips EXTB.c)
        y1, y2 = c.rail_band("VSSIO", "Metal4", 1)
        ty = (y1 + y2) / 2
        if r.ring is not None:
            x1 = r.ring.right if sign < 0 else r.ring.left - 2.5
            c.via_stack("Metal1", "Metal4", x1, ty - 1.5, x1 + 2.5, ty + 1.5)
        else:
            x1 = r.box.right + 1.0 if sign < 0 else r.box.left - 3.0
            c.tap("p", x1, ty - 1.5, x1 + 2.0, ty + 1.5)
            c.via_stack("Metal1", "Metal4", x1, ty - 1.5, x1 + 2.0, ty + 1.5)


BRIDGE_H = 13.0     # Metal2 bridge pad slot -> termination trunk along the pad edge: 2 mA/um x 13 um = 26 mA
BRIDGE_X = 66.0     # ... from this x of the pad slot (clear of the ESD, which ends at x 41) to its edge


def pad_slot(c):
    """One bond-pad slot of a lane (cellname e.g. vm_pad, placed by the lane with Cell.place): the kit-position pad
    pin of net PAD (the lane maps it to PADP / PADN), the kit ESD beside it (Cell.esd: diodevss_4kv + diodevdd_4kv,
    the kit pads' own protection), and Metal2 from the pad pin to the slot's right edge in y 0..BRIDGE_H, where the
    lane bridges it to the termination's trunk in the next slot (place it mirrored for a termination on its left).
    Where its pins come from: PAD from the bond pad (y 0); supplies on the rails; no bias, no core-side pin."""
    W = c.t.WIDTH
    c.rails()
    c.pad_pin("PAD", 0)
    c.esd("PAD", 0)
    c.rect("Metal2", BRIDGE_X, 0.0, W, BRIDGE_H)
