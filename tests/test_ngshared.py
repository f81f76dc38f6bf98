# ==============================================================================
# test_ngshared.py  libngspice session: halt, alter, resume
# ==============================================================================

import numpy as np
import pytest

from ledra.ngshared import Session, SimulationError

RC = ["* rc", "vin in 0 dc 1", "r1 in out 1k", "c1 out 0 1n", ".end"]


@pytest.fixture
def session(tmp_path):
    session = Session(log_path=tmp_path / "ngspice.log")
    session.load(RC)
    session.saves = ["v(out)"]
    return session


def test_halt_alter_resume_known_answer(session):
    session.run_until(1e-6, first="tran 1n 10u uic")
    time, out = session.vector("time"), session.vector("v(out)")
    assert time[-1] == pytest.approx(1e-6, rel=0.01)
    assert out[-1] == pytest.approx(1 - np.exp(-1.0), abs=0.01)

    # doubling R halves the slope from the halted state on
    session.command("alter r1 2k")
    session.run_until(2e-6)
    time, out = session.vector("time"), session.vector("v(out)")
    start = 1 - np.exp(-1.0)
    assert out[-1] == pytest.approx(1 - (1 - start) * np.exp(-0.5), abs=0.01)


def test_only_saved_vectors_are_kept(session):
    session.run_until(1e-6, first="tran 1n 10u uic")
    session.run_until(2e-6)
    with pytest.raises(SimulationError):
        session.vector("v(in)")


def test_unknown_vector_fails(session):
    session.run_until(1e-6, first="tran 1n 10u uic")
    with pytest.raises(SimulationError):
        session.vector("v(nonode)")


def test_bad_netlist_fails(tmp_path):
    session = Session(log_path=tmp_path / "ngspice.log")
    with pytest.raises(SimulationError):
        session.load(["* bad", "r1 a 0 nokit_resistor", "x1 a b nosuchcell", ".end"])
        session.command("tran 1n 1u")
