import pytest

from scripts.merge_fingers import merge, number, parse_mos

CASE = "tests/cases/extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos:
            name, d, g, s, b, model, params = mos
            found[name] = (d, g, s, b, {k: number(v) if k != "pre_layout" else v
                                        for k, v in params.items()})
    return found


@pytest.fixture
def merged():
    with open(CASE) as handle:
        return merge(handle.read())


def test_counts(merged):
    text, fingers, count, dropped = merged
    # X0-X3 and X4, X5 merge; X7 (gate on the rail) and X8 (another length) stay apart.
    assert (fingers, count, dropped) == (8, 4, 1)
    assert "X6 " not in text


def test_fingers_in_either_orientation_sum(merged):
    d, g, s, b, p = devices(merged[0])["X0"]
    assert (d, g, s, b) == ("OUTP", "INP", "TAIL", "VSSA")
    assert p["w"] == pytest.approx(4e-6) and p["m"] == 4 and p["l"] == pytest.approx(0.5e-6)
    # Each of the four copies carries a quarter of each net's diffusion. OUTP's:
    # 0.38 + 0.38 + 0.38 + 0.38 um2; TAIL's: 0.53 + 0.38 + 0.38 + 0.53.
    assert p["ad"] * 4 == pytest.approx(1.52e-12) and p["as"] * 4 == pytest.approx(1.82e-12)
    assert p["pd"] * 4 == pytest.approx(9.52e-6) and p["ps"] * 4 == pytest.approx(11.28e-6)


def test_other_lines_kept(merged):
    text = merged[0]
    assert "Cw0 OUTP OUTN 1.5e-16" in text
    assert text.splitlines()[0].startswith("* Written for")
    assert ".ends pair" in text
    assert devices(text)["X8"][4]["l"] == pytest.approx(1e-6)
    assert devices(text)["X7"][1] == "VSSA"


def test_fingers_of_other_widths_stay_apart():
    text = merge("X0 a g b s sg13_lv_nmos w=4u l=1u\nX1 b g a s sg13_lv_nmos w=2u l=1u\n")[0]
    assert len(devices(text)) == 2


def test_unparsed_parameter_fails():
    with pytest.raises(ValueError):
        merge("X0 a b c d sg13_lv_nmos w=1u l=1u junk\n")


def test_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge("X0 a b c d sg13_lv_nmos w=1u l=1u m=2\n")
