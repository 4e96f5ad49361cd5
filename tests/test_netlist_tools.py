import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_cells  # noqa: E402
import wire_caps  # noqa: E402

CELL = """.subckt cell vdd vss a y band[1] band[0]
Np1 y a vdd vdd pmos_lvt nfin=3
Nn1 y a mid vss nmos_lvt nfin=2
Nn2 mid band[0] vss vss nmos_lvt nfin=2
R1 y
+ band[1] {15k*rscale} m=1
xk vss vdd a yb INVx1_ASAP7_75t_R
.ends
"""


def wire_lines(text):
    return [line.split()[1:3] for line in text.splitlines() if line.startswith("Cwire")]


def test_every_signal_net_gets_one_load():
    nets = wire_lines(wire_caps.add_wire_caps(CELL))
    assert sorted(net for net, _ in nets) == sorted(["a", "y", "band[1]", "band[0]", "mid", "yb"])
    assert all(ground == "vss" for _, ground in nets)


def test_load_scales_with_wire():
    assert "{0.15f*wire}" in wire_caps.add_wire_caps(CELL)


def test_supplies_get_no_load():
    nets = [net for net, _ in wire_lines(wire_caps.add_wire_caps(CELL))]
    assert "vdd" not in nets and "vss" not in nets


def test_two_subcircuits_are_loaded_apart():
    text = wire_caps.add_wire_caps(CELL + CELL.replace("cell", "other").replace(" a ", " b "))
    assert len(wire_lines(text)) == 12


def test_subcircuit_without_vss_fails():
    with pytest.raises(ValueError, match="vss"):
        wire_caps.add_wire_caps(".subckt bad vdd gnd a\nR1 a gnd 1k\n.ends\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match=".ends"):
        wire_caps.add_wire_caps(".subckt bad vdd vss a\nR1 a vss 1k\n")


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown"):
        wire_caps.add_wire_caps(".subckt bad vdd vss a\nQ1 a vss vss npn\n.ends\n")


def test_netlist_without_subcircuit_fails(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("R1 a 0 1k\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/wire_caps.py"), str(plain)], capture_output=True, text=True)
    assert done.returncode != 0 and "no subcircuit" in done.stderr


def test_kit_cell_comes_with_its_parasitic_subcircuits():
    blocks = kit_cells.read_subckts(kit_cells.KIT)
    order = kit_cells.needed(blocks, ["INVx2_ASAP7_75t_R"])
    assert order[0] == "INVx2_ASAP7_75t_R"
    assert any(name.startswith("PM_INVx2_ASAP7_75t_R%") for name in order)


def test_kit_devices_take_the_osdi_prefix_and_lose_width():
    line = kit_cells.osdi_form("M0 d g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n")
    assert line.startswith("NM0 ") and "W=" not in line and "nfin=3" in line


def test_unknown_kit_cell_fails():
    blocks = kit_cells.read_subckts(kit_cells.KIT)
    with pytest.raises(KeyError, match="nokit_cell"):
        kit_cells.needed(blocks, ["nokit_cell"])
