"""Shared placement of the voltage-mode lanes (cells/vm_driver.py, cells/hybrid_tx.py): the two halves of error
amplifiers and output slice, and the lane pins drawn over the subcells' own pin risers."""

VA = {"A": "INP", "B": "INN"}          # the input node V_A of each half is the lane input


def place_halves(c, halves):
    """Place vm_ea_p, vm_ea and vm_slice of each half. halves = ((half, first slot, mirrored), ...): the P half
    left to right (A_P, A_N, slice), a mirrored half right to left (slice, A_N, A_P). Returns {'eap_A': Instance,
    'ean_A': ..., 'slice_A': ..., ...}."""
    W = c.t.WIDTH
    I = {}
    for h, s0, mirror in halves:
        order = ("eap", "ean", "slice") if not mirror else ("slice", "ean", "eap")
        for k, what in enumerate(order):
            x = (s0 + k) * W
            if what == "eap":
                I[f"eap_{h}"] = c.place("vm_ea_p", x, mirror=mirror, name=f"EAP_{h}",
                                        nets={"VA": VA[h], "VC": "VC", "GP": f"GP_{h}", "VBN": f"VBN_{h}"})
            elif what == "ean":
                I[f"ean_{h}"] = c.place("vm_ea", x, mirror=mirror, name=f"EAN_{h}",
                                        nets={"VA": VA[h], "VC": "VC", "GN": f"GN_{h}", "VBP": f"VBP_{h}"})
            else:
                I[f"slice_{h}"] = c.place("vm_slice", x, mirror=mirror, name=f"SL_{h}",
                                          nets={"OUT": f"OUT_{h}", "GP": f"GP_{h}", "GN": f"GN_{h}"})
    return I


def pin_on(c, net, ins, port, direction="INOUT"):
    """A lane pin on a subcell's Metal2 pin riser, on the Metal2 track inside it."""
    b = ins.pin(port, "Metal2")
    x = c.t.m2_track_x(b.center().x)
    hw = min(0.5, b.right - x, x - b.left)
    return c.pin(net, "Metal2", x - hw, b.bottom, x + hw, b.top, direction=direction)


def bias_pins(c, I):
    """The error amplifiers' own TopMetal2 bias straps as lane pins VBP_A/VBN_A/VBP_B/VBN_B."""
    for h in "AB":
        for port, ins in (("VBP", I[f"ean_{h}"]), ("VBN", I[f"eap_{h}"])):
            b = ins.pin(port, "TopMetal2")
            c.pin(f"{port}_{h}", "TopMetal2", b.left, b.bottom, b.right, b.top, direction="INPUT", use="ANALOG")
