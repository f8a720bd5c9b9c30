import numpy as np
import pytest

from decisionpipe import ngspice

# A 1 kOhm, 1 pF low-pass: the 50 % point of its step response is at ln(2) * 1 ns.
RC = """* rc step
v1 in 0 pulse(0 1 0 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.tran 1p 5n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
{extra}
.end
"""


def test_rc_delay(tmp_path):
    log = ngspice.run(RC.format(extra=""), tmp_path, "rc")
    assert ngspice.require(log, ["delay"])["delay"] == pytest.approx(0.6931e-9, rel=0.01)


def test_failed_measure_raises(tmp_path):
    log = ngspice.run(RC.format(extra=".meas tran never when v(out)=2"), tmp_path, "rc")
    with pytest.raises(ngspice.SimulationError, match="never"):
        ngspice.require(log, ["delay", "never"])


def test_absent_measure_raises(tmp_path):
    log = ngspice.run(RC.format(extra=""), tmp_path, "rc")
    with pytest.raises(ngspice.SimulationError, match="other"):
        ngspice.require(log, ["other"])


def test_syntax_error_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nr1 a\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_table_reads_wrdata(tmp_path):
    deck = RC.format(extra=".control\nrun\nwrdata out.txt v(in) v(out)\n.endc")
    ngspice.run(deck, tmp_path, "rc")
    x, y = ngspice.table(tmp_path / "out.txt", 2)
    assert y.shape == (x.size, 2)
    assert y[-1, 1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_table_refuses_cut_file(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(path, 2)


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(tmp_path / "none.txt", 2)


def test_parallel_keeps_order_and_raises():
    assert ngspice.parallel([lambda i=i: i * i for i in range(5)], 2) == [0, 1, 4, 9, 16]

    def broken():
        raise ValueError("broken job")

    with pytest.raises(ValueError, match="broken job"):
        ngspice.parallel([lambda: 1, broken], 2)
