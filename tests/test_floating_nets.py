# Removal of the nets that only capacitors reach from an extracted netlist
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "floating_nets.py"
spec = importlib.util.spec_from_file_location("floating_nets", SCRIPT)
floating_nets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floating_nets)


def netlist(*lines):
    return "\n".join(["* ladder, extracted by Magic", ".subckt ladder a b vss",
                      "X0 a b vss rppd l=14u w=2u b=0", *lines, ".ends ladder"]) + "\n"


def reduce(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    status = floating_nets.main(str(source), str(target))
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
