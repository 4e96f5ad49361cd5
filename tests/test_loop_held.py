import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.loop import Bench, BenchError, cone, drivers  # noqa: E402

# a mirror output stack on out with its gate g from an inverter of en, and a core that draws 70 uA
PORTS = ["vdd", "vss", "en", "out"]
BODY = [
    ["Nm1", "out", "g", "m1", "vdd", "pmos_lvt", "nfin=2"],
    ["Nm2", "m1", "g", "vdd", "vdd", "pmos_lvt", "nfin=2"],
    ["Cw", "m1", "vss", "1f"],
    ["Ni1", "g", "en", "vss", "vss", "nmos_lvt", "nfin=1"],
    ["Ni2", "g", "en", "vdd", "vdd", "pmos_lvt", "nfin=1"],
    ["Rcore", "vdd", "vss", "10k"],
]


def names(devices):
    return [d[0] for d in devices]


def test_cone_keeps_the_stack_and_holds_its_gate():
    kept, held = cone(PORTS, BODY, ["out"])
    assert names(kept) == ["Nm1", "Nm2", "Cw"]
    assert held == ["g"]


def test_cone_of_a_gate_only_port_fails():
    with pytest.raises(BenchError, match="Ni1 is dropped but touches en"):
        cone(PORTS, BODY, ["en"])


def test_cone_fails_where_a_dropped_device_loads_a_kept_net():
    body = BODY + [["Nload", "g", "m1", "vss", "vss", "nmos_lvt", "nfin=1"]]
    with pytest.raises(BenchError, match="Nload is dropped but touches m1"):
        cone(PORTS, body, ["out"])


def test_cone_fails_on_a_behavioural_device():
    with pytest.raises(BenchError, match="cannot hold"):
        cone(PORTS, BODY + [["Bx", "out", "vss", "I=1u"]], ["out"])


def test_cone_fails_on_a_missing_port():
    with pytest.raises(BenchError, match="no port nope"):
        cone(PORTS, BODY, ["nope"])


def test_drivers_drop_the_inverter_of_a_static_port():
    kept, held = drivers(PORTS, BODY, ["g"], ["en"])
    assert names(kept) == ["Nm1", "Nm2", "Cw", "Rcore"]
    assert held == ["g"]


def test_drivers_fail_where_the_input_moves():
    with pytest.raises(BenchError, match="Ni1 drives a held net but touches en"):
        drivers(PORTS, BODY, ["g"], [])


def test_drivers_fail_on_a_missing_net():
    with pytest.raises(BenchError, match="no net nope"):
        drivers(PORTS, BODY, ["nope"], ["en"])


def held_bench(tmp_path, body):
    bench = Bench.__new__(Bench)
    bench.dir, bench.vdd, bench.cpu, bench.runs = tmp_path, 0.7, 0.0, {}
    bench.header = tmp_path / "header.spice"
    bench.header.write_text(".param vdd=0.7 rscale=1 cscale=1 wire=1\n")
    bench.cells = tmp_path / "cells.spice"
    bench.cells.write_text(".subckt cell vdd vss en out\n" + "".join(" ".join(w) + "\n" for w in body) + ".ends\n")
    bench.kit = tmp_path / "kit.spice"
    bench.kit.write_text("")
    bench.top_ports = ["vdd", "vss", "en"]
    bench.blocks = {"cell": (PORTS, body), "indaq_pll": (bench.top_ports, [["xc", "vdd", "vss", "en", "o", "cell"]])}
    return bench


# resistors only, so no kit models: out to ground through the kept 1k; the dropped core draws 0.7 V over 10k
# and over 5k + 5k
CORE = [["Rk", "out", "vss", "1k"], ["Rcore", "vdd", "vss", "10k"], ["Rh", "vdd", "h", "5k"], ["Rh2", "h", "vss", "5k"]]


def test_static_load_of_the_dropped_core(tmp_path):
    bench = held_bench(tmp_path, CORE)
    swap = bench.held_cells("pair", {"cell": (("out",), ())}, {"xdut.o": 0.3}, {"en": 1})
    assert swap == {"cell": "cell_held_pair"}
    _, held = bench.blocks["cell_held_pair"]
    assert [w[0] for w in held] == ["Rk", "Istatic"]
    assert float(held[-1][3]) == pytest.approx(140e-6, rel=1e-4)


def test_static_load_of_a_held_net(tmp_path):
    # Rh and Rh2 only drive h, so the copy holds h and draws their 70 uA from vdd in their stead
    bench = held_bench(tmp_path, CORE)
    bench.held_cells("settle", {"cell": ((), ("h",))}, {"xdut.o": 0.3, "xdut.xc.h": 0.35}, {"en": 1})
    _, held = bench.blocks["cell_held_settle"]
    assert [w[0] for w in held] == ["Rk", "Rcore", "Vhold_h", "Istatic"]
    assert held[2][1:] == ["h", "vss", "0.35"]
    assert float(held[-1][3]) == pytest.approx(70e-6, rel=1e-4)


def test_static_load_without_a_port_value_fails(tmp_path):
    bench = held_bench(tmp_path, CORE)
    with pytest.raises(BenchError, match="no preset value for its port out"):
        bench.held_cells("pair", {"cell": (("out",), ())}, {}, {"en": 1})


def test_held_net_without_a_preset_value_fails(tmp_path):
    bench = held_bench(tmp_path, CORE)
    with pytest.raises(BenchError, match="no preset value for h"):
        bench.held_cells("settle", {"cell": ((), ("h",))}, {"xdut.o": 0.3}, {"en": 1})


def test_held_copy_without_supply_runs_no_operating_point(tmp_path):
    bench = held_bench(tmp_path, CORE)
    swap = bench.held_cells("settle", {"cell": (("out",), ())}, {}, {"en": 1}, supply=False)
    assert swap == {"cell": "cell_held_settle"}
    assert [w[0] for w in bench.blocks["cell_held_settle"][1]] == ["Rk"]
    assert bench.runs == {}
