import pytest

from sagtic import frequency, mismatch, sensitivity

DECK = """.subckt pair a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
N2 y a vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt shift bit on onb vreg vss
N1 onb bit vss vss nmos_slvt l=20n nfin=4
N2 onb bit vreg vreg pmos_slvt l=20n nfin=4
N3 on onb vss vss nmos_slvt l=20n nfin=4
N4 on onb vreg vreg pmos_slvt l=20n nfin=4
.ends
.subckt stage ia ib oa ob vreg vss
N1 oa ia vss vss nmos_slvt l=20n nfin=38
N2 oa ia vreg vreg pmos_slvt l=20n nfin=75
N3 ob ib vss vss nmos_slvt l=20n nfin=38
N4 ob ib vreg vreg pmos_slvt l=20n nfin=75
N5 oa ob vss vss nmos_slvt l=40n nfin=38
N6 oa ob vreg vreg pmos_slvt l=40n nfin=38
N7 ob oa vss vss nmos_slvt l=40n nfin=38
N8 ob oa vreg vreg pmos_slvt l=40n nfin=38
.ends
.subckt band tap on0 onb0 on1 onb1 on2 onb2 vreg vss
N1 tap on0 plate0 vss nmos_slvt l=20n nfin=36
N2 plate0 onb0 tap vreg pmos_slvt l=20n nfin=36
N3 tap on1 plate1 vss nmos_slvt l=20n nfin=72
N4 plate1 onb1 tap vreg pmos_slvt l=20n nfin=72
N5 tap on2 plate2 vss nmos_slvt l=20n nfin=144
N6 plate2 onb2 tap vreg pmos_slvt l=20n nfin=144
.ends
.subckt ring vreg vss b0 b1 b2 p1 n1 p2 n2
xshift0 b0 on0 onb0 vreg vss shift
xshift1 b1 on1 onb1 vreg vss shift
xshift2 b2 on2 onb2 vreg vss shift
xstage1a n2 p2 p1 n1 vreg vss stage
xstage2a p1 n1 p2 n2 vreg vss stage
xband1 p1 on0 onb0 on1 onb1 on2 onb2 vreg vss band
xband2 n1 on0 onb0 on1 onb1 on2 onb2 vreg vss band
.ends
.subckt regulator vdd vss vctrl vreg
xamp vctrl vreg vdd vss pair
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=2560
.ends
.subckt bias vdd vss vpre
xenable vdd enb vdd vss pair
Nladder top enb vdd vdd pmos_lvt l=20n nfin=8
.ends
.subckt qbuffer vreg vss p1 n1 i ib
xshape1 p1 i vreg vss pair
xshape2 n1 ib vreg vss pair
.ends
xbias vdd 0 vpre bias
xregulator vdd 0 vctrl vreg regulator
xring vreg 0 b0 b1 b2 p1 n1 p2 n2 ring
xbuffer vreg 0 p1 n1 i ib qbuffer
"""


def found(text=DECK):
    return sensitivity.devices(mismatch.logical_lines(text))


def test_bias_regulator_and_shifters_go_one_by_one():
    table = frequency.rows(found(), band=0)
    singles = [(block, path) for block, name, path, count in table if count == 1 and name == path]
    assert singles == [("bias", "xbias.xenable.n1"), ("bias", "xbias.xenable.n2"), ("bias", "xbias.nladder"),
                       ("regulator", "xregulator.xamp.n1"), ("regulator", "xregulator.xamp.n2"),
                       ("regulator", "xregulator.npass")] + [
                          ("shifter", f"xring.xshift{bit}.n{number}") for bit in range(3) for number in range(1, 5)]


def test_ring_and_buffers_go_by_role():
    table = {name: (block, path, count) for block, name, path, count in frequency.rows(found(), band=3)}
    assert table["ring nmos main"] == ("ring", "xring.xstage1a.n1", 4)
    assert table["ring pmos keeper"] == ("ring", "xring.xstage1a.n6", 4)
    assert table["band nmos switch, bit 0"] == ("ring", "xring.xband1.n1", 2)
    assert table["band pmos switch, bit 1"] == ("ring", "xring.xband1.n4", 2)
    assert "band nmos switch, bit 2" not in table
    assert table["shape nmos, phase buffer"] == ("buffer", "xbuffer.xshape1.n1", 1)
    paths = [path for _, _, path, _ in frequency.rows(found(), band=3)]
    assert len(paths) == len(set(paths))


def test_a_deck_without_a_block_fails():
    without = DECK.replace("xregulator vdd 0 vctrl vreg regulator\n", "")
    with pytest.raises(frequency.FrequencyError):
        frequency.rows(found(without), band=0)
    with pytest.raises(frequency.FrequencyError):
        frequency.rows({}, band=0)


def test_share_and_root_sum_square():
    # 16 devices at -0.5% each spread the frequency by 2%, and 1.5% and 2% add to 2.5%
    assert frequency.share(-0.5, 16) == pytest.approx(2.0)
    assert frequency.share(1.5, 1) == pytest.approx(1.5)
    assert frequency.total([(-0.5, 16), (1.5, 1)]) == pytest.approx(2.5)
    assert frequency.total([(1.5, 1), (-0.5, 16)]) == pytest.approx(2.5)
    assert frequency.change(3.03e9, 3.0e9) == pytest.approx(1.0)


@pytest.mark.parametrize("percent, count", [(float("nan"), 1), (float("inf"), 2), (0.2, 0)])
def test_garbled_changes_fail(percent, count):
    with pytest.raises(frequency.FrequencyError):
        frequency.share(percent, count)


def test_nothing_to_sum_or_compare_fails():
    with pytest.raises(frequency.FrequencyError):
        frequency.total([])
    for value in (0.0, -1e9, float("nan")):
        with pytest.raises(frequency.FrequencyError):
            frequency.change(value, 3e9)
        with pytest.raises(frequency.FrequencyError):
            frequency.change(3e9, value)


NOTES = """band 2 at the mid preset: 3.0044 GHz, vreg 0.3801 V
without offsets: band 2, vctrl +0.00 mV from the mid preset, 2.9929 GHz, 15.82 GHz/V, scaled spacings 83.3 ps
seed 1: 2.4000 GHz at the nominal vctrl, 3.0012 GHz after 2 runs, scaled spacings 83.1 ps
seed 2: 3.6000 GHz at the nominal vctrl, 2.9990 GHz after 2 runs, scaled spacings 83.5 ps
seed 3: 3.0000 GHz at the nominal vctrl, 3.0001 GHz after 2 runs and a cold start, scaled spacings 83.3 ps
"""


def test_untuned_spread_from_the_spacing_log():
    seeds = frequency.untuned(NOTES)
    assert seeds == {1: 2.4, 2: 3.6, 3: 3.0}
    sigma, low, high = frequency.spread(seeds.values())
    assert sigma == pytest.approx(20.0) and low == pytest.approx(-20.0) and high == pytest.approx(20.0)


@pytest.mark.parametrize("text", [
    "",
    NOTES.split("seed 2")[0],
    NOTES + "seed 2: 3.1000 GHz at the nominal vctrl\n",
    NOTES.replace("3.6000", "nan"),
    NOTES.replace("3.6000", "0.0000"),
    NOTES.replace("2.4000", "2.4.0"),
    NOTES + "failed: SpacingError: seed 4 ends at 2.1 GHz after 7 runs\n",
])
def test_empty_or_garbled_spacing_log_fails(text):
    with pytest.raises(frequency.FrequencyError):
        frequency.spread(frequency.untuned(text).values())


def test_table_rows_and_sums():
    table = [("regulator", "xregulator.npass", "xregulator.npass", 1), ("ring", "ring nmos main", "xring.n1", 4)]
    text = frequency.text_table(table, [3.0, -2.0], 12.5, 32)
    lines = text.splitlines()
    assert lines[1].split()[-2:] == ["+3.000", "3.000"] and lines[2].split()[-2:] == ["-2.000", "4.000"]
    assert lines[-2].split()[-1] == "5.000" and lines[-1].endswith("12.500")
    assert [line.rsplit(None, 1) for line in lines[3:5]] == [["root-sum-square, regulator", "3.000"],
                                                              ["root-sum-square, ring", "4.000"]]
