"""Voltage-mode driver loop stability (issue 11) on the Magic R+C extracted netlists (asdrvck.pex.extract, extresist;
resistors below 1 ohm shorted by sim/vm_loop.py reduce_rc so the benches finish) of vm_ea + vm_ea_p + vm_slice, tt: sim/vm_loop_stb.spice (Middlebrook double injection) and sim/vm_loop_tran.spice
(lanes with no load, open, 100 ohm floating, 100 ohm centre-tapped), run by sim/vm_loop.py.

Bands (written before the first run, issue 11 acceptance):
- phase margin >= 45 deg on the N loop (A_N + MN), the P loop (A_P + MP) and the whole loop, with every load:
  45 deg keeps a second-order loop's closed-loop peaking below ~1.3 and its step overshoot near 20 % at most;
- step overshoot <= 10 % of the step on every load: the transmitter edge must not ring into the line;
- ripple <= 10 mV peak-to-peak after settling, differential and common mode (no oscillation): the uncompensated
  lane swings ~3 V p-p, a 400 mV step is the signal, 10 mV is far above solver noise.
A bench that cannot fail proves nothing: the same extracted slice with its Miller capacitors removed must show a
phase margin below 45 deg.
"""
import re
import sys
from pathlib import Path

import pytest

from asdrvck.build import build
from conftest import CELLS, ROOT

sys.path.insert(0, str(ROOT / "sim"))
import vm_loop  # noqa: E402
sys.path.insert(0, str(CELLS))
import vm_slice  # noqa: E402

PM_MIN_DEG = 45.0
OVERSHOOT_MAX_PCT = 10.0
RIPPLE_MAX_V = 10e-3


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    b = tmp_path_factory.mktemp("vm_loop")
    for c in vm_loop.CELLS:
        build(CELLS / f"{c}.py", b)
    return b, vm_loop.netlists("magic_rc", b)


@pytest.fixture(scope="module")
def tt(extracted):
    return vm_loop.measure("tt", "magic_rc", extracted[0], extracted[1])


def test_every_loop_and_load_measured(tt):
    assert set(tt["pm"]) == {(lp, ld) for lp in "npw" for ld in ("none", "open", "ct", "rl")}
    assert set(tt["os"]) == set(tt["ripple"]) == {"1", "2", "3", "4"}


@pytest.mark.parametrize("loop", ["n", "p", "w"])
def test_phase_margin(tt, loop):
    pms = {ld: pm for (lp, ld), pm in tt["pm"].items() if lp == loop}
    assert min(pms.values()) >= PM_MIN_DEG, pms


@pytest.mark.parametrize("load", ["1", "2", "3", "4"])
def test_step_overshoot(tt, load):
    assert tt["os"][load] <= OVERSHOOT_MAX_PCT, (vm_loop.LOADS[load], tt["os"][load])


@pytest.mark.parametrize("load", ["1", "2", "3", "4"])
def test_no_oscillation(tt, load):
    assert tt["ripple"][load] <= RIPPLE_MAX_V, (vm_loop.LOADS[load], tt["ripple"][load])


def test_uncompensated_slice_fails(extracted, tmp_path):
    """The extracted vm_slice without its Miller cap_cmim instances: the loop bench must see PM < 45 deg."""
    b, nets = extracted
    text = nets["vm_slice"].read_text()
    bare, n = re.subn(r"^X\S+ .* cap_cmim .*$", "", text, flags=re.M)
    assert n == 2 * vm_slice.CMIM_PER_GATE, "expected the Miller MIM instances in the extracted slice"
    p = tmp_path / "vm_slice.magic_rc_bare.spice"
    p.write_text(bare)
    res = vm_loop.parse(vm_loop.run_deck("stb", "tt", dict(nets, vm_slice=p), "w"))     # the whole loop
    assert min(res["pm"].values()) < PM_MIN_DEG
