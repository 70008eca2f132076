"""Thin command-line front end: `asdrvck build|sym|domains|pins|skew ...`.

Each deck module provides `add_arguments(parser)` and `run(args) -> int`; exit codes are
0 clean, 1 findings, 2 bad input (one-line message, no traceback).
"""
from __future__ import annotations

import argparse
import importlib
import sys

# subcommand -> (module, help)
COMMANDS = {
    "build": ("asdrvck.build", "build a cell file into build/<cell>.gds, .lef, .cdl, .spice"),
    "sym": ("asdrvck.sym", "P/N and true/complement mirror symmetry"),
    "domains": ("asdrvck.domains", "every device on a 3.3 V net is sg13_hv_*"),
    "pins": ("asdrvck.pins", "LEF pins on Metal1/Metal2 tracks and reachable from the edge"),
    "skew": ("asdrvck.skew", "matched-path report"),
    "density": ("asdrvck.density", "DC current of a net against the kit's metal/via current limits"),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="asdrvck", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    modules = {}
    for name, (modname, helptext) in COMMANDS.items():
        try:
            mod = importlib.import_module(modname)
        except ModuleNotFoundError as e:
            if e.name != modname:
                raise
            continue  # deck not written yet
        p = sub.add_parser(name, help=helptext, description=helptext)
        mod.add_arguments(p)
        modules[name] = mod
    args = parser.parse_args(argv)
    from .markers import InputError
    from .tech import KitError
    from .lef import LefError
    try:
        return int(modules[args.command].run(args) or 0)
    except (InputError, KitError, LefError) as e:
        print(f"asdrvck {args.command}: error: {e}", file=sys.stderr)
        return 2
    except OSError as e:  # unreadable input or unwritable output: one line, exit 2
        where = f"{e.filename}: " if getattr(e, "filename", None) else ""
        print(f"asdrvck {args.command}: error: {where}{e.strerror or e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
