import re
import subprocess

import numpy as np
import pytest

from kicard import card as cards
from kicard import form, kit, pool, sweep

FLAVOUR = "nfet_01v8"
WORKERS = 2


def parsed(*groups, flavour=FLAVOUR):
    data = {"flavour": flavour, "group": [{"terms": list(g), "admitted": "a test"} for g in groups]}
    return form.parse(data, flavour, "test form")


# reading the form

@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_committed_form_loads_within_the_count(flavour):
    found = form.load(flavour)
    assert 0 < len(found.terms) <= form.MOST_TERMS
    assert all(t.stage in ("short", "temp") for t in found.terms)
    assert found.digest


def test_term_with_no_base_is_refused_by_name():
    with pytest.raises(form.FormError, match="LFOO has no base parameter"):
        parsed(["LU0", "LFOO"])
    with pytest.raises(form.FormError, match="LPE0 has no base parameter"):
        parsed(["LPE0"])
    with pytest.raises(form.FormError, match="XU0 is no size term"):
        parsed(["XU0"])


def test_term_of_a_group_that_is_not_sized_is_refused():
    with pytest.raises(form.FormError, match="LCGSO is a size term of the overlap group"):
        parsed(["LCGSO"])


def test_twenty_fifth_term_is_refused_with_its_name():
    bases = ["vth0", "k1", "k2", "u0", "ua", "ub", "uc", "vsat", "rdsw"]
    names = [f"{axis}{base}".upper() for base in bases for axis in "lwp"]
    assert len(parsed(names[:24]).terms) == 24
    with pytest.raises(form.FormError, match=f"25 size terms.*past the 24th are {names[24]}"):
        parsed(names[:24], [names[24]])


def test_repeated_term_and_wrong_flavour_are_refused():
    with pytest.raises(form.FormError, match="LU0 stand in more than one place"):
        parsed(["LU0", "WU0"], ["lu0"])
    with pytest.raises(form.FormError, match="'pfet_01v8_hvt', not of nfet_01v8"):
        form.parse({"flavour": "pfet_01v8_hvt", "group": []}, FLAVOUR, "test form")


def test_garbled_or_missing_file_is_refused(tmp_path):
    with pytest.raises(form.FormError, match="is missing"):
        form.load(FLAVOUR, tmp_path)
    (tmp_path / f"{FLAVOUR}.toml").write_text('flavour = "nfet_01v8"\n[[group]\nterms = ["LU0"]\n')
    with pytest.raises(form.FormError, match="no TOML file"):
        form.load(FLAVOUR, tmp_path)
    (tmp_path / f"{FLAVOUR}.toml").write_text('flavour = "nfet_01v8"\n[[group]]\nterms = ["LU0"]\n')
    with pytest.raises(form.FormError, match="says not what admitted it"):
        form.load(FLAVOUR, tmp_path)
    (tmp_path / f"{FLAVOUR}.toml").write_text('flavour = "nfet_01v8"\nsize = 2\n')
    with pytest.raises(form.FormError, match="unknown key size"):
        form.load(FLAVOUR, tmp_path)


# bounds and stages

def test_bounds_span_the_base_range_at_the_least_effective_size():
    least_l, least_w = form.least_sizes(kit.flavour(FLAVOUR))
    assert (least_l, least_w) == pytest.approx((0.07, 0.26))
    terms = {t.name: t for t in parsed(["LU0", "WKT1", "PVTH0", "LVSAT", "WVSAT"]).terms}
    assert terms["lu0"].parameter.high == pytest.approx((0.12 - 0.001) * 0.07)
    assert terms["wkt1"].parameter.low == pytest.approx(-(0.2 + 1.0) * 0.26)
    assert terms["pvth0"].parameter.high == pytest.approx((1.3 - 0.1) * 0.07 * 0.26)
    # two terms of vsat share half its low bound, so vsat stays above 1.5e4 m/s at every size
    assert terms["lvsat"].parameter.high == pytest.approx(0.5 * 3e4 / 2 * 0.07)
    assert terms["wvsat"].parameter.high == pytest.approx(0.5 * 3e4 / 2 * 0.26)
    assert [terms[n].stage for n in ("lu0", "wkt1", "pvth0")] == ["short", "temp", "short"]


def test_terms_join_the_short_and_temp_groups():
    groups = parsed(["LU0"], ["PKT1"]).stage_groups()
    assert [p.name for p in groups["short"]][-1] == "lu0"
    assert [p.name for p in groups["temp"]][-1] == "pkt1"
    assert all("lu0" not in {p.name for p in group} for stage, group in groups.items() if stage != "short")
    assert groups["mobility"] == cards.GROUPS["mobility"]


@pytest.mark.parametrize("share, flagged", [(0.0, True), (0.0009, True), (0.0011, False), (0.5, False),
                                            (0.9989, False), (0.9991, True), (1.0, True)])
def test_term_on_its_bound_is_named(share, flagged):
    found = parsed(["LU0", "WU0"])
    lu0 = found.terms[0].parameter
    values = {"lu0": lu0.from_unit(share), "wu0": 0.0}
    assert form.at_bound(found, values) == (["lu0"] if flagged else [])


def test_card_without_a_committed_term_is_refused_with_its_names():
    found = parsed(["LU0", "WU0", "PKT1"])
    with pytest.raises(form.FormError, match="does not carry the committed size terms WU0, PKT1"):
        form.check_card({"lu0": 0.0}, found, "cards/nfet_01v8.spice")
    form.check_card({"lu0": 0.0, "wu0": 1e-3, "pkt1": 0.0}, found, "cards/nfet_01v8.spice")


# a w term in ngspice

@pytest.mark.slow
def test_w_term_gives_the_base_a_plus_b_over_weff(tmp_path):
    # with WINT and every other width offset at zero, Weff is the drawn width in um under BINUNIT = 1, so a card
    # with WU0 = b draws the current of a card whose U0 is a + b/W at each width
    flavour = kit.flavour(FLAVOUR)
    base = cards.starting_values(flavour.polarity)
    base.update(wint=0.0)
    a, b = base["u0"], 0.004
    widths = (0.42, 1.0)
    curve = sweep.Curve("idvg_lin", "idvg", (sweep.VDS_LIN,), (0.9, 1.2, 1.5), (0.0,))
    runner = pool.Pool(WORKERS, tmp_path)
    cards_by_name = {"term": dict(base, wu0=b)}
    cards_by_name.update({f"u0 at {w:g}": dict(base, u0=a + b / w) for w in widths})
    jobs = [sweep.device_job(flavour, cards.card_text(FLAVOUR, flavour.polarity, values), f"* {name}",
                             cards.subckt_name(FLAVOUR), cards.INNER, [(0.15, w) for w in widths], 27.0, [curve],
                             "fit", False, f"{FLAVOUR} {name}") for name, values in cards_by_name.items()]
    found = {name: sweep.to_curves(result, [curve], flavour, [(0.15, w) for w in widths])["idvg_lin_id_a"][0, :, :]
             for name, result in zip(cards_by_name, runner.run(jobs))}
    for index, w in enumerate(widths):
        assert found["term"][:, index] == pytest.approx(found[f"u0 at {w:g}"][:, index], rel=1e-9)
    narrow, wide = (found["term"][:, i] / found[f"u0 at {widths[1 - i]:g}"][:, i] for i in (0, 1))
    assert np.all(narrow > 1.05) and np.all(wide < 0.95)


@pytest.mark.slow
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_ngspice_knows_every_committed_term(tmp_path, flavour):
    found = form.load(flavour)
    polarity = kit.flavour(flavour).polarity
    values = dict(cards.starting_values(polarity), **{t.name: t.parameter.from_unit(0.55) for t in found.terms})
    deck = "\n".join([f"* {flavour} committed terms", cards.card_text(flavour, polarity, values), ".option scale=1.0u",
                      "vd d 0 dc 0.05", "vg g 0 dc 0.9",
                      f"x0 d g 0 0 {cards.subckt_name(flavour)} w=0.42 l=0.15", ".control", "op",
                      *(f"print @x0:{cards.model_name(flavour)}[{t.name}]" for t in found.terms), ".endc", ".end"])
    (tmp_path / ".spiceinit").write_text(pool.SPICEINIT)
    (tmp_path / "terms.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "terms.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.findall(r"unrecognized parameter \((\w+)\)", log), log
    for t in found.terms:
        printed = re.search(rf"^@x0:{cards.model_name(flavour)}\[{t.name}\] = (\S+)$", done.stdout, re.MULTILINE)
        assert printed, f"ngspice printed no {t.name}"
        assert float(printed.group(1)) == pytest.approx(values[t.name], rel=1e-9)
