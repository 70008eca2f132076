"""Every deck refuses an empty layout the same way: exit 2, one line, no traceback."""
import klayout.db as kdb
import pytest

from asdrvck.cli import main

DECK_ARGS = {"sym": [], "domains": [], "pins": [], "skew": ["--pair", "a:b,a:c"]}


@pytest.fixture(params=["no_cells", "empty_cell"])
def empty_gds(request, tmp_path):
    ly = kdb.Layout()
    if request.param == "empty_cell":
        ly.create_cell("EMPTY")
    path = tmp_path / f"{request.param}.gds"
    ly.write(str(path))
    return path


@pytest.mark.parametrize("deck", DECK_ARGS)
def test_empty_layout_is_bad_input(deck, empty_gds, tmp_path, capsys):
    rc = main([deck, str(empty_gds), *DECK_ARGS[deck], "-o", str(tmp_path / "out.lyrdb")])
    err = capsys.readouterr().err
    assert rc == 2
    assert "empty" in err and len(err.strip().splitlines()) == 1 and "Traceback" not in err
