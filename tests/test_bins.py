from pathlib import Path

import pytest

from kicard import bins
from kicard import card as cards
from kicard import kit

CASES = Path(__file__).resolve().parent / "cases"
SHOWMOD = (CASES / "bins_nfet_01v8.txt").read_text()
SHOWMOD_GEOMETRIES = [(0.15, 0.65), (0.45, 1.0)]
SHOWMOD_NAMES = list(dict.fromkeys("toxe ltoxe wtoxe ptoxe vth0 lvth0 wvth0 pvth0 u0 lu0 wu0 pu0".split()
                                   + list(bins.OFFSETS)))
NFET_INNER = "msky130_fd_pr__nfet_01v8"


# collapse of the bin terms

# Lnew = 0.6 um and Wnew = 1.1 um; each offset term is 10 nm except WINT at 20 nm, so Leff = 0.5 um and Weff = 1 um
HAND_SIZES = {"xl": 0.1e-6, "xw": -0.1e-6, "lint": 1e-8, "wint": 2e-8,
              "lln": 2.0, "lwn": 1.0, "ll": 3.6e-21, "lw": 2.2e-14, "lwl": 3.96e-27,
              "wln": 1.0, "wwn": 2.0, "wl": 6e-15, "ww": 1.21e-20, "wwl": 7.26e-27}
HAND_L_M, HAND_W_M = 0.5e-6, 1.2e-6


def test_offsets_of_the_hand_case_give_half_a_micron_by_one():
    leff, weff = bins.effective_sizes(HAND_SIZES, HAND_L_M, HAND_W_M)
    assert leff == pytest.approx(0.5e-6, rel=1e-12)
    assert weff == pytest.approx(1.0e-6, rel=1e-12)


@pytest.mark.parametrize("binunit, lu0, wu0, pu0", [(1, 4e-3, 1e-3, 5e-4), (2, 4e-9, 1e-9, 5e-16)])
def test_collapse_of_the_hand_case(binunit, lu0, wu0, pu0):
    # 0.03 + 0.008 + 0.001 + 0.001; a swapped L and W term gives 0.037, a wrong unit about 0.03 or thousands
    values = dict(HAND_SIZES, binunit=binunit, u0=0.03, lu0=lu0, wu0=wu0, pu0=pu0)
    found = bins.collapse(values, HAND_L_M, HAND_W_M, "hand case", ["u0", "lint"])
    assert found["u0"] == pytest.approx(0.04, rel=1e-9)
    assert found["lint"] == 1e-8


def test_collapse_without_a_size_term_fails():
    values = dict(HAND_SIZES, binunit=2, u0=0.03, lu0=0.0, pu0=0.0)
    with pytest.raises(bins.BinError, match="hand case: no kit value of WU0"):
        bins.collapse(values, HAND_L_M, HAND_W_M, "hand case", ["u0"])


# bounds

def starts(polarity):
    return {p.name: cards.signed(p, polarity).start for group in cards.GROUPS.values() for p in group}


@pytest.mark.parametrize("flavour, polarity, geometry, name, value, side, bounds", [
    ("nfet_01v8", "nmos", (0.15, 0.65), "u0", 0.001 * (1 - 1e-6), "below", "0.001 to 0.12"),
    ("nfet_01v8", "nmos", (0.15, 0.65), "u0", 0.12 * (1 + 1e-6), "above", "0.001 to 0.12"),
    ("pfet_01v8_hvt", "pmos", (0.45, 1.0), "vth0", -1.3 - 1e-6, "below", "-1.3 to -0.1"),
    ("pfet_01v8_hvt", "pmos", (0.45, 1.0), "vth0", -0.1 + 1e-7, "above", "-1.3 to -0.1"),
    ("pfet_01v8_hvt", "pmos", (0.45, 1.0), "vth0", 0.5, "above", "-1.3 to -0.1")])
def test_a_value_just_past_a_bound_is_named(flavour, polarity, geometry, name, value, side, bounds):
    lines = bins.outside(flavour, {geometry: dict(starts(polarity), **{name: value})})
    assert len(lines) == 1
    size = f"{geometry[0]:g}x{geometry[1]:g}"
    assert lines[0].startswith(f"{name.upper()} of {flavour} at {size} um is ")
    assert f" is {value:.7g} in the kit, {side} the bounds {bounds}." in lines[0]


@pytest.mark.parametrize("value", [0.001, 0.12, 0.001 * (1 + 1e-6)])
def test_nmos_u0_on_or_just_inside_a_bound_is_not_named(value):
    assert bins.outside("nfet_01v8", {(0.15, 0.65): dict(starts("nmos"), u0=value)}) == []


def test_starts_lie_within_the_bounds():
    assert bins.outside("nfet_01v8", {(0.15, 0.65): starts("nmos")}) == []
    assert bins.outside("pfet_01v8_hvt", {(0.15, 1.0): starts("pmos")}) == []


def test_a_parameter_without_a_kit_value_fails():
    values = starts("nmos")
    del values["ute"]
    with pytest.raises(bins.BinError, match="0.15x0.65 um: no kit value of UTE"):
        bins.outside("nfet_01v8", {(0.15, 0.65): values})


# showmod answers

def parsed(text):
    return bins.parse(text, "nfet_01v8", SHOWMOD_GEOMETRIES, NFET_INNER, SHOWMOD_NAMES)


def test_showmod_answer_is_read():
    found = parsed(SHOWMOD)
    assert [r.model for r in found.values()] == ["x0:nshort_model.40", "x1:nshort_model.38"]
    first = found[(0.15, 0.65)]
    assert (first.l_m, first.w_m) == (1.5e-7, 6.5e-7)
    assert first.values["vth0"] == 0.561744 and first.values["binunit"] == 2
    assert "ltoxe" not in first.values


def test_inner_device_comes_from_the_kit_subckt():
    assert bins.inner_device("nfet_01v8") == NFET_INNER
    assert bins.inner_device("pfet_01v8_hvt") == "msky130_fd_pr__pfet_01v8_hvt"


def replace_once(old, new):
    assert SHOWMOD.count(old) >= 1
    return SHOWMOD.replace(old, new, 1)


def drop_line(word, block):
    lines = SHOWMOD.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [word]]
    del lines[hits[block]]
    return "\n".join(lines)


@pytest.mark.parametrize("text, message", [
    (replace_once("0.561744", "0.56l744"), r"0.15x0.65 um: ngspice printed VTH0 as '0.56l744'"),
    (replace_once("0.0330735", "nan"), r"0.15x0.65 um: ngspice printed U0 = nan"),
    (replace_once("0.0330735", "?????????"), r"0.15x0.65 um: ngspice printed no value of U0"),
    (replace_once("ltoxe             ?????????", "ltoxe 1e-9"), r"0.15x0.65 um: ngspice gives LTOXE = 1e-9"),
    (drop_line("lvth0", 1), r"0.45x1 um: ngspice printed no LVTH0"),
    (drop_line("binunit", 0), r"0.15x0.65 um: ngspice printed no BINUNIT"),
    (replace_once("       vth0              0.561744", "       vth0 0.561744 V"), r"0.15x0.65 um: .*vth0 0.561744 V"),
    (replace_once("1.500000000000000e-07", "1.600000000000000e-07"), r"0.15x0.65 um: ngspice sees L = 1.6e-07 m"),
    (replace_once("kicard-bins x1 0.45x1", "kicard-bins x1 0.45x2"), r"nfet_01v8: .*marker 'kicard-bins x1 0.45x2'"),
    (SHOWMOD.split("kicard-bins end")[0], r"nfet_01v8: ngspice output stops before the marker end"),
])
def test_garbled_or_missing_showmod_line_fails(text, message):
    with pytest.raises(bins.BinError, match=message):
        parsed(text)


def test_deck_asks_for_every_name_of_every_geometry():
    text = bins.deck_text("nfet_01v8", SHOWMOD_GEOMETRIES, NFET_INNER)
    assert ".option scale=1.0u" in text
    assert "x1 d1 g1 0 b1 sky130_fd_pr__nfet_01v8 w=1 l=0.45" in text
    asks = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith("showmod m.x")]
    assert len(asks) == 2 and all(names == bins.asked() for names in asks)
    assert {"vth0", "lvth0", "wvth0", "pvth0", "lute", "pute", "binunit", "xl", "xw"} <= set(asks[0])


# flavours

def test_unknown_flavour_fails_before_ngspice(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        bins.collapsed("nokit", [(0.15, 1.0)], tmp_path)
    assert not (tmp_path / "run").exists()
    with pytest.raises(kit.KitError, match="nokit"):
        bins.outside("nokit", {})


@pytest.mark.slow
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_kit_bins_lie_within_the_card_bounds_at_the_judged_geometries(tmp_path, flavour):
    geometries = bins.judged(flavour)
    found = bins.collapsed(flavour, geometries, tmp_path)
    assert list(found) == geometries
    assert bins.outside(flavour, found) == []
