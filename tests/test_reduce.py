# Reduction of an extracted netlist for the stage
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "reduce.py"
spec = importlib.util.spec_from_file_location("reduce", SCRIPT)
reduce_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_module)


def netlist(*lines):
    return "\n".join(["* ladder, extracted by Magic", ".subckt ladder a b vss",
                      "X0 a b vss rppd l=14u w=2u b=0", *lines, ".ends ladder"]) + "\n"


def reduce(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    status = reduce_module.main(str(source), str(target))
    if status:
        return status, None
    caps = {}
    for line in target.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            caps[tuple(words[1:3])] = float(words[3])
    return status, (target.read_text(), caps)


def test_a_body_net_becomes_the_series_capacitance_between_its_neighbours(tmp_path):
    status, (text, caps) = reduce(tmp_path, netlist(
        "Cw0 net_0_7 a 1e-15", "Cw1 net_0_7 vss 3e-15", "Cw2 a b 2e-15", "Rfloat0 net_0_7 0 1e15"))
    assert status == 0
    assert caps == {("a", "b"): pytest.approx(2e-15), ("a", "vss"): pytest.approx(0.75e-15)}
    assert "net_0_7" not in text and "Rfloat" not in text
    assert "X0 a b vss rppd" in text


def test_three_arms_give_every_pair_its_share(tmp_path):
    status, (_, caps) = reduce(tmp_path, netlist(
        "Cw0 n a 1e-15", "Cw1 n b 1e-15", "Cw2 n vss 2e-15", "Rfloat0 n 0 1e15"))
    assert status == 0
    assert caps[("a", "b")] == pytest.approx(0.25e-15)
    assert caps[("a", "vss")] == pytest.approx(0.5e-15)
    assert caps[("b", "vss")] == pytest.approx(0.5e-15)


def test_a_chain_of_body_nets_is_removed_one_after_the_other(tmp_path):
    # a - 1f - m - 1f - n - 1f - b: the three in series give a third of a femtofarad
    status, (_, caps) = reduce(tmp_path, netlist(
        "Cw0 m a 1e-15", "Cw1 m n 1e-15", "Cw2 n b 1e-15", "Rfloat0 m 0 1e15", "Rfloat1 n 0 1e15"))
    assert status == 0
    assert caps == {("a", "b"): pytest.approx(1e-15 / 3)}


def test_a_net_that_only_capacitors_reach_but_the_extraction_did_not_tie_fails(tmp_path, capsys):
    status, _ = reduce(tmp_path, netlist("Cw0 net_0_7 a 1e-15", "Cw1 net_0_7 vss 3e-15"))
    assert status == 1
    assert "not the nets that the extraction ties off" in capsys.readouterr().err


def test_a_file_with_no_subcircuit_fails(tmp_path, capsys):
    status, _ = reduce(tmp_path, "Cw0 a b 1e-15\n")
    assert status == 1
    assert "no subcircuit" in capsys.readouterr().err


def test_a_shorted_dummy_is_dropped(tmp_path):
    status, (text, _) = reduce(tmp_path, netlist("X1 vss vss vss rppd l=14u w=2u b=0", "X2 vss vss cap_cmim l=3u w=3u",
                                                 "Cw0 a vss 1e-15"))
    assert status == 0
    assert "X1 " not in text and "X2 " not in text and "X0 a b vss rppd" in text


def test_fingers_of_one_transistor_become_one_device_whatever_their_orientation(tmp_path):
    status, (text, _) = reduce(tmp_path, netlist(
        "X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0",
        "X2 s g d vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.13u pre_layout=0",
        "X3 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0",
        "Cw0 d vss 1e-15"))
    assert status == 0
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert "X1 d g s vss sg13_lv_nmos ad=5e-12 pd=1.4e-05 as=5e-12 ps=1.4e-05 w=1e-05 l=0.13u ng=2 pre_layout=0" in devices
    assert any(line.startswith("X3 d g2 s vss sg13_lv_nmos") and "ng=1" in line for line in devices)
    assert len(devices) == 3


def test_an_element_that_is_not_a_subcircuit_or_wiring_capacitor_fails(tmp_path, capsys):
    status, _ = reduce(tmp_path, netlist("R1 a b 1k"))
    assert status == 1
    assert "does not know" in capsys.readouterr().err
