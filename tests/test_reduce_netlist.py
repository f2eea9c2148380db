import subprocess
import sys
from pathlib import Path

import pytest

PROGRAM = Path(__file__).resolve().parents[1] / "tools" / "reduce_netlist.py"
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = CASES / "bank_pair_extracted.spice"
SCHEMATIC = CASES / "bank_pair_schematic.spice"


def reduce(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    out = tmp_path / "reduced.spice"
    done = subprocess.run([sys.executable, str(PROGRAM), str(extracted), str(schematic), str(out)],
                          capture_output=True, text=True)
    return done, out


def elements(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_identical_plates_join_and_take_the_schematic_name(tmp_path):
    done, out = reduce(tmp_path)
    assert done.returncode == 0, done.stderr
    found = elements(out)
    assert found["X0"][:3] == ["X0", "XG", "P0"]
    assert found["X1"][:3] == ["X1", "XG", "P0"]
    assert found["X6"][:3] == ["X6", "XG", "Q0"]
    assert "1 joined nets, 2 named after the schematic" in out.read_text()


def test_fingers_either_way_round_become_one_instance(tmp_path):
    _, out = reduce(tmp_path)
    switches = [words for words in elements(out).values() if "B" in words[1:5]]
    assert len(switches) == 1
    words = switches[0]
    assert params(words)["m"] == "4"
    drain, source = words[1], words[3]
    sides = params(words)
    # the plate side keeps the shared half of the diffusion
    plate_area = sides["ad"] if drain == "P0" else sides["as"]
    ground_area = sides["as"] if drain == "P0" else sides["ad"]
    assert (plate_area, ground_area) == ("0.1615p", "0.289p")


def test_unlike_nets_and_sizes_stay_apart(tmp_path):
    _, out = reduce(tmp_path)
    found = elements(out)
    assert "X7" in found and params(found["X7"]).get("m") is None
    drivers = [words for words in found.values() if words[1:3] == ["VDD", "VDD"]]
    assert sorted(params(words)["w"] for words in drivers) == ["0.85u", "1.7u"]


def test_dummies_go_and_parallel_wiring_adds_up(tmp_path):
    _, out = reduce(tmp_path)
    found = elements(out)
    assert "X8" not in found
    assert "Cw3" not in found
    wires = {tuple(sorted(words[1:3])): float(words[3]) for name, words in found.items() if name.startswith("C")}
    assert wires[("P0", "VSS")] == pytest.approx(3.5e-15, rel=1e-6)
    assert wires[("Q0", "XG")] == pytest.approx(0.4e-15, rel=1e-6)
    assert len(wires) == 2


def test_unlike_plates_in_either_order_stay_apart(tmp_path):
    text = EXTRACTED.read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("X4 VSS B net_2", "X4 VSS VBB net_2").replace("X5 net_2 B", "X5 net_2 VBB"))
    done, out = reduce(tmp_path, extracted=swapped)
    assert done.returncode == 0, done.stderr
    found = elements(out)
    assert found["X0"][2] != found["X1"][2]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".ends pair\n", ""),
    lambda text: text.replace("w=0.85u l=0.13u pre_layout=0\nX3", "w=0.8 5u l=0.13u pre_layout=0\nX3"),
    lambda text: text.replace("Cw0 net_1 VSS 1e-15", "Cw0 net_1 VSS 1e-15x"),
    lambda text: text.replace("X2 VSS B net_1 VSS", "X2 VSS B net_1"),
    lambda text: "",
    lambda text: text.replace("pre_layout=0\nX3", "pre_layout=0 $ switch finger\nX3"),
    lambda text: text.replace("pre_layout=0\nX3", "pre_layout=0 ;switch finger\nX3"),
    lambda text: text.replace("Cw0 net_1 VSS 1e-15", "Cw0 net_1 VSS 1e-15 m=4"),
    lambda text: text.replace("w=1.7u l=0.13u pre_layout=0", "w=1.7u l=0.13u pre_layout=0 m=1.5"),
], ids=["no ends", "torn number", "bad value", "three nets", "empty", "dollar comment", "semicolon comment",
        "wiring with m", "fractional m"])
def test_garbled_input_fails(tmp_path, edit):
    broken = tmp_path / "broken.spice"
    broken.write_text(edit(EXTRACTED.read_text()))
    done, out = reduce(tmp_path, extracted=broken)
    assert done.returncode == 1
    assert "reduce_netlist:" in done.stderr
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    done, out = reduce(tmp_path, extracted=tmp_path / "absent.spice")
    assert done.returncode == 1 and not out.exists()


def test_plates_behind_unlike_resistors_stay_apart(tmp_path):
    text = EXTRACTED.read_text().replace("Cw0 net_1 VSS 1e-15", "R0 net_1 VBB 1k\nCw0 net_1 VSS 1e-15")
    changed = tmp_path / "resistor.spice"
    changed.write_text(text.replace("R0 net_1 VBB 1k", "R0 net_1 VBB 1k\nR1 net_2 VDD 1k"))
    done, out = reduce(tmp_path, extracted=changed)
    assert done.returncode == 0, done.stderr
    found = elements(out)
    assert found["X0"][2] != found["X1"][2]


def test_floating_metal_stays_apart(tmp_path):
    text = EXTRACTED.read_text().replace(".ends pair", "Cw5 XG float_1 1f\nCw6 B float_2 1f\n"
                                         "Rfloat0 float_1 0 1e15\nRfloat1 float_2 0 1e15\n.ends pair")
    changed = tmp_path / "floating.spice"
    changed.write_text(text)
    done, out = reduce(tmp_path, extracted=changed)
    assert done.returncode == 0, done.stderr
    wires = {words[0]: words for words in (line.split() for line in out.read_text().splitlines()) if words}
    assert wires["Cw5"][2] == "float_1" and wires["Cw6"][2] == "float_2"


def test_continuation_after_a_comment_belongs_to_the_device(tmp_path):
    text = EXTRACTED.read_text().replace(
        "X7 net_3 VBB VSS VSS sg13_lv_nmos ad=0.1615p pd=1.23u as=0.289p ps=2.38u w=0.85u l=0.13u pre_layout=0",
        "X7 net_3 VBB VSS VSS sg13_lv_nmos ad=0.1615p pd=1.23u as=0.289p ps=2.38u\n* hold finger\n+ w=0.85u l=0.13u pre_layout=0")
    changed = tmp_path / "continued.spice"
    changed.write_text(text)
    done, out = reduce(tmp_path, extracted=changed)
    assert done.returncode == 0, done.stderr
    assert params(elements(out)["X7"])["w"] == "0.85u"
