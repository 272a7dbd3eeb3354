import shutil

import numpy as np
import pytest

import session
import sim

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC = """* rc
vin in 0 pwl(0 0)
r1 in out 1k
c1 out 0 1p
.end
"""


def charge(spice, level, folder):
    spice.send([f"alter @vin[pwl] = [ 0 0 1e-12 {level} ]", "tran 1e-11 3e-9 0 1e-11", "wrdata rc.txt v(out)", "destroy all"])
    table = sim.read_wrdata(folder / "rc.txt", ["out"])
    return np.interp(1e-9, table["time"], table["out"])


def test_runs_share_one_circuit_and_follow_alter(tmp_path):
    with session.Session("rc", RC, tmp_path) as spice:
        first = charge(spice, 1.0, tmp_path)
        second = charge(spice, 2.0, tmp_path)
    # one time constant after a step
    assert first == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert second == pytest.approx(2 * first, rel=1e-3)
    assert (tmp_path / "rc.log").read_text().count("alter @vin") == 2


def test_an_ngspice_error_raises(tmp_path):
    with session.Session("rc", RC, tmp_path) as spice:
        with pytest.raises(sim.SimError):
            spice.send(["tran 1e-11 3e-9 0 1e-11", "wrdata rc.txt v(nowhere)"])


def test_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(sim.SimError):
        session.Session("bad", "* bad\nx1 a b nosuchcell\n.end\n", tmp_path).close()
