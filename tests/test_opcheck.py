import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import opcheck  # noqa: E402

NPN_A = "  1372 : q.xa.xq1.qnpn13g2 ca ba ea xa.s1 xa.t xa:npn13g2_nx_vbic m=1"
NPN_B = "  1373 : q.xb.xq1.qnpn13g2 cb bb 0 xb.s1 xb.t xb:npn13g2_nx_vbic m=1"
NMOS_LV = "   291 : n.xi.xn0.nsg13_lv_nmos y g 0 0 xi.xn0:sg13g2_lv_nmos_psp w=1e-6"
PMOS_HV = "   292 : n.xh.xp0.nsg13_hv_pmos hd hg hs hs xh.xp0:sg13g2_hv_pmos_psp w=1e-6"
VOLTS = """ca = 2.500000e+00
ba = 1.800000e+00
ea = 1.000000e+00
cb = 1.300000e+00
bb = 0.900000e+00
xa.t = 9.0e+00
y = 1.2e+00
g = 0.3e+00
hd = 0.2e+00
hg = 0.0e+00
hs = 2.5e+00
"""


def log(*lines):
    return "\n".join(lines) + "\n" + VOLTS


@pytest.mark.parametrize("order", [(NPN_A, NPN_B), (NPN_B, NPN_A)])
def test_vce_extremes_in_both_orders(order):
    found = opcheck.stress(log(*order, NMOS_LV))
    assert found["vce_max"] == (pytest.approx(1.5), "q.xa.xq1.qnpn13g2")
    assert found["vce_min"] == (pytest.approx(1.3), "q.xb.xq1.qnpn13g2")


def test_emitter_not_thermal_node():
    # the thermal node xa.t sits at 9 V of temperature rise and must not count as a terminal
    value, _ = opcheck.stress(log(NPN_A))["vce_max"]
    assert value == pytest.approx(1.5)


def test_mos_split_by_kind():
    found = opcheck.stress(log(NMOS_LV, PMOS_HV))
    assert found["lv_max"][0] == pytest.approx(1.2)
    assert found["hv_max"][0] == pytest.approx(2.5)


def test_missing_voltage_fails():
    with pytest.raises(opcheck.OpCheckError):
        opcheck.stress("  1 : q.xz.q1 cz bz ez s t model\nca = 1.0\n")


def test_no_devices_fails():
    with pytest.raises(opcheck.OpCheckError):
        opcheck.stress(VOLTS)


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice aborted\n")
    assert opcheck.main(str(path)) == 1
    assert opcheck.main(str(tmp_path / "absent.log")) == 1


def test_initial_solution_table():
    # the table a transient prints for its initial solution, in place of `print all`
    table = "Initial Transient Solution\n--------------------------\n\nNode                 Voltage\n----                 -------\n"
    table += "".join(f"{name:20s} {value}\n" for name, value in
                     [("ca", 2.5), ("ba", 1.8), ("ea", 1.0), ("cb", 1.3), ("bb", 0.9)])
    found = opcheck.stress("\n".join([NPN_A, NPN_B]) + "\n" + table + "\n")
    assert found["vce_max"][0] == pytest.approx(1.5)
    assert found["vce_min"][0] == pytest.approx(1.3)
