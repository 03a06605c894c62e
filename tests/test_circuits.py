import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BLOCKS = ["refbuf", "pfd", "pump", "filter", "window", "vco_core", "tank_array", "dac6",
          "bias", "prescaler", "counter", "outbuf"]
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def statements(path):
    """Element lines with continuations joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = re.sub(r"\s;.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(path):
    return [line.split()[1] for line in statements(path) if line.lower().startswith(".subckt")]


def own_names():
    return {name for path in CIRCUITS.glob("*.spice") for name in subcircuits(path)}


def instance_model(line):
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[-1]


@pytest.mark.parametrize("block", BLOCKS)
def test_block_file_holds_its_own_subcircuit(block):
    path = CIRCUITS / f"{block}.spice"
    assert subcircuits(path) == [block]


def violations(path, allowed):
    found = []
    for line in statements(path):
        if line.startswith("."):
            continue
        kind = line[0].lower()
        if kind == "c":
            if not line.lower().startswith("cw"):
                found.append(f"{line!r} is a capacitor that is not a wire load")
        elif kind != "x":
            found.append(f"{line!r} is not a kit device or a block")
        elif instance_model(line) not in allowed:
            found.append(f"{line!r} names {instance_model(line)}, which is neither the kit's nor a block")
        elif instance_model(line) not in KIT and re.search(r"\bm\s*=", line, re.I):
            found.append(f"{line!r} puts m= on a block")
    return found


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.spice")), ids=lambda path: path.name)
def test_circuits_hold_kit_devices_only(path):
    assert violations(path, KIT | own_names()) == []


def test_top_level_uses_every_block():
    used = {instance_model(line) for line in statements(CIRCUITS / "pll.spice") if line[0].lower() == "x"}
    assert set(BLOCKS) <= used


def test_sign_off_lists_every_block_with_its_schematic():
    text = (ROOT / "signoff" / "pll.toml").read_text()
    cells = re.search(r"cells = \[([^\]]*)\]", text)[1]
    assert sorted(re.findall(r'"(\w+)"', cells)) == sorted(BLOCKS)
    assert 'schematic = "circuits/{cell}.spice"' in text


def test_the_check_refuses_ideal_parts(tmp_path):
    planted = tmp_path / "planted.spice"
    planted.write_text("* planted\n.subckt planted a b vss\nvbias a b 0.6\nc1 a vss 1p\n"
                       "xr a b vss resistor r=1k\nxd a b vss filter m=2\n.ends planted\n")
    found = violations(planted, KIT | {"filter"})
    assert len(found) == 4
    assert "vbias" in found[0] and "c1" in found[1] and "resistor" in found[2] and "m=" in found[3]
