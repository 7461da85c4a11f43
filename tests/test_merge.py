import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

HEAD = ".subckt cell in out vdd vss\n"
TAIL = "C0 out vss 1.5e-15\nR1 in out 100\n.ends\n"
FINGER = "sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].startswith("sg13_"):
            found[tokens[0]] = (tokens[1:5], dict(token.split("=") for token in tokens[6:]))
    return found


def number(text):
    return merge.value(text)


# known answers

def test_four_fingers_become_one_device_of_multiplier_four():
    body = "".join(f"X{k} out in vdd vdd {FINGER}\n" for k in range(4))
    text, before, after = merge.merge(HEAD + body + TAIL)
    assert (before, after) == (4, 1)
    (nets, params), = devices(text).values()
    assert nets == ["out", "in", "vdd", "vdd"]
    assert number(params["w"]) == pytest.approx(4e-6)
    assert params["m"] == "4"
    assert "ng" not in params
    assert number(params["ad"]) == pytest.approx(0.76e-12)
    assert number(params["as"]) == pytest.approx(1.36e-12)
    assert number(params["pd"]) == pytest.approx(4.38e-6)
    assert number(params["ps"]) == pytest.approx(8.68e-6)
    assert number(params["l"]) == pytest.approx(0.13e-6)
    assert params["pre_layout"] == "0"


def test_four_fingers_become_one_device_of_four_gates_with_ng():
    body = "".join(f"X{k} out in vdd vdd {FINGER}\n" for k in range(4))
    text, before, after = merge.merge(HEAD + body + TAIL, ng=True)
    assert (before, after) == (4, 1)
    (nets, params), = devices(text).values()
    assert number(params["w"]) == pytest.approx(16e-6)
    assert params["ng"] == "4"
    assert "m" not in params
    assert number(params["ad"]) == pytest.approx(4 * 0.76e-12)
    assert number(params["as"]) == pytest.approx(4 * 1.36e-12)
    assert number(params["pd"]) == pytest.approx(4 * 4.38e-6)
    assert number(params["ps"]) == pytest.approx(4 * 8.68e-6)


@pytest.mark.parametrize("ng, share", [(False, 2), (True, 1)])
def test_swapped_drain_and_source_merge_with_their_areas_swapped(ng, share):
    body = (f"X0 out in vdd vdd {FINGER}\n"
            "X1 vdd in out vdd sg13_lv_pmos ad=2p pd=9u as=0.5p ps=3u w=4u l=0.13u pre_layout=0\n")
    text, before, after = merge.merge(HEAD + body + TAIL, ng=ng)
    assert (before, after) == (2, 1)
    (nets, params), = devices(text).values()
    assert nets[0] == "out" and nets[2] == "vdd"
    assert number(params["ad"]) == pytest.approx((0.76e-12 + 0.5e-12) / share)
    assert number(params["as"]) == pytest.approx((1.36e-12 + 2e-12) / share)
    assert number(params["pd"]) == pytest.approx((4.38e-6 + 3e-6) / share)
    assert number(params["ps"]) == pytest.approx((8.68e-6 + 9e-6) / share)


def test_fingers_of_other_widths_merge_only_with_ng():
    body = f"X0 out in vdd vdd {FINGER}\nX1 out in vdd vdd {FINGER.replace('w=4u', 'w=2u')}\n"
    assert merge.merge(HEAD + body + TAIL)[1:] == (2, 2)
    assert merge.merge(HEAD + body + TAIL, ng=True)[1:] == (2, 1)


def test_other_nets_lengths_or_models_stay_apart():
    body = (f"X0 out in vdd vdd {FINGER}\n"
            f"X1 mid in vdd vdd {FINGER}\n"
            f"X2 out mid vdd vdd {FINGER}\n"
            f"X3 out in vdd vss {FINGER}\n"
            f"X4 out in vdd vdd {FINGER.replace('l=0.13u', 'l=0.26u')}\n"
            f"X5 out in vdd vdd {FINGER.replace('pmos', 'nmos')}\n")
    for ng in (False, True):
        text, before, after = merge.merge(HEAD + body + TAIL, ng=ng)
        assert (before, after) == (6, 6)
        assert text == HEAD + body + TAIL


def test_passives_ports_and_order_are_kept():
    body = f"X0 out in vdd vdd {FINGER}\nC9 in vss 2e-15\nX1 vdd in out vdd {FINGER}\n"
    text, _, _ = merge.merge("* extracted\n" + HEAD + body + TAIL)
    lines = text.splitlines()
    assert lines[:2] == ["* extracted", HEAD.strip()]
    assert lines[2].startswith("X0 out in vdd vdd")
    assert lines[3:] == ["C9 in vss 2e-15", "C0 out vss 1.5e-15", "R1 in out 100", ".ends"]


def test_continuation_lines_are_read():
    body = "X0 out in vdd vdd sg13_lv_pmos\n+ ad=1p pd=2u as=1p ps=2u w=4u l=0.13u\n" * 2
    _, before, after = merge.merge(HEAD + body + TAIL)
    assert (before, after) == (2, 1)


# garbled input

@pytest.mark.parametrize("text", [
    "",
    "X0 out in vdd vdd sg13_lv_pmos w=4u l=0.13u\n",
    HEAD + TAIL,
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w=4u l=0.13u\n",
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w=4u\n" + TAIL,
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w=4x l=0.13u\n" + TAIL,
    HEAD + "X0 out in vdd sg13_lv_pmos w=4u l=0.13u\n" + TAIL,
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w= l=0.13u\n" + TAIL,
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w=4u l=0.13u m=2\n" + TAIL,
    HEAD + "X0 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2\n" * 2 + TAIL,
])
def test_garbled_input_fails(text):
    with pytest.raises(merge.NetlistError):
        merge.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
