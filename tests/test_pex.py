"""`python -m asdrvck.pex` on a cell that is not built: one-line error, non-zero exit, kpex never started."""
import subprocess
import sys

from conftest import ROOT


def test_missing_cell_fails_before_kpex(tmp_path):
    marker = tmp_path / "kpex_ran"
    fake = tmp_path / "kpex"
    fake.write_text(f"#!/bin/sh\ntouch {marker}\n")
    fake.chmod(0o755)
    r = subprocess.run([sys.executable, "-m", "asdrvck.pex", "--build-dir", str(tmp_path), "--report", "",
                        "--kpex", str(fake), "no_such_cell"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and "no_such_cell" in err[0] and "not found" in err[0], r.stderr
    assert "Traceback" not in r.stderr
    assert not marker.exists()
