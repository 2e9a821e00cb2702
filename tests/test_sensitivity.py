import numpy as np
import pytest

from sagtic import mismatch, sensitivity

STAGE = """.subckt stage ia ib oa ob vreg vss
N1 oa ia vss vss nmos_slvt l=20n nfin=38
N9 oa ia vss vss nmos_slvt l=20n nfin=37
N2 oa ia vreg vreg pmos_slvt l=20n nfin=75
N3 ob ib vss vss nmos_slvt l=20n nfin=38
N10 ob ib vss vss nmos_slvt l=20n nfin=37
N4 ob ib vreg vreg pmos_slvt l=20n nfin=75
N5 oa ob vss vss nmos_slvt l=40n nfin=75
N6 oa ob vreg vreg pmos_slvt l=40n nfin=75
N7 ob oa vss vss nmos_slvt l=40n nfin=75
N8 ob oa vreg vreg pmos_slvt l=40n nfin=75
.ends
.subckt band tap on0 onb0 on1 onb1 on2 onb2 vreg vss
N1 tap on0 plate0 vss nmos_slvt l=20n nfin=36
N2 plate0 onb0 tap vreg pmos_slvt l=20n nfin=36
N3 tap on1 plate1 vss nmos_slvt l=20n nfin=72
N4 plate1 onb1 tap vreg pmos_slvt l=20n nfin=72
N5 tap on2 plate2 vss nmos_slvt l=20n nfin=144
N6 plate2 onb2 tap vreg pmos_slvt l=20n nfin=144
.ends
.subckt ring vreg vss on0 onb0 on1 onb1 on2 onb2 p1 n1 p2 n2
xstage1a n2 p2 p1 n1 vreg vss stage
xstage1b n2 p2 p1 n1 vreg vss stage
xstage2a p1 n1 p2 n2 vreg vss stage
xstage2b p1 n1 p2 n2 vreg vss stage
xband1 p1 on0 onb0 on1 onb1 on2 onb2 vreg vss band
xband2 n1 on0 onb0 on1 onb1 on2 onb2 vreg vss band
.ends
xring vreg 0 on0 onb0 on1 onb1 on2 onb2 p1 n1 p2 n2 ring
"""


def found():
    return sensitivity.devices(mismatch.logical_lines(STAGE))


def test_devices_read_model_gate_and_drain():
    devices = found()
    assert len(devices) == 4 * 10 + 2 * 6
    assert devices["xring.xstage1a.n1"] == ("nmos", "ia", "oa")
    assert devices["xring.xstage2b.n8"] == ("pmos", "oa", "ob")
    assert devices["xring.xband2.n2"] == ("pmos", "onb0", "plate0")


def test_roles_count_every_device_of_a_role():
    table = {name: (path, count) for name, path, count in sensitivity.roles(found(), band=0)}
    assert table["ring nmos main"] == ("xring.xstage1a.n1", 16)
    assert table["ring pmos main"] == ("xring.xstage1a.n2", 8)
    assert table["ring nmos keeper"] == ("xring.xstage1a.n5", 8)
    assert table["ring pmos keeper"] == ("xring.xstage1a.n6", 8)
    assert not any(name.startswith("band") for name in table)


def test_band_switches_count_only_where_their_weight_is_on():
    table = {name: (path, count) for name, path, count in sensitivity.roles(found(), band=5)}
    assert table["band nmos switch, bit 0"] == ("xring.xband1.n1", 2)
    assert table["band pmos switch, bit 2"] == ("xring.xband1.n6", 2)
    assert "band nmos switch, bit 1" not in table
    table = {name for name, _, _ in sensitivity.roles(found(), band=2)}
    assert {"band nmos switch, bit 1", "band pmos switch, bit 1"} <= table
    assert "band nmos switch, bit 0" not in table and "band nmos switch, bit 2" not in table


def test_switch_bit():
    assert [sensitivity.switch_bit(f"xring.xband3.n{number}") for number in range(1, 7)] == [0, 0, 1, 1, 2, 2]
    assert sensitivity.switch_bit("xring.xband3.n7") is None
    assert sensitivity.switch_bit("xring.xband3") is None


def test_share_of_a_role():
    # four devices, each moving the spacings by (+0.2, -0.2, +0.2, -0.2) ps: 0.2 ps rms a device, 0.4 ps for four
    assert sensitivity.rss([0.2, -0.2, 0.2, -0.2], 4) == pytest.approx(0.4)
    assert sensitivity.rss([0.4, 0.0, 0.0, 0.0], 1) == pytest.approx(0.2)
    assert sensitivity.rss([0.4, 0.0, 0.0, 0.0], 4) == pytest.approx(0.4)


def test_total_adds_in_power_in_any_order():
    rows = [(np.array([0.3, -0.3, 0.3, -0.3]), 1), (np.array([0.4, 0.4, -0.4, -0.4]), 1)]
    assert sensitivity.total(rows) == pytest.approx(0.5)
    assert sensitivity.total(rows[::-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("changes, count", [([0.1, 0.2, 0.3], 1), ([0.1, np.nan, 0.1, 0.1], 1), ([0.1] * 4, 0)])
def test_garbled_changes_fail(changes, count):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.rss(changes, count)


def test_nothing_to_sum_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.total([])


def test_probe_offsets_one_device_alone(tmp_path):
    probe = sensitivity.Probe.__new__(sensitivity.Probe)
    probe.lock = __import__("threading").Lock()
    probe.netlists = {}
    probe.cells = mismatch.logical_lines(STAGE)
    probe.deck = ""
    text, _ = probe.netlist("xring.xstage2a.n5")
    offsets = [line for line in text.split("\n") if "delvtrand=1.000000e-02" in line]
    assert len(offsets) == 1 and offsets[0].startswith("N5 ")
    assert text.count("delvtrand=0.000000e+00") == 4 * 10 + 2 * 6 - 1
    with pytest.raises(sensitivity.SensitivityError):
        probe.netlist("xring.xstage9a.n5")
