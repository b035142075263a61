import pytest

import merge_devices
from merge_devices import MergeError

HEAD = ".subckt cell a b g vdd vss\n"
TAIL = ".ends cell\n"


def finger(name, d, g, s, ad=0.3, as_=0.3, pd=2.0, ps=2.0, w=1.5, l=0.15, model="nfet_01v8"):
    return f"{name} {d} {g} {s} vss sky130_fd_pr__{model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n"


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def field(words, key):
    return float(next(word.split("=")[1] for word in words if word.startswith(key + "=")))


@pytest.mark.parametrize("flipped", [False, True])
def test_fingers_in_either_orientation_join(flipped):
    second = finger("X1", "b", "g", "a", ad=0.5, as_=0.7, pd=3, ps=4) if flipped else finger("X1", "a", "g", "b", ad=0.7, as_=0.5, pd=4, ps=3)
    text = HEAD + finger("X0", "a", "g", "b", ad=0.2, as_=0.1, pd=1, ps=2) + second + TAIL
    found = devices(merge_devices.merge(text))
    assert len(found) == 1
    words = found[0]
    assert words[1:4] == ["a", "g", "b"]
    assert field(words, "w") == pytest.approx(3.0) and field(words, "nf") == 2
    assert field(words, "ad") == pytest.approx(0.9) and field(words, "as") == pytest.approx(0.6)
    assert field(words, "pd") == pytest.approx(5) and field(words, "ps") == pytest.approx(5)


def test_different_gates_widths_or_models_stay_apart():
    text = HEAD + finger("X0", "a", "g", "b") + finger("X1", "a", "vdd", "b") + finger("X2", "a", "g", "b", w=2.0)
    text += finger("X3", "a", "g", "b", model="nfet_01v8_lvt") + finger("X4", "a", "g", "vss") + TAIL
    assert len(devices(merge_devices.merge(text))) == 5


def test_a_shorted_dummy_gives_its_junctions_to_its_net():
    text = HEAD + finger("X0", "a", "g", "b", ad=0.2, as_=0.1, pd=1, ps=2) + finger("X1", "b", "b", "b", ad=0.4, as_=5.0, pd=3, ps=40) + TAIL
    found = devices(merge_devices.merge(text))
    assert len(found) == 1
    assert field(found[0], "as") == pytest.approx(5.5) and field(found[0], "ps") == pytest.approx(45)
    assert field(found[0], "ad") == pytest.approx(0.2)


def test_a_dummy_alone_on_its_net_is_kept():
    text = HEAD + finger("X0", "a", "g", "b") + finger("X1", "vdd", "vdd", "vdd") + TAIL
    assert len(devices(merge_devices.merge(text))) == 2


def test_resistors_and_capacitors_pass_and_a_shorted_resistor_goes():
    text = HEAD + "X5 a b vss sky130_fd_pr__res_high_po_0p35 l=1.07\nX6 vdd vdd vss sky130_fd_pr__res_high_po_0p35 l=1.07\n"
    text += "Cw0 a b 1e-16\n" + TAIL
    merged = merge_devices.merge(text)
    assert "X5 a b vss" in merged and "X6" not in merged and "Cw0 a b 1e-16" in merged


@pytest.mark.parametrize("text", [
    HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1.5\n" + TAIL,
    HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2\n" + TAIL,
    HEAD + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1.5 l=abc\n" + TAIL,
    HEAD + "L1 a b 1n\n" + TAIL,
    HEAD + finger("X0", "a", "g", "b"),
    finger("X0", "a", "g", "b"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MergeError):
        merge_devices.merge(text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MergeError):
        merge_devices.main(tmp_path / "none.spice", tmp_path / "out.spice")
