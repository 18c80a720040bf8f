import os
from pathlib import Path

import numpy as np
import pytest

from test_raw import ROOT, figures, run_measure, write_raw
from bitkeel import MeasureError
from bitkeel.wiring import body_ratios, main as insert_main, resistance, rppd_ohm, worst_node

CASES = ROOT / "tests" / "cases"
RC = CASES / "wiring" / "rc.spice"
SCHEMATIC = CASES / "wiring" / "core.spice"
KIT = CASES / "kit"


def measure(netlist):
    return run_measure("wiring", netlist, "--schematic", SCHEMATIC, "--pdk-root", KIT)


def edited(tmp_path, old, new):
    text = RC.read_text()
    assert old in text
    path = tmp_path / "rc.spice"
    path.write_text(text.replace(old, new))
    return path


def without(tmp_path, prefix):
    path = tmp_path / "rc.spice"
    path.write_text("".join(line + "\n" for line in RC.read_text().splitlines()
                            if not line.startswith(prefix)))
    return path


def test_series_and_parallel():
    resistors = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0), ("c", "d", 0.5)]
    nodes = {"a", "b", "c", "d"}
    assert resistance("series", resistors, nodes, {"a"}, {"d"}) == pytest.approx(2.5, rel=1e-9)
    assert resistance("group", resistors, nodes, {"a", "c"}, {"d"}) == pytest.approx(0.5)
    assert resistance("short", resistors, nodes, {"a"}, {"d"}, [("b", "c")]) == \
        pytest.approx(1.5)


def test_ladder():
    sections = 12
    resistors, nodes = [], {"ground"}
    for k in range(sections):
        resistors += [(f"n{k}", f"n{k + 1}", 1.0), (f"n{k + 1}", "ground", 1.0)]
        nodes |= {f"n{k}", f"n{k + 1}"}
    expected = 1.0
    for _ in range(sections - 1):
        expected = 1.0 + 1.0 / (1.0 + 1.0 / expected)
    value = resistance("ladder", resistors, nodes, {"n0"}, {"ground"})
    assert value == pytest.approx(expected, rel=1e-9)
    assert value == pytest.approx((1 + np.sqrt(5)) / 2, rel=1e-4)


def test_open_and_shorted_groups_fail():
    resistors = [("a", "b", 1.0), ("c", "d", 1.0)]
    nodes = {"a", "b", "c", "d"}
    with pytest.raises(MeasureError, match="no resistive path"):
        resistance("open", resistors, nodes, {"a"}, {"d"})
    with pytest.raises(MeasureError, match="one node"):
        resistance("same", resistors, nodes, {"a"}, {"b"}, [("a", "b")])
    with pytest.raises(MeasureError, match="empty"):
        resistance("empty", resistors, nodes, set(), {"b"})


def test_paths_of_a_small_core():
    result = measure(RC)
    assert result.returncode == 0, result.stderr
    value = figures(result)
    expected = {
        "pa_source_ohm": 0.2,
        "pa_gate_ohm": 1.0,
        "pa_bulk_ohm": 0.05 + 1 / (1 / 0.1 + 1 / 0.2 + 1 / 0.3 + 1 / 0.1),
        "pa_replica_source_ohm": 8.0,
        "pa_cs_body_ohm": 0.25,
        "pa_cg_body_ohm": 0.35,
        "pa_mid_ohm": 1.4,
        "pa_drain_ohm": 0.2,
        "pa_arm_wiring_ohm": 2.15,
        "pa_arm_gate_ohm": 1.5,
        "pa_damper_ohm": 1.2,
        "pa_arm_ohm": 3.35,
        "drv_source_ohm": 0.7,
        "drv_gate_ohm": 2.0,
        "drv_bulk_ohm": 0.15,
        "drv_replica_source_ohm": 11.0,
        "drv_cs_body_ohm": 0.3,
        "drv_cg_body_ohm": 0.3,
        "drv_mid_ohm": 0.9,
        "drv_drain_ohm": 0.4,
        "drv_arm_wiring_ohm": 3.5,
        "drv_arm_gate_ohm": 3.0,
        "drv_damper_ohm": 4.4,
        "drv_arm_ohm": 7.9,
        "ref_source_ohm": 11.5,
        "ref_resistor_ohm": 35.0,
        "ref_return_ohm": 30.0,
    }
    for name, ohm in expected.items():
        assert value[name] == pytest.approx(ohm, rel=1e-5), name


def test_kit_rppd_card():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the kit"
    # ngspice at res_typ reads 1.19042 and 3.46574 ohm on these two dampers
    assert rppd_ohm(168e-6, 0.5e-6, root) == pytest.approx(1.19042, rel=1e-4)
    assert rppd_ohm(57.7e-6, 0.5e-6, root) == pytest.approx(3.46574, rel=1e-4)


def test_missing_terminal_group_fails(tmp_path):
    text = RC.read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("X3 ", "X4 "))]
    path = tmp_path / "rc.spice"
    path.write_text("\n".join(lines) + "\n")
    result = measure(path)
    assert result.returncode != 0
    assert "xpa.xcg" in result.stderr
    assert " = " not in result.stdout


def test_missing_finger_fails(tmp_path):
    path = edited(tmp_path, "X2 vss_pa__t2 pa_in__t2 xpa_mid__t1 vss__t2 sg13_lv_nmos",
                  "X2 vss_pa__t2 pa_in__t2 xpa_mid__t1 vss__t2 sg13_hv_nmos")
    result = measure(path)
    assert result.returncode != 0
    assert "1 fingers of xpa.xcs" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = measure(edited(tmp_path, "Rs4 vss_pa__n1 vss_pa 0.1", "Rs4 vss_pa__n1 vss_pa"))
    assert result.returncode != 0
    assert "cannot read the resistor" in result.stderr
    result = measure(edited(tmp_path, "Rs4 vss_pa__n1 vss_pa 0.1", "Rs4 vss_pa__n1 vss_pa 0.1x"))
    assert result.returncode != 0
    result = measure(edited(tmp_path, "Rs4 vss_pa__n1 vss_pa 0.1", "Rs4 vss_pa__n1 vss_pa 0"))
    assert result.returncode != 0
    assert "resistor of 0 ohm" in result.stderr
    result = measure(edited(tmp_path, "C1 cg_pa__n1 vss 2e-15", "L1 cg_pa__n1 vss 2e-15"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_worst_body_of_each_device():
    resistors = [("b1", "n", 1.0), ("b2", "n", 3.0), ("n", "port", 0.5), ("b3", "port", 2.0),
                 ("b3", "b2", 6.0)]
    nodes = {"b1", "b2", "b3", "n", "port"}
    # b2 sees 3 ohm to n (0.5 on to the port) beside 6 ohm to b3 (2 on to the port)
    b2 = 1 / (1 / 3.5 + 1 / 8.0)
    assert worst_node("order", resistors, nodes, ["b1", "b2"], {"port"}) == pytest.approx(b2)
    assert worst_node("order", resistors, nodes, ["b2", "b1"], {"port"}) == pytest.approx(b2)
    assert worst_node("one", resistors, nodes, ["b1"], {"port"}) == \
        pytest.approx(1.0 + 1 / (1 / 0.5 + 1 / 11.0))
    with pytest.raises(MeasureError, match="no nodes"):
        worst_node("none", resistors, nodes, [], {"port"})


def test_open_body_fails(tmp_path):
    result = measure(edited(tmp_path, "Rb6 vss__t6 vss 0.3", "Rb6 vss__t6 vss__n9 0.3"))
    assert result.returncode != 0
    assert "drv_cs_body_ohm: no resistive path from vss__t6" in result.stderr
    assert " = " not in result.stdout


def test_open_path_fails(tmp_path):
    result = measure(edited(tmp_path, "Rs4 vss_pa__n1 vss_pa 0.1", "Rs4 vss_pa__n9 vss_pa 0.1"))
    assert result.returncode != 0
    assert "pa_source_ohm: no resistive path" in result.stderr
    assert " = " not in result.stdout


def test_open_reference_link_fails(tmp_path):
    result = measure(edited(tmp_path, "Ra4 xref_rsplit__t1 xref_rsplit__t2 35",
                            "Ra4 xref_rsplit__t1 xref_rsplit__n9 35"))
    assert result.returncode != 0
    assert "ref_resistor_ohm: no resistive path" in result.stderr
    assert " = " not in result.stdout


def test_missing_reference_resistor_fails(tmp_path):
    result = measure(without(tmp_path, "X16 "))
    assert result.returncode != 0
    assert "no device of xref.xrsil" in result.stderr
    assert " = " not in result.stdout


def test_capacitance_only_netlist_fails(tmp_path):
    result = measure(without(tmp_path, "R"))
    assert result.returncode != 0
    assert "no rc extraction" in result.stderr


def insert(tmp_path, *inductance):
    target = tmp_path / "wired.spice"
    status = insert_main([str(CASES / "wiring" / "merged.spice"), str(RC), str(target),
                          "--schematic", str(SCHEMATIC), "--pdk-root", str(KIT),
                          "--inductive", str(tmp_path / "inductive.spice"),
                          "--amplifier", str(CASES / "wiring" / "amplifier.spice"),
                          *(f"--arm-inductance={pair}" for pair in inductance)])
    return status, target


def elements(path):
    return {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()
            if line and line[0] in "XRLrl"}


def test_insertion_moves_terminals_onto_the_wiring(tmp_path):
    status, target = insert(tmp_path, "pa=6p", "drv=20p")
    assert status == 0
    wired = elements(target)
    assert wired["X1"][:4] == ["xpa.cs_drain", "xpa.cs_gate", "xpa.cs_source", "xpa.bulk"]
    assert wired["X3"][:4] == ["xpa.cg_drain", "cg_pa", "xpa.mid", "xpa.bulk"]
    assert wired["X7"][:3] == ["xfeedback.damp_pa", "xfeedback.xrd_pa_return", "vss"]
    assert wired["X8"][:4] == ["xdrv.cs_drain", "xdrv.cs_gate", "xdrv.cs_source", "xdrv.bulk"]
    assert wired["rwiring_pa_bulk"] == ["xpa.bulk", "vss", "0.0852941"]
    assert wired["X18"][:4] == ["xmirror.drv_drain", "xmirror.drv_gate", "xmirror.xm1_source", "vss"]
    assert wired["X19"][:4] == ["xmirror.xm2_source", "xmirror.pa_gate", "xmirror.pa_drain", "vss"]
    assert wired["rwiring_pa_replica_source"] == ["xmirror.xm2_source", "vss", "8"]
    assert wired["rwiring_drv_replica_source"] == ["xmirror.xm1_source", "vss", "11"]
    assert wired["rwiring_pa_gate"] == ["xpa.cs_gate", "pa_in", "1"]
    assert wired["rwiring_drv_gate"] == ["xdrv.cs_gate", "drv_in", "2"]
    assert wired["X12"][:4] == ["vss"] * 4
    assert wired["rwiring_pa_source"] == ["xpa.cs_source", "vss_pa", "0.2"]
    assert wired["rwiring_pa_mid"] == ["xpa.cs_drain", "xpa.mid", "1.4"]
    assert wired["rwiring_pa_drain"] == ["xpa.cg_drain", "pa_out", "0.2"]
    assert wired["rwiring_pa_arm"] == ["xfeedback.xrd_pa_return", "xpa.cs_source", "2.15"]
    assert wired["rwiring_drv_arm"] == ["xfeedback.xrd_drv_return", "xdrv.cs_source", "3.5"]
    assert not any(name.startswith("l") for name in wired)
    assert target.read_text().rstrip().endswith(".ends core")


def test_insertion_puts_the_reference_links_in_series(tmp_path):
    status, target = insert(tmp_path, "pa=6p", "drv=20p")
    assert status == 0
    wired = elements(target)
    assert wired["X13"][:4] == ["xref.core", "xref.ngate", "xref.xn2_source", "vss"]
    assert wired["X15"][:3] == ["xref.rsrc", "xref.rsplit", "vss"]
    assert wired["X16"][:3] == ["xref.xrsil_split", "xref.xrsil_return", "vss"]
    assert wired["X17"][:4] == ["xref.ngate", "xref.ngate", "vss", "vss"]
    assert wired["X15"][-1] == "postsim=1" and wired["X16"][-1] == "postsim=1"
    assert wired["rwiring_ref_source"] == ["xref.xn2_source", "xref.rsrc", "11.5"]
    assert wired["rwiring_ref_resistor"] == ["xref.xrsil_split", "xref.rsplit", "35"]
    assert wired["rwiring_ref_return"] == ["xref.xrsil_return", "vss", "30"]


def test_insertion_with_arm_inductance(tmp_path):
    status, target = insert(tmp_path, "pa=50p", "drv=0.1n")
    assert status == 0
    inductive = tmp_path / "inductive.spice"
    wired = elements(inductive)
    assert wired["rwiring_pa_arm"] == ["xfeedback.xrd_pa_return", "xfeedback.xrd_pa_wiring",
                                       "2.15"]
    assert wired["lwiring_pa_arm"] == ["xfeedback.xrd_pa_wiring", "xpa.cs_source", "5e-11"]
    assert wired["lwiring_drv_arm"] == ["xfeedback.xrd_drv_wiring", "xdrv.cs_source", "1e-10"]
    text = inductive.read_text()
    assert ".subckt core_arm_inductance drv_in" in text
    assert ".subckt bitkeel_arm_inductance rf_in" in text
    assert "xcore drv_in drv_out pa_in pa_out vss vss_drv vss_pa core_arm_inductance" in text
    assert ".include" not in text
    assert not any(name.startswith("l") for name in elements(target))


def test_insertion_refuses_an_arm_without_inductance(tmp_path):
    status, _ = insert(tmp_path, "pa=0", "drv=20p")
    assert status != 0


def test_insertion_needs_both_inductances(tmp_path):
    with pytest.raises(SystemExit) as exit_:
        insert(tmp_path, "pa=0")
    assert exit_.value.code != 0


def body_record(path, frequencies=(1.95e9, 3.9e9), drop=None):
    carrier = {"xpa_mid__t1": 0.5, "vss__t1": 0.01j, "vss__t2": -0.02,
               "pa_out__t1": 2.0j, "vss__t3": 0.6, "pa_out__t2": 1.0, "vss__t4": 0.1j,
               "xdrv_mid__t1": 0.4, "vss__t6": 0.004, "drv_out__t1": -1.0, "vss__t7": 0.05}
    vectors = {"frequency": np.array(frequencies, dtype=complex)}
    for node, value in carrier.items():
        if node != drop:
            # the harmonic swaps the worst fingers, so only the carrier's point can give the answer
            vectors[f"v(xdut.xcore.{node})"] = np.array([value, 1.0 / value][:len(frequencies)])
    return write_raw(path, vectors, plotname="AC Analysis")


def test_body_over_drain_ratios(tmp_path):
    found = {}
    body_ratios(body_record(tmp_path / "nodes.raw"), RC, SCHEMATIC, "xdut.xcore.",
                found.__setitem__)
    assert found["body_ratio_pa_cs"] == pytest.approx(0.04)
    assert found["body_ratio_pa_cg"] == pytest.approx(0.3)
    assert found["body_ratio_drv_cs"] == pytest.approx(0.01)
    assert found["body_ratio_drv_cg"] == pytest.approx(0.05)
    assert found["body_ratio_max"] == pytest.approx(0.3)


def test_body_ratios_refuse_a_missing_node_or_carrier(tmp_path):
    with pytest.raises(MeasureError, match="vss__t4"):
        body_ratios(body_record(tmp_path / "a.raw", drop="vss__t4"), RC, SCHEMATIC,
                    "xdut.xcore.", {}.__setitem__)
    with pytest.raises(MeasureError, match="no point at 1.95 GHz"):
        body_ratios(body_record(tmp_path / "b.raw", frequencies=(1.0e9, 3.9e9)), RC, SCHEMATIC,
                    "xdut.xcore.", {}.__setitem__)
