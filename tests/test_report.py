# Capacitor array extraction report
import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "report.py"
spec = importlib.util.spec_from_file_location("report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

PORTS = "xp xn tp tn bfp bfn bsp bsn bcp bcn u0p u1p u0n u1n vss"


def netlist(*capacitors, ends=True):
    lines = ["* cap_array, extracted by Magic", ".subckt cap_array " + PORTS,
             "X0 xp bfp cap_cmim l=3.6u w=3.6u", "X1 tp u0p cap_cmim l=3.6u w=3.6u"]
    lines += ["Cw%d %s" % (index, text) for index, text in enumerate(capacitors)]
    return "\n".join(lines + ([".ends cap_array"] if ends else [])) + "\n"


def figures(tmp_path, text):
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    values = report.figures(*report.read(path))
    return {name: value for name, (value, _) in values.items()}, values


def test_known_figures(tmp_path):
    values, _ = figures(tmp_path, netlist(
        "xp bsp 500a", "bsp xp 20a", "xp bfp 5.1e-16", "xn bsn 400a", "xn bfn 400a",
        "u1p xp 1.5a", "tp vss 1.25f", "tp u0p 300a", "tp xp 400a", "tp bsp 0.25f", "tn vss 2f"))
    assert values["trim_to_summing_af"] == pytest.approx(1.5)
    assert values["route_asymmetry_af"] == pytest.approx(10.0)
    assert values["bridge_wiring_ff"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second, worst, where", [
    ("u0p xp 0.8a", "xn u1n 1.7a", 1.7, "u1n to xn"),
    ("u0p xp 1.7a", "xn u1n 0.8a", 1.7, "u0p to xp"),
    ("bcn xp 3a", "bcp xn 1a", 3.0, "bcn to xp"),
])
def test_worst_trim_coupling(tmp_path, first, second, worst, where):
    values, detail = figures(tmp_path, netlist("xp bsp 1f", first, second))
    assert values["trim_to_summing_af"] == pytest.approx(worst)
    assert detail["trim_to_summing_af"][1] == where


@pytest.mark.parametrize("couplings, worst, side", [
    (["xp bsp 105a", "xp bfp 100a", "xn bsn 200a", "xn bfn 230a"], 30.0, "side n"),
    (["xp bsp 100a", "xp bfp 130a", "xn bsn 205a", "xn bfn 200a"], 30.0, "side p"),
])
def test_worst_route_asymmetry(tmp_path, couplings, worst, side):
    values, detail = figures(tmp_path, netlist(*couplings))
    assert values["route_asymmetry_af"] == pytest.approx(worst)
    assert detail["route_asymmetry_af"][1] == side


@pytest.mark.parametrize("couplings, worst, node", [
    (["tp vss 1f", "tn vss 2.5f", "tn u0n 9f"], 2.5, "tn"),
    (["tp vss 2.5f", "tp xn 0.5f", "tn vss 2.5f", "tp bcp 9f"], 3.0, "tp"),
])
def test_worst_bridge_wiring(tmp_path, couplings, worst, node):
    values, detail = figures(tmp_path, netlist("xp bsp 1f", *couplings))
    assert values["bridge_wiring_ff"] == pytest.approx(worst)
    assert detail["bridge_wiring_ff"][1] == node


@pytest.mark.parametrize("text, message", [
    (netlist("xp bsp 1f", "tp vss 1q"), "unreadable value"),
    (netlist("xp bsp 1f", ends=False), "truncated"),
    (netlist("xp bsp 1f").replace("cap_array " + PORTS, "cap_array xp xn"), "ports missing"),
    (netlist("xp bsp 1f", "tp vss"), "fields"),
    (netlist(), "no capacitors"),
])
def test_refuses_garbled_netlists(tmp_path, text, message):
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    with pytest.raises(report.NetlistError, match=message):
        report.read(path)


def test_script_fails_on_a_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such file" in run.stdout


def test_script_fails_on_a_garbled_netlist(tmp_path):
    path = tmp_path / "cap_array.spice"
    path.write_text(netlist("xp bsp 1f", "tp vss 1f").replace(".ends", "C9 tp"))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode != 0


def test_script_prints_every_figure(tmp_path):
    path = tmp_path / "cap_array.spice"
    path.write_text(netlist("xp bsp 1f", "xp bfp 1f", "tp vss 1f"))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode == 0
    for name in report.LIMITS:
        assert "%s = " % name in run.stdout
