"""asdrvck: I/O driver cells for IHP SG13G2 and the QA decks that prove them."""
from .markers import InputError  # noqa: F401


def build(path, out_dir="build"):
    from .build import build as _build
    return _build(path, out_dir)


def check_symmetry(layout, cell=None, axis="y", **kw):
    from .sym import check_symmetry as f
    return f(layout, cell, axis, **kw)


def check_domains(layout, cell=None, **kw):
    from .domains import check_domains as f
    return f(layout, cell, **kw)


def check_pins(lef_path, grid="m1m2", **kw):
    from .pins import check_pins as f
    return f(lef_path, grid, **kw)


def check_skew(layout, cell=None, pairs=(), **kw):
    from .skew import check_skew as f
    return f(layout, cell, pairs, **kw)


def check_density(layout, cell=None, currents=None, **kw):
    from .density import check_density as f
    return f(layout, cell, currents, **kw)
