import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("fingers", pathlib.Path(__file__).parent.parent / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

FLAT = """* made up for the test
.subckt cell_flat a b g
+ vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=5 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=1
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_turned_the_other_way_add_to_the_right_terminal():
    merged = devices(fingers.merge(FLAT, "cell"))
    first = merged["X0"]
    assert first[1:5] == ["a", "g", "b", "vss"]
    values = dict(item.split("=") for item in first[6:])
    # drain a: 1 from X0 and 0.5 from X1's source; source b: 2 and 3
    assert float(values["nf"]) == 2
    assert float(values["w"]) == pytest.approx(10)
    assert "m" not in values
    assert float(values["ad"]) == pytest.approx(1.5)
    assert float(values["as"]) == pytest.approx(5)
    assert float(values["pd"]) == pytest.approx(7)
    assert float(values["ps"]) == pytest.approx(14)


def test_other_length_stays_apart_and_the_rest_is_kept():
    text = fingers.merge(FLAT, "cell")
    merged = devices(text)
    assert len([d for d in merged.values() if "sky130_fd_pr__nfet_01v8" in d]) == 2
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "C0 a vss 1.5f" in text
    assert ".subckt cell a b g vss" in text


@pytest.mark.parametrize("text", [
    "",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n",
    ".subckt c a\nX0 a g b sky130_fd_pr__nfet_01v8 w=5 l=0.5\n.ends\n",
    ".subckt c a\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=x w=5 l=0.5\n.ends\n",
    ".subckt c a\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1\n.ends\n",
    ".subckt c a\nC0 a 0 1f\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text, "c")
