import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from indaq import mismatch  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

INV = """.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=4
Nn y a vss vss nmos_lvt nfin=1 nf=2
.ends
"""

KIT = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
.ends INVx1_ASAP7_75t_R
.subckt chain vdd vss a y
xk1 vss vdd a m INVx1_ASAP7_75t_R
xk2 vss vdd m y INVx1_ASAP7_75t_R
R1 y vss 1meg
.ends chain
"""


def many(count, nfin, nf):
    devices = "".join(f"Nn{k} y a vss vss nmos_lvt nfin={nfin} nf={nf}\n" for k in range(count))
    return f".subckt wide vdd vss a y\n{devices}.ends\nx1 vdd 0 a y wide\n"


def test_known_seed_gives_known_draws():
    _, draws = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 7, ["inv"])
    # the legacy numpy stream from seed 7 starts 1.6905257, -0.46593737
    assert draws == [("x1", "Np", 4, 1, pytest.approx(0.01521473, rel=1e-6)),
                     ("x1", "Nn", 1, 2, pytest.approx(-0.005930415, rel=1e-6))]


def test_draws_are_written_on_a_copy():
    text, draws = mismatch.apply(INV + "x1 vdd 0 a b inv\n.end\n", 7, ["inv"])
    assert "Np y a vdd vdd pmos_lvt nfin=4\n" in text
    assert f"Np y a vdd vdd pmos_lvt nfin=4 delvtrand={draws[0][4]:.6e}" in text
    assert re.search(r"(?m)^x1 vdd 0 a b inv_mc1\n\.end$", text)


def test_sigma_follows_fin_count():
    _, draws = mismatch.apply(many(10000, 3, 1), 11, ["wide"])
    sigma = np.std([d[4] for d in draws])
    assert sigma == pytest.approx(0.018 / np.sqrt(3), rel=0.03)


def test_sigma_follows_finger_count():
    _, draws = mismatch.apply(many(10000, 3, 4), 12, ["wide"])
    sigma = np.std([d[4] for d in draws])
    assert sigma == pytest.approx(0.018 / np.sqrt(12), rel=0.03)


def test_sigma_argument_scales_draws():
    _, one = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 3, ["inv"])
    _, two = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 3, ["inv"], sigma_1fin=0.036)
    assert [d[4] * 2 for d in one] == pytest.approx([d[4] for d in two], rel=1e-5)


def test_two_instances_draw_apart():
    text, draws = mismatch.apply(INV + "x1 vdd 0 a b inv\nx2 vdd 0 b c inv\n", 5, ["inv"])
    assert [d[0] for d in draws] == ["x1", "x1", "x2", "x2"]
    assert draws[0][4] != draws[2][4] and draws[1][4] != draws[3][4]
    assert "x1 vdd 0 a b inv_mc1" in text and "x2 vdd 0 b c inv_mc2" in text
    assert text.count(".subckt inv_mc") == 2


def test_seeds_differ():
    _, one = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 1, ["inv"])
    _, two = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 2, ["inv"])
    assert one[0][4] != two[0][4]


def test_kit_cells_inside_a_cell_draw_per_path():
    deck = KIT + "xa vdd 0 a b chain\nxb vdd 0 b c chain\nM9 c b 0 0 nmos_lvt nfin=2\n"
    text, draws = mismatch.apply(deck, 4, ["chain"])
    assert [(d[0], d[1]) for d in draws] == [
        ("xa.xk1", "M0"), ("xa.xk1", "M1"), ("xa.xk2", "M0"), ("xa.xk2", "M1"),
        ("xb.xk1", "M0"), ("xb.xk1", "M1"), ("xb.xk2", "M0"), ("xb.xk2", "M1")]
    assert len({d[4] for d in draws}) == 8
    # the comment stays behind the drawn value
    assert re.search(r"nfin=3 delvtrand=\S+ \$X=0\.071 \$Y=0\.027", text)
    assert "M9 c b 0 0 nmos_lvt nfin=2\n" in text
    assert text.count(".subckt INVx1_ASAP7_75t_R_mc") == 4


def test_parents_of_a_cell_are_copied():
    deck = INV + ".subckt pair vdd vss a y\nxi vdd vss a m inv\nxj vdd vss m y inv\n.ends\nxp vdd 0 a b pair\n"
    text, draws = mismatch.apply(deck, 2, ["inv"])
    assert sorted({d[0] for d in draws}) == ["xp.xi", "xp.xj"]
    assert "xp vdd 0 a b pair_mc1" in text


@pytest.mark.parametrize("line", [
    "Nn y a vss nmos_lvt nfin=1",
    "Nn y a vss vss nmos_lvt nfin={2*k}",
    "Nn y a vss vss nmos_lvt nfin=1.5",
    "Nn y a vss vss nmos_lvt",
    "Nn y a vss vss nmos_lvt nfin=1 junk",
    "Nn y a vss vss nmos_lvt nfin=1 delvtrand=0.01",
    "Nn y a vss vss nmos_lvt nfin=1 m=2",
    "Nn y a vss vss nch nfin=1",
])
def test_unreadable_device_fails(line):
    with pytest.raises(ValueError):
        mismatch.apply(f".subckt bad vdd vss a y\n{line}\n.ends\nx1 vdd 0 a y bad\n", 1, ["bad"])


@pytest.mark.parametrize("deck", [
    ".subckt bad vdd vss a y\nNn y a vss vss nmos_lvt nfin=1\nx1 vdd 0 a y bad\n",
    ".subckt bad vdd vss a y\n.subckt inner a\n.ends\n.ends\nx1 vdd 0 a y bad\n",
    ".subckt\n.ends\n",
    ".ends\n",
    ".subckt bad vdd vss a y\nxk vss vdd a y INVx1_ASAP7_75t_R\n.ends\nx1 vdd 0 a y bad\n",
    ".subckt bad vdd vss a y\nx1\n.ends\nx1 vdd 0 a y bad\n",
    ".subckt bad vdd vss a y\nxs vdd vss a y bad\nNn y a vss vss nmos_lvt nfin=1\n.ends\nx1 vdd 0 a y bad\n",
])
def test_unreadable_netlist_fails(deck):
    with pytest.raises(ValueError):
        mismatch.apply(deck, 1, ["bad"])


def test_absent_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit clk_buf"):
        mismatch.apply(INV + "x1 vdd 0 a b inv\n", 1, ["inv", "clk_buf"])


def test_cell_without_finfet_fails():
    with pytest.raises(ValueError, match="no kit FinFET"):
        mismatch.apply(".subckt res a b\nR1 a b 1k\n.ends\nx1 p q res\n", 1, ["res"])


def test_cell_without_instance_fails():
    with pytest.raises(ValueError, match="no instance of inv"):
        mismatch.apply(INV, 1, ["inv"])


def test_summary_names_seed_sigma_and_count():
    _, draws = mismatch.apply(INV + "x1 vdd 0 a b inv\n", 9, ["inv"])
    assert mismatch.summary(9, 0.018, draws) == "mismatch seed 9, sigma 18 mV for one fin, 2 devices drawn"


def test_sign_moves_current_as_a_threshold_offset(tmp_path):
    """A drawn device carries the current of an undrawn one whose gate drive is raised by delvtrand."""
    cells = (".subckt nfet d g\nNn d g 0 0 nmos_lvt nfin=2\n.ends\n"
             ".subckt pfet d g s\nNp d g s s pmos_lvt nfin=2\n.ends\n")
    top = "".join(f"x{k} dn{k} gn nfet\nx{k + 4} dp{k} gp vdd pfet\n" for k in range(4))
    text, draws = mismatch.apply(cells + top, 21, ["nfet", "pfet"])
    values = {d[0]: d[4] for d in draws}
    assert min(values.values()) < 0 < max(values.values())

    lines = ["* mismatch sign", f".include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm", text,
             "vdd vdd 0 0.7", "vgn gn 0 0.35", "vgp gp 0 0.35"]
    for k in range(4):
        dn, dp = values[f"x{k}"], values[f"x{k + 4}"]
        lines += [f"vdn{k} dn{k} 0 0.7", f"vdp{k} dp{k} 0 0",
                  f"vsn{k} sn{k} 0 0.7", f"vhn{k} hn{k} 0 {0.35 + dn:.9f}", f"Nsn{k} sn{k} hn{k} 0 0 nmos_lvt nfin=2",
                  f"vsp{k} sp{k} 0 0", f"vhp{k} hp{k} 0 {0.35 - dp:.9f}", f"Nsp{k} sp{k} hp{k} vdd vdd pmos_lvt nfin=2",
                  f"vnn{k} nn{k} 0 0.7", f"Nnn{k} nn{k} gn 0 0 nmos_lvt nfin=2"]
    names = [f"{kind}{k}" for k in range(4) for kind in ("dn", "sn", "dp", "sp", "nn")]
    lines += [".control", "op", *(f"print i(v{n})" for n in names), ".endc", ".end"]
    (tmp_path / "sign.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    done = subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    current = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^i\(v(\w+)\)\s*=\s*(\S+)", done.stdout)}
    assert sorted(current) == sorted(names), done.stdout

    for k in range(4):
        assert current[f"dn{k}"] == pytest.approx(current[f"sn{k}"], rel=1e-3)
        assert current[f"dp{k}"] == pytest.approx(current[f"sp{k}"], rel=1e-3)
        # a positive offset is a lower threshold: more current in either type
        assert (abs(current[f"dn{k}"]) > abs(current[f"nn{k}"])) == (values[f"x{k}"] > 0)
    assert any(abs(current[f"dn{k}"] / current[f"nn{k}"] - 1) > 0.1 for k in range(4))
