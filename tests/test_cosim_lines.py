import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CODES = "{band 57 dp1 20 dp2 6 dn1 41 dn2 59}"


def library(folder, outputs_first, held="tank_en pump_en"):
    objects = folder / "_obj_dir"
    objects.mkdir(parents=True)
    (objects / "inputs.h").write_text("VL_DATA(10,pins,9,0)\nVL_DATA(31,codes,30,0)\n")
    (folder / "pll_cosim.held").write_text(held + "\n")
    ports = ["VL_DATA(16,lines,15,0)", "VL_DATA(31,code_lines,30,0)"]
    if not outputs_first:
        ports.reverse()
    (objects / "outputs.h").write_text("\n".join(ports) + "\n")
    return folder / "pll_cosim.so"


def tcl(script, folder):
    path = folder / "case.tcl"
    path.write_text(f"source {ROOT}/bench/sim.tcl\nsource {ROOT}/bench/logic.tcl\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def terms(text):
    return dict(re.findall(r"v\((\S+)\)=(\S+)", text))


def test_preset_levels_follow_the_codes(tmp_path):
    result = tcl(f"puts [logic::preset_levels {CODES} 3 0]", tmp_path)
    assert result.returncode == 0, result.stderr
    levels = dict(zip(*[iter(result.stdout.split())] * 2))
    # 57 = 0111001, 20 = 010100, pump 3 = 011
    assert [levels[f"band{bit}"] for bit in range(7)] == ["1", "0", "0", "1", "1", "1", "0"]
    assert [levels[f"dp1_{bit}"] for bit in range(6)] == ["0", "0", "1", "0", "1", "0"]
    assert [levels[f"icp{bit}"] for bit in range(3)] == ["1", "1", "0"]
    assert levels["preset"] == "1" and levels["run"] == "0"
    # the wrapper's pump lead spans its whole oscillator wait, so the pump is on from the start
    assert levels["pump_en"] == "1"
    assert levels["tank_en"] == "1" and levels["n31"] == "0"
    # the other enables wait for the sequencer
    assert levels["div_en"] == "0" and levels["ref_en"] == "0" and levels["out_en"] == "0"


@pytest.mark.parametrize("outputs_first", [True, False])
def test_start_levels_match_the_bridge_nodes(tmp_path, outputs_first):
    path = library(tmp_path, outputs_first)
    nets = "{run run_net}"
    result = tcl(f"puts [logic::cosim_lines {path} 1.2 {CODES} 3 0 1 {nets}]\nputs START\n"
                 f"puts [logic::cosim_start {path} 1.2 {CODES} 3 0 {nets}]", tmp_path)
    assert result.returncode == 0, result.stderr
    lines, start = result.stdout.split("START")
    start = terms(start)
    resistors = re.findall(r"^rlg_(\w+) (lg_d\d+) (\S+) 1k$", lines, re.M)
    assert len(resistors) == 47
    for net, node, target in resistors:
        assert start[node] == start[target], net
    named = {net: start[target] for net, _, target in resistors}
    assert "run_net" in start and start["run_net"] == "0"
    assert named["band0"] == "1.2" and named["band1"] == "0"
    assert named["icp2"] == "0" and named["icp0"] == "1.2"
    assert named["preset"] == "1.2" and named["busy"] == "1.2" and named["pump_en"] == "1.2"
    first = resistors[0][0]
    assert first == ("tank_en" if outputs_first else "band6")


def test_start_levels_of_enables_from_the_sequencer(tmp_path):
    path = library(tmp_path, True, held="tank_en")
    result = tcl(f"puts [logic::cosim_start {path} 1.2 {CODES} 3 0]", tmp_path)
    assert result.returncode == 0, result.stderr
    start = terms(result.stdout)
    assert start["tank_en"] == "1.2" and start["pump_en"] == "0"


@pytest.mark.parametrize("held", [None, "pump_en div_en"])
def test_start_needs_the_held_enables(tmp_path, held):
    path = library(tmp_path, True, held=held or "")
    if held is None:
        (tmp_path / "pll_cosim.held").unlink()
    result = tcl(f"puts [logic::cosim_start {path} 1.2 {CODES} 3 0]", tmp_path)
    assert result.returncode != 0
    assert ("no " if held is None else "div_en") in result.stderr


def test_an_enable_the_wrapper_does_not_hold_is_refused(tmp_path):
    result = tcl(f"logic::cosim_build {tmp_path}/cosim 16 {{div_en}}", tmp_path)
    assert result.returncode != 0
    assert "div_en" in result.stderr


def test_wrapper_ports_name_no_long_pulse_flag():
    text = (ROOT / "logic" / "pll_cosim.sv").read_text()
    assert "input  logic [9:0]  pins" in text
    assert "up_long" not in text and "dn_long" not in text


def test_start_needs_the_library_headers(tmp_path):
    result = tcl(f"puts [logic::cosim_start {tmp_path}/pll_cosim.so 1.2 {CODES} 3 0]", tmp_path)
    assert result.returncode != 0
    assert "no " in result.stderr
