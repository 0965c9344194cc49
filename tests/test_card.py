import os
import re
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kicard import card as cards
from kicard import form, kit, measure, pool, sweep

FLAVOUR = kit.flavour("nfet_01v8")
STAGE_GROUPS = form.load(FLAVOUR.name).stage_groups()
CASES = Path(__file__).resolve().parent / "cases"
WORKERS = 2
ROOM = 27.0
ZERO_CELSIUS = 273.15

PLAN_GROUPS = {"dvtp0": "vth", "weta0": "short", "wetab": "short", "rsh": "short", "wr": "short", "prwg": "short",
               "dwc": "overlap", "acde": "overlap", "moin": "overlap",
               "wkt1": "temp", "wkt2": "temp"}

_FAILURE = re.compile(r"\berror\b|could not find|timestep too small|singular matrix|no such vector", re.IGNORECASE)
_PRINTED = re.compile(r"^(@\S+) = (\S+)$", re.MULTILINE)


# parameter groups

@pytest.mark.parametrize("name", sorted(PLAN_GROUPS))
def test_plan_parameter_sits_in_one_group_and_in_no_default(name):
    holders = [stage for stage, group in STAGE_GROUPS.items() for p in group if p.name == name]
    assert holders == [PLAN_GROUPS[name]]
    assert name not in cards.DEFAULTS
    assert all(name not in defaults for defaults in cards.POLARITY_DEFAULTS.values())


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_every_bound_holds_its_start(polarity):
    for group in STAGE_GROUPS.values():
        for p in group:
            p = cards.signed(p, polarity)
            assert p.low <= p.start <= p.high, p
            assert not p.log or p.low > 0, p
    for name, value in cards.starting_values(polarity).items():
        p = cards.signed(cards.parameter(name), polarity)
        assert p.low <= value <= p.high, (name, value, p)


def written(tmp_path, values):
    path = tmp_path / f"{FLAVOUR.name}.spice"
    path.write_text(cards.card_text(FLAVOUR.name, FLAVOUR.polarity, values))
    return cards.read_card(path)[1]


def test_card_takes_sizes_in_micrometres(tmp_path):
    values = cards.starting_values("nmos")
    assert re.search(r"(^|\s)binunit=1(\s|$)", cards.card_text(FLAVOUR.name, FLAVOUR.polarity, values), re.MULTILINE)
    assert written(tmp_path, values)["binunit"] == 1


def test_dwc_follows_wint_until_given_and_the_drain_overlap_always_follows_the_source(tmp_path):
    values = cards.starting_values("nmos")
    assert not {"dwc", "cgdo", "cgdl", "ckappad"} & set(values)
    values.update(wint=1.5e-8, cgso=3e-10, cgsl=5e-11, ckappas=0.8)
    following = written(tmp_path, values)
    assert following["dwc"] == pytest.approx(1.5e-8, rel=1e-9)
    for drain, source in cards.TIED.items():
        assert following[drain] == following[source] == pytest.approx(values[source], rel=1e-9)

    values.update(dwc=3.5e-8, cgdo=9e-10, ckappad=1.2)
    given = written(tmp_path, values)
    assert given["dwc"] == pytest.approx(3.5e-8, rel=1e-9)
    assert given["cgdo"] == pytest.approx(3e-10, rel=1e-9) and given["ckappad"] == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("drain, source", sorted(cards.TIED.items()))
def test_card_file_with_a_drain_overlap_unlike_the_source_side_is_refused_with_both_names(tmp_path, drain, source):
    path = tmp_path / "card.spice"
    text = cards.card_text(FLAVOUR.name, FLAVOUR.polarity, cards.starting_values("nmos"))
    value = re.search(rf"\b{source}=(\S+)", text).group(1)
    path.write_text(re.sub(rf"\b{drain}=\S+", f"{drain}={float(value) * 2 + 1e-12:.10g}", text))
    with pytest.raises(cards.CardError, match=rf"{drain.upper()} = .* differs from {source.upper()} = "):
        cards.read_card(path)
    path.write_text(re.sub(rf"\b{drain}=\S+ ?", "", text))
    with pytest.raises(cards.CardError, match=rf"{drain.upper()} = not given differs from {source.upper()}"):
        cards.read_card(path)
    path.write_text(text)
    assert cards.read_card(path)[1][drain] == float(value)


# ngspice runs

def spice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pool.SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not _FAILURE.search(log), log
    return done.stdout, log


def printed(text):
    return {name.lower(): float(value) for name, value in _PRINTED.findall(text)}


def card_curves(runner, cards_by_name, temps, curve, geometries):
    jobs, keys = [], []
    for name, values in cards_by_name.items():
        text = cards.card_text(FLAVOUR.name, FLAVOUR.polarity, values)
        for temp in temps:
            jobs.append(sweep.device_job(FLAVOUR, text, f"* card {name}", cards.subckt_name(FLAVOUR.name),
                                         cards.INNER, geometries, temp, [curve], "fit", False,
                                         f"{FLAVOUR.name} card {name} {temp:g} C"))
            keys.append((name, temp))
    results = runner.run(jobs)
    return {key: sweep.to_curves(result, [curve], FLAVOUR, geometries) for key, result in zip(keys, results)}


@pytest.fixture(scope="module")
def parameter_run(tmp_path_factory):
    chosen = {p.name: p.from_unit(0.75) for group in STAGE_GROUPS.values() for p in group if p.name in PLAN_GROUPS}
    values = dict(cards.starting_values("nmos"), **chosen)
    model = f"x0:{cards.model_name(FLAVOUR.name)}"
    deck = "\n".join([f"* {FLAVOUR.name} card parameters as ngspice holds them",
                      cards.card_text(FLAVOUR.name, FLAVOUR.polarity, values),
                      ".option scale=1.0u",
                      "vd d 0 dc 0.05",
                      "vg g 0 dc 1.8",
                      f"x0 d g 0 0 {cards.subckt_name(FLAVOUR.name)} w=0.42 l=0.15",
                      ".control",
                      "op",
                      *(f"print @{model}[{name}]" for name in chosen),
                      ".endc",
                      ".end"])
    out, log = spice(tmp_path_factory.mktemp("parameters"), "parameters", deck)
    return chosen, model, printed(out), log


@pytest.mark.slow
def test_ngspice_holds_every_plan_parameter_at_its_card_value(parameter_run):
    chosen, model, seen, _ = parameter_run
    for name, value in chosen.items():
        vector = f"@{model}[{name}]"
        assert vector in seen, f"ngspice printed no {vector}"
        assert seen[vector] == pytest.approx(value, rel=1e-9), name


@pytest.mark.slow
def test_ngspice_knows_every_parameter_of_the_card(parameter_run):
    *_, log = parameter_run
    ignored = re.findall(r"unrecognized parameter \((\w+)\)", log)
    assert not ignored, f"ngspice ignores {', '.join(ignored)} of the card"


# wkt1 against the hand calculation

WKT1 = 0.05
HOT = 125.0
LENGTH_UM = 1.0
WIDTHS_UM = (0.42, 2.0)
THRESHOLD_TOLERANCE_V = 0.3e-3
FINE_IDVG = sweep.Curve("idvg_lin", "idvg", (sweep.VDS_LIN,), tuple(round(-0.2 + 0.002 * k, 6) for k in range(701)),
                        sweep.BODY)


@pytest.mark.slow
def test_wkt1_moves_the_hot_threshold_by_wkt1_over_weff(tmp_path):
    # mobmod 0 reads Vth in the vertical field (Vgsteff + 2 Vth)/TOXE, so a Vth shift also scales the current,
    # by about 1 mV of threshold at W = 0.42 um with the starting UA. Zero the field terms so that WKT1 acts
    # as a pure shift, which the constant-current threshold then tracks exactly.
    base = cards.starting_values("nmos")
    base.update(ua=0.0, ub=0.0, uc=0.0, ua1=0.0, ub1=0.0, uc1=0.0, ud=0.0)
    tnom = cards.DEFAULTS["tnom"]
    geometries = [(LENGTH_UM, w_um) for w_um in WIDTHS_UM]
    data = card_curves(pool.Pool(WORKERS, tmp_path), {"plain": dict(base, wkt1=0.0), "wkt1": dict(base, wkt1=WKT1)},
                       (tnom, HOT), FINE_IDVG, geometries)

    ratio = (HOT + ZERO_CELSIUS) / (tnom + ZERO_CELSIUS) - 1
    vgs = np.array(FINE_IDVG.gate)
    body = list(FINE_IDVG.body).index(0.0)
    changes = []
    for index, (l_um, w_um) in enumerate(geometries):
        weff_um = w_um - 2e6 * base["wint"]
        hand = WKT1 / weff_um * ratio
        level = measure.cc_level(w_um, l_um)
        current = {key: np.abs(d["idvg_lin_id_a"][body, :, index]) for key, d in data.items()}
        threshold = {key: measure.threshold_cc(vgs, i, level) for key, i in current.items()}

        # no shift at tnom
        assert threshold[("wkt1", tnom)] == pytest.approx(threshold[("plain", tnom)], abs=1e-9)

        # pure shift by the hand amount, from three decades below the level up
        hot = np.log10(current[("wkt1", HOT)])
        plain = np.log10(current[("plain", HOT)])
        inside = vgs - hand >= vgs[0]
        moved = np.interp(vgs[inside] - hand, vgs, plain)
        judged = moved >= np.log10(level) - 3
        above = int(np.argmax(current[("plain", HOT)] >= level))
        volts_per_decade = (vgs[above] - vgs[above - 1]) / (plain[above] - plain[above - 1])
        mismatch = np.max(np.abs(hot[inside][judged] - moved[judged]))
        assert mismatch * volts_per_decade <= THRESHOLD_TOLERANCE_V, (
            f"W = {w_um:g} um: at {HOT:g} C the WKT1 card is no pure shift of the plain one by {1e3 * hand:.3f} mV; "
            f"the curves part by {mismatch:.2e} decade, {1e3 * mismatch * volts_per_decade:.3f} mV at the level")

        change = ((threshold[("wkt1", HOT)] - threshold[("wkt1", tnom)])
                  - (threshold[("plain", HOT)] - threshold[("plain", tnom)]))
        assert change == pytest.approx(hand, abs=THRESHOLD_TOLERANCE_V), (w_um, change, hand)
        changes.append((change, hand))

    (narrow, narrow_hand), (wide, wide_hand) = changes
    assert narrow - wide == pytest.approx(narrow_hand - wide_hand, abs=THRESHOLD_TOLERANCE_V)


# dwc against the hand calculation

# a 4 nm step is 0.08% of the 10x10 width and 1.9% of the narrow one
DWC_STEP_M = 4e-9
NARROW = (0.15, 0.42)
LARGE_CGG_BOUND = 1e-3


@pytest.fixture(scope="module")
def dwc_shares(tmp_path_factory):
    # RSH puts Rs and Rd in series with the channel, and the gate's AC current then carries gm Rs terms that do
    # not scale with WeffCV. Zero it so that the current is the gate capacitance alone.
    base = dict(cards.starting_values("nmos"), rsh=0.0)
    freed = dict(base, dwc=base["wint"] + DWC_STEP_M)
    data = card_curves(pool.Pool(WORKERS, tmp_path_factory.mktemp("dwc")), {"follows": base, "freed": freed},
                       (ROOM,), sweep.GRIDS["fit"]["cgg"], [NARROW, sweep.LARGE])
    follows = data[("follows", ROOM)]["cgg_cgg_f"]
    share = (data[("freed", ROOM)]["cgg_cgg_f"] - follows) / follows
    assert np.all(follows > 0)
    return base, share


def dwc_hand_share(base, w_um):
    return -2 * DWC_STEP_M / (w_um * 1e-6 - 2 * base["wint"])


@pytest.mark.slow
def test_freed_dwc_scales_narrow_cgg_by_its_width_share(dwc_shares):
    base, share = dwc_shares
    hand = dwc_hand_share(base, NARROW[1])
    assert abs(hand) > 0.01

    # capmod 2 carries WeffCV as a factor on the intrinsic charge and on CGSO, CGDO and CF, and CGBO is 0, so the
    # share is the same at every gate and drain bias and departs from the hand value only in the printed digits
    np.testing.assert_allclose(share[..., 0], hand, rtol=1e-6)


@pytest.mark.slow
def test_freed_dwc_moves_large_cgg_by_a_tenth_of_a_percent_at_most(dwc_shares):
    base, share = dwc_shares
    worst = float(np.max(np.abs(share[..., 1])))
    hand = dwc_hand_share(base, sweep.LARGE[1])
    assert worst <= LARGE_CGG_BOUND, (
        f"the 10x10 Cgg moves by up to {100 * worst:.3f}% when DWC leaves WINT by {1e9 * DWC_STEP_M:g} nm; "
        f"2 dDWC/WeffCV is {100 * abs(hand):.3f}%")


# wrapper resistance of the card and the kit

def kit_fet_models():
    library = kit.model_library()
    inside = False
    for line in library.read_text().splitlines():
        words = line.replace('"', " ").split()
        if [w.lower() for w in words[:2]] == [".lib", "tt"]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".endl":
            break
        elif inside and len(words) > 1 and words[0].lower() == ".include" and words[1].endswith("models_fet.spice"):
            return library.parent / words[1]
    pytest.fail(f"the tt section of {library} includes no models_fet.spice")


def kit_wrapper(device):
    """Squares per um of nrs and nrd, and rsh = a nf/w + b, as the kit's wrapper of device writes them."""
    path = kit_fet_models()
    block, inside = [], False
    for line in kit.logical_lines(path.read_text()):
        words = line.split()
        if words[:2] == [".subckt", device]:
            inside = True
        if inside:
            block.append(line)
            if words[0].lower() == ".ends":
                break
    text = "\n".join(block)
    squares = {name: re.search(rf"\b{name}\s*=\s*\{{\s*([\d.]+)\s*/\s*w\s*\}}", text) for name in ("nrs", "nrd")}
    fingers = re.search(r"\bnf\s*=\s*([\d.]+)", text)
    sheet = re.search(r"\bswx_nrds\s*=\s*\{\s*([\d.]+)\s*\*\s*nf\s*/\s*w\s*\+\s*([\d.]+)\s*\}", text)
    models = set(re.findall(r"\brsh\s*=\s*(\S+)", text))
    assert block and all(squares.values()) and fingers and sheet and models == {"{swx_nrds}"}, (
        f"{path}: the wrapper of {device} no longer reads nrs = nrd = {{c/w}} and rsh = {{swx_nrds}}")
    return (float(squares["nrs"].group(1)), float(squares["nrd"].group(1)),
            float(fingers.group(1)), float(sheet.group(1)), float(sheet.group(2)))


@pytest.mark.slow
def test_card_and_kit_wrappers_give_the_same_diffusion_squares(tmp_path):
    width_um = 0.42
    card_rsh = 250.0
    nrs_um, nrd_um, fingers, sheet_um, sheet_ohm = kit_wrapper(FLAVOUR.device)
    values = dict(cards.starting_values("nmos"), rsh=card_rsh)
    deck = string.Template((CASES / "wrapper_resistance.sp").read_text())
    fields = {"models": kit.model_include(), "card": cards.card_text(FLAVOUR.name, FLAVOUR.polarity, values)}

    # the kit picks its bin per instance, so a first run names the model whose rsh the second run prints
    out, _ = spice(tmp_path, "wrapper", deck.substitute(fields, prints=""))
    seen = printed(out)
    model = re.search(r"^\s*model\s+(x1:\S+)\s*$", out, re.MULTILINE)
    assert model, out
    kit_rsh = f"@{model.group(1)}[rsh]"
    out, _ = spice(tmp_path, "wrapper_bin", deck.substitute(fields, prints=f"print {kit_rsh}"))
    seen.update(printed(out))

    # .option scale gives w in metres, while nrs and nrd stay in squares
    card, inner = f"@m.x0.{cards.INNER}", f"@m.x1.m{FLAVOUR.device}"
    for device in (card, inner):
        assert seen[f"{device}[w]"] == pytest.approx(width_um * 1e-6, rel=1e-9)
        assert seen[f"{device}[nrs]"] == pytest.approx(nrs_um / width_um, rel=1e-9)
        assert seen[f"{device}[nrd]"] == pytest.approx(nrd_um / width_um, rel=1e-9)
    assert seen[kit_rsh.lower()] == pytest.approx(sheet_um * fingers / width_um + sheet_ohm, rel=1e-9)
    assert seen[f"@x0:{cards.model_name(FLAVOUR.name)}[rsh]"] == pytest.approx(card_rsh, rel=1e-9)
