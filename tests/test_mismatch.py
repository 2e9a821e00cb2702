import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sagtic import mismatch, repeats

CASES = Path(__file__).parent / "cases"


def offsets_of(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_same_seed_same_offsets():
    lines = mismatch.read(CASES / "mismatch_ring.spice")
    first, table = mismatch.apply(lines, seed=7)
    second, _ = mismatch.apply(lines, seed=7)
    other, _ = mismatch.apply(lines, seed=8)
    assert first == second
    assert offsets_of(first) != offsets_of(other)
    assert len(table) == 64 and len(set(table.values())) == 64
    assert offsets_of(first) == pytest.approx(list(table.values()), rel=1e-6)


def test_every_instance_gets_its_own_copy():
    text, table = mismatch.apply(mismatch.read(CASES / "mismatch_ring.spice"), seed=7)
    assert "xs8.xsecond.xb.n2" in table and "xs1.xfirst.xa.n1" in table
    assert len(re.findall(r"(?m)^\.subckt inverter_\d+ ", text)) == 32
    assert len(re.findall(r"(?m)^\.subckt stage_\d+ ", text)) == 8
    assert re.search(r"(?m)^xs8 q3 r3 q4 r4 vdd 0 stage_\d+$", text)
    assert "{0.15f*wscale}" in text


def test_selection_keeps_the_full_draw():
    lines = mismatch.read(CASES / "mismatch_ring.spice")
    _, full = mismatch.apply(lines, seed=7)
    _, part = mismatch.apply(lines, seed=7, select=r"^xs[12]\.")
    chosen = [path for path in full if path.startswith(("xs1.", "xs2."))]
    assert len(chosen) == 16
    assert all(part[path] == full[path] for path in chosen)
    assert all(part[path] == 0 for path in full if path not in chosen)


def test_sigma_check():
    good = mismatch.draw(400, seed=3)
    spread, mean = mismatch.check(good)
    assert spread == pytest.approx(0.010, rel=0.15)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check(good * 0.5)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check(good * 1.3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check(good + 0.004)
    with pytest.raises(mismatch.MismatchError):
        mismatch.check(good[:10])
    with pytest.raises(mismatch.MismatchError):
        mismatch.check(np.append(good, np.nan))


def test_garbled_netlist_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.apply(mismatch.read(CASES / "mismatch_garbled.spice"), seed=7)
    ring = (CASES / "mismatch_ring.spice").read_text()
    for bad in (ring.replace("xs3 p2 n2 p3 n3 vdd 0 stage", "xs3 p2 n2 p3 vdd 0 stage"),
                ring.replace("xs3 p2 n2 p3 n3 vdd 0 stage", "xs3 p2 n2 p3 n3 vdd 0 stages"),
                ring.replace("C1 ya vss", "Q1 ya vss"),
                ring.replace("nfin=2\n.ends", "nfin=2 delvtrand=0.01\n.ends", 1),
                ring.replace(".ends\n\n.subckt stage", "\n.subckt stage"),
                ring + "\n.include nowhere.spice\n"):
        with pytest.raises(mismatch.NetlistError):
            mismatch.apply(mismatch.logical_lines(bad, "case", CASES), seed=7)


def test_offset_moves_current_as_gate_drive(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    deck = tmp_path / "device.sp"
    deck.write_text(f"""* one device
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
vd d 0 0.05
vg g 0 0.25
vh h 0 0.26
vp p 0 -0.05
vq q 0 -0.25
vr r 0 -0.26
N1 d g 0 0 nmos_slvt l=20n nfin=1
N2 d g 0 0 nmos_slvt l=20n nfin=1 delvtrand=0.01
N3 d h 0 0 nmos_slvt l=20n nfin=1
N4 p q 0 0 pmos_slvt l=20n nfin=1
N5 p q 0 0 pmos_slvt l=20n nfin=1 delvtrand=0.01
N6 p r 0 0 pmos_slvt l=20n nfin=1
.control
op
print @n1[ids] @n2[ids] @n3[ids] @n4[ids] @n5[ids] @n6[ids]
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = dict(re.findall(r"@(n\d)\[ids\] = (\S+)", done.stdout))
    assert len(found) == 6, done.stdout + done.stderr
    current = {name: float(value) for name, value in found.items()}
    assert current["n2"] / current["n1"] > 1.05
    assert current["n2"] == pytest.approx(current["n3"], rel=0.01)
    assert current["n5"] == pytest.approx(current["n6"], rel=0.01)


def test_summary_worst_in_both_orders():
    ideal = 1 / (4 * repeats.TARGET_HZ)
    low = {"spacings": [ideal - 4e-12, ideal, ideal, ideal + 1e-12]}
    high = {"spacings": [ideal + 3e-12, ideal, ideal + 2e-12, ideal]}
    for order in ([low, high], [high, low]):
        table = repeats.summary(order)
        assert table["worst"] == pytest.approx(-4e-12)
        assert table["mean"][0] == pytest.approx(-0.5e-12)
        assert table["rms"][0] == pytest.approx(np.std([-4e-12, 3e-12], ddof=1))


def test_variant_repeats_stages_only(tmp_path):
    ring = repeats.variant("ring", 4, tmp_path).read_text()
    assert len(re.findall(r"(?m)^xstage\d_\d ", ring)) == 16
    assert len(re.findall(r"(?m)^xband\d ", ring)) == 8 and len(re.findall(r"(?m)^xshift\d ", ring)) == 3
    assert re.search(r"(?m)^xstage1_4 n4 p4 p1 n1 vreg vss ring_stage$", ring)
    assert not re.search(r"(?m)^x\w+[ab] ", ring)
    # the buffers hold one copy of each stage, so there is nothing to repeat
    with pytest.raises(mismatch.NetlistError):
        repeats.variant("qbuffer", 4, tmp_path)
