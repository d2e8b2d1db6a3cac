import importlib.util
from pathlib import Path

import pytest

from shifter import spread

PATH = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", PATH)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* oscillator_core, extracted by Magic
.subckt oscillator_core p n s g vss
X0 p g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.19p ps=1.38u w=2u l=0.13u pre_layout=0
X1 s g p vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 p g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 s p s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.8p ps=4u w=2u l=0.25u pre_layout=0
X4 s p s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.25u pre_layout=0
X5 p n vss rsil l=35u w=2u
Cw0 p vss 1.5f
.ends oscillator_core
"""


def values(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_merge_by_gate_and_diffusion_nets():
    text, fingers, devices, instances = merge_fingers.merged_netlist(EXTRACTED, groups=1)
    assert (fingers, devices, instances) == (5, 2, 2)
    pair = next(line for line in text.splitlines() if line.startswith("X0 "))
    merged = values(pair)
    assert pair.split()[1:4] == ["p", "g", "s"]
    assert (merged["w"], merged["ng"], merged["l"]) == ("6u", "3", "0.13u")
    # the swapped finger's source area counts on the drain side
    assert merged["ad"] == "1.14p" and merged["as"] == "0.38p"
    assert merged["pd"] == "7.14u" and merged["ps"] == "2.76u"
    assert merged["pre_layout"] == "0"


def test_groups_share_the_fingers_and_the_diffusion():
    text, fingers, devices, instances = merge_fingers.merged_netlist(EXTRACTED, groups=2)
    assert (fingers, devices, instances) == (5, 2, 4)
    lines = text.splitlines()
    first = values(next(line for line in lines if line.startswith("X0 ")))
    second = values(next(line for line in lines if line.startswith("X1 ")))
    # X0 and X2 in one group, X1 in the other, the drain area of 1.14p shared two to one
    assert (first["w"], first["ng"], second["w"], second["ng"]) == ("4u", "2", "2u", "1")
    assert (first["ad"], second["ad"]) == ("0.76p", "0.38p")
    assert "X2 " not in text


def test_a_transistor_keeps_four_groups_by_default():
    fingers = "".join(f"X{index} p g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u\n" for index in range(10))
    text, _, devices, instances = merge_fingers.merged_netlist(f".subckt c p g s vss\n{fingers}.ends\n")
    assert (devices, instances) == (1, 4)
    assert sorted(values(line)["ng"] for line in text.splitlines() if line.startswith("X")) == ["2", "2", "3", "3"]


def test_varactor_diffusion_is_split_evenly():
    text, _, _, _ = merge_fingers.merged_netlist(EXTRACTED, groups=1)
    varactor = values(next(line for line in text.splitlines() if line.startswith("X3 ")))
    assert varactor["ad"] == varactor["as"] == "0.78p"
    assert varactor["pd"] == varactor["ps"] == "4.38u"


def test_other_lines_are_kept():
    text, _, _, _ = merge_fingers.merged_netlist(EXTRACTED, groups=1)
    assert "X5 p n vss rsil l=35u w=2u" in text
    assert "Cw0 p vss 1.5f" in text
    assert "X1 " not in text


def test_fingers_with_other_parameters_are_refused():
    with pytest.raises(merge_fingers.MergeError, match="differs"):
        merge_fingers.merged_netlist(EXTRACTED.replace("l=0.13u pre_layout=0\nX1", "l=0.13u pre_layout=1\nX1"))


def test_a_netlist_without_transistors_is_refused(tmp_path, capsys):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nR1 a b 1k\n.ends\n")
    assert merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert "no transistor" in capsys.readouterr().err


def test_spread_counts_the_flat_core_to_its_blocks():
    text = EXTRACTED
    ring_only = spread.netlist_with(text, ("coupling_ring",))
    assert "rsil l=35u w=2u\n" in ring_only and ring_only.count("mm_ok=0") == 5
    core_only = spread.netlist_with(text, ("lc_core",))
    assert core_only.count("mm_ok=0") == 1 and "rsil l=35u w=2u mm_ok=0" in core_only
