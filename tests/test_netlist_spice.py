import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "scripts" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "netlist_known.json"
KIT = CASES / "kit_cells.spice"
EXPECTED = CASES / "netlist_known.spice"


def convert(netlist, kit, output):
    return subprocess.run(
        [sys.executable, str(CONVERTER), str(netlist), "--kit", str(kit), "--output", str(output)],
        capture_output=True,
        text=True,
    )


def test_known_netlist(tmp_path):
    output = tmp_path / "toggle.spice"
    result = convert(NETLIST, KIT, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == EXPECTED.read_text()


def test_pins_follow_the_kit_not_the_netlist(tmp_path):
    design = json.loads(NETLIST.read_text())
    for cell in design["modules"]["toggle"]["cells"].values():
        cell["connections"] = dict(reversed(list(cell["connections"].items())))
    netlist = tmp_path / "reordered.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "toggle.spice"
    result = convert(netlist, KIT, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[2:] == EXPECTED.read_text().splitlines()[2:]


def test_swapped_kit_order_changes_the_instance(tmp_path):
    kit = tmp_path / "kit_swapped.spice"
    kit.write_text(KIT.read_text().replace("inv_1 A VGND VNB VPB VPWR Y", "inv_1 Y VGND VNB VPB VPWR A"))
    output = tmp_path / "toggle.spice"
    result = convert(NETLIST, kit, output)
    assert result.returncode == 0, result.stderr
    assert "Xinvert next VGND VGND VPWR VPWR Q sky130_fd_sc_hd__inv_1" in output.read_text()


def test_pin_unknown_to_the_kit_fails(tmp_path):
    design = json.loads(NETLIST.read_text())
    invert = design["modules"]["toggle"]["cells"]["invert"]
    invert["connections"]["Z"] = invert["connections"].pop("Y")
    netlist = tmp_path / "wrong_pin.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "toggle.spice"
    result = convert(netlist, KIT, output)
    assert result.returncode != 0
    assert "invert" in result.stderr
    assert not output.exists()


def test_missing_input_pin_fails(tmp_path):
    design = json.loads(NETLIST.read_text())
    del design["modules"]["toggle"]["cells"]["$abc$12$flop"]["connections"]["RESET_B"]
    netlist = tmp_path / "missing_pin.json"
    netlist.write_text(json.dumps(design))
    result = convert(netlist, KIT, tmp_path / "toggle.spice")
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = convert(tmp_path / "absent.json", KIT, tmp_path / "toggle.spice")
    assert result.returncode != 0


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.json"
    netlist.write_text(NETLIST.read_text()[:400])
    result = convert(netlist, KIT, tmp_path / "toggle.spice")
    assert result.returncode != 0
    assert "not a Yosys JSON netlist" in result.stderr


def test_missing_kit_fails(tmp_path):
    result = convert(NETLIST, tmp_path / "absent.spice", tmp_path / "toggle.spice")
    assert result.returncode != 0
