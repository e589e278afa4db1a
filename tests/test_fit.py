import argparse
import json
import math
from pathlib import Path

import numpy
import pytest

from gila import devices, fit, kit, model, sim
from gila.errors import GilaError


# SQUARE LAW

def test_saturation_fit_matches_hand_calculation():
    # nfet_01v8 w=1 l=0.5 at tt, 27 C, VDS = 1.8 V
    vgs1, current1 = 0.80, 7.8066e-6
    vgs2, current2 = 0.90, 1.7931e-5
    root1, root2 = math.sqrt(current1), math.sqrt(current2)
    vt = (vgs2 * root1 - vgs1 * root2) / (root1 - root2)
    ucox = 2 * ((root2 - root1) / (vgs2 - vgs1)) ** 2 * 0.5 / 1.0
    assert (vt, ucox) == pytest.approx((0.606034, 2.07496e-4), rel=1e-5)
    assert fit.fit_saturation([vgs1, vgs2], [current1, current2], 1.0, 0.5) == pytest.approx((vt, ucox), rel=1e-9)


def test_triode_fit_matches_hand_calculation():
    # pfet_01v8 w=1 l=0.5 at tt, 27 C, |VDS| = 50 mV, magnitudes
    vgs1, current1 = 1.0, 4.7667e-7
    vgs2, current2 = 1.1, 1.0180e-6
    slope = (current2 - current1) / (vgs2 - vgs1)
    vt = vgs1 - current1 / slope - 0.05 / 2
    ucox = slope * 0.5 / (1.0 * 0.05)
    assert (vt, ucox) == pytest.approx((0.886945, 5.41330e-5), rel=1e-5)
    assert fit.fit_triode([vgs1, vgs2], [current1, current2], 0.05, 1.0, 0.5) == pytest.approx((vt, ucox), rel=1e-9)


def test_synthetic_square_law_is_recovered():
    vt, ucox, w, l = 0.45, 250e-6, 2.0, 0.5
    vgs = numpy.linspace(0.6, 1.8, 25)
    saturation = ucox / 2 * w / l * (vgs - vt) ** 2
    triode = ucox * w / l * ((vgs - vt) * 0.05 - 0.05**2 / 2)
    assert fit.fit_saturation(vgs, saturation, w, l) == pytest.approx((vt, ucox), rel=1e-9)
    assert fit.fit_triode(vgs, triode, 0.05, w, l) == pytest.approx((vt, ucox), rel=1e-9)


def test_body_effect_is_recovered():
    vsb = numpy.linspace(0, 1.2, 5)
    vt = 0.6 + 0.41 * (numpy.sqrt(0.84 + vsb) - math.sqrt(0.84))
    assert fit.fit_gamma(vsb, vt, 0.84) == pytest.approx(0.41, rel=1e-9)


def test_transconductance_peak_at_sweep_edge_is_refused():
    vgs = numpy.linspace(0, 1.8, 181)
    with pytest.raises(GilaError, match="peaks at the sweep edge"):
        fit.extract_saturation(vgs, 1e-12 * numpy.exp(vgs / 0.04), 1.0, 0.5, "exponential")


def test_shared_mismatch_draws_are_refused():
    draws = numpy.random.default_rng(3).normal(0, 0.01, 40)
    with pytest.raises(GilaError, match="correlated"):
        fit.independence({("nfet_01v8", 0.5, 0.15): draws, ("nfet_01v8", 1.0, 0.15): draws / math.sqrt(2)})
    with pytest.raises(GilaError, match="repeat within nfet_01v8 w=0.5 l=0.15"):
        fit.independence({("nfet_01v8", 0.5, 0.15): numpy.full(40, 0.002)})


# DECKS

def test_corner_deck_loads_the_library_once_and_changes_temperature_in_session():
    text = fit.corner_deck(Path("models.lib"), "ss", fit.DEVICES)
    assert [line for line in text.splitlines() if line.startswith(".lib")] == [".lib models.lib ss"]
    assert [line for line in text.splitlines() if line.startswith("option temp=")] == [
        f"option temp={temp}" for temp in fit.TEMPS]
    assert ".temp" not in text
    levels = len(fit.DRAIN_FRACTIONS) + 1
    assert sum(line.startswith("write iv_") for line in text.splitlines()) == levels * len(fit.TEMPS)


def test_fit_instances_carry_their_drain_junction():
    text = fit.corner_deck(Path("models.lib"), "tt", fit.DEVICES[:1])
    assert ("Xnfet_01v8_0 dnfet_01v8_0 g_nfet_01v8 0 b_nfet_01v8 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58") in text


def test_mismatch_decks_draw_every_sample_as_its_own_instance_from_their_own_seed():
    decks = fit.mismatch_decks(Path("models.lib"), fit.DEVICES)
    assert len(decks) == len(fit.mismatch_groups(fit.DEVICES))
    seeds = set()
    for text in decks.values():
        assert f".lib models.lib {fit.MISMATCH_SECTION}" in text
        seeds |= {line for line in text.splitlines() if line.startswith(".option seed=")}
        assert sum(line.startswith("X") for line in text.splitlines()) == fit.SAMPLES
    assert len(seeds) == len(decks)


# KIT

def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(GilaError, match="unknown kit 'nokit'"):
        kit.library("nokit")
    with pytest.raises(GilaError, match="unknown kit 'nokit'"):
        fit.run(argparse.Namespace(kit="nokit", out=str(tmp_path), parallel=1))


def test_kit_library_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GilaError, match="PDK_ROOT is not set"):
        kit.library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GilaError, match="model library not found"):
        kit.library()


def test_unknown_corner_is_refused():
    assert kit.section("tt_mm") == "tt_mm"
    with pytest.raises(GilaError, match="unknown process corner 'sf'"):
        kit.section("sf")


# FIT FILES

POINT = {"vt": 0.633, "n": 1.41, "ucox": 3.16e-4, "theta": 0.48, "theta_vds": -0.2, "gamma": 0.43, "dibl": 0.001,
         "clm": 0.24, "phi": 0.842, "ioff_per_um": 1.3e-13, "worst_error": 0.2, "worst_error_body": 0.21}


def corner_file(folder):
    sizes = [{"w": 1.0, "l": 0.5, "temps": {str(temp): dict(POINT) for temp in fit.TEMPS}}]
    data = {"generated": fit.GENERATED, "kit": "sky130", "corner": "tt",
            "devices": {"nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": "n", "sizes": sizes}}}
    fit.write(folder / "tt.json", data)
    fit.write(folder / "mismatch.json", {"generated": fit.GENERATED, "kit": "sky130", "section": "tt_mm",
                                         "seed": fit.SEED, "samples": fit.SAMPLES, "devices": {"nfet_01v8": LAW}})
    return data


# One drawn size and its law, 46 mV at 0.5 x 0.15 um
LAW = {"sizes": [{"w": 0.5, "l": 0.15, "sigma_vt": 0.046}],
       "law": {"a_v_um": 0.046 * math.sqrt(0.075), "b_v_um2": 0.0, "w_um": [0.5, 4.0], "l_um": [0.15, 1.0],
               "worst_error": 0.0}}


def test_fit_files_load(tmp_path):
    corner_file(tmp_path)
    corner = fit.load_corner(tmp_path, "tt")
    assert fit.lookup(corner, "nfet_01v8", 1.0, 0.5, 27) == POINT
    assert fit.sigma_vt(fit.load_mismatch(tmp_path), "nfet_01v8", 0.5, 0.15) == pytest.approx(0.046, rel=1e-5)
    with pytest.raises(GilaError, match="no nfet_01v8 of w=1 l=0.15"):
        fit.lookup(corner, "nfet_01v8", 1.0, 0.15, 27)
    with pytest.raises(GilaError, match="key devices.pfet_01v8 is missing"):
        fit.lookup(corner, "pfet_01v8", 1.0, 0.5, 27)


def test_missing_fit_file_is_named(tmp_path):
    with pytest.raises(GilaError, match="ss.json is missing"):
        fit.load_corner(tmp_path, "ss")
    with pytest.raises(GilaError, match="mismatch.json is missing"):
        fit.load_mismatch(tmp_path)


def test_garbled_fit_file_is_named(tmp_path):
    corner_file(tmp_path)
    path = tmp_path / "tt.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(GilaError, match="tt.json is garbled"):
        fit.load_corner(tmp_path, "tt")


@pytest.mark.parametrize("key", ["gamma", "ioff_per_um"])
def test_missing_fit_key_is_named(tmp_path, key):
    data = corner_file(tmp_path)
    del data["devices"]["nfet_01v8"]["sizes"][0]["temps"]["125"][key]
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(GilaError, match=rf"key devices.nfet_01v8.sizes\[0\].temps.125.{key} is missing"):
        fit.load_corner(tmp_path, "tt")


def test_non_numeric_fit_value_is_named(tmp_path):
    data = corner_file(tmp_path)
    data["devices"]["nfet_01v8"]["sizes"][0]["temps"]["-40"]["vt"] = "0.6"
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(GilaError, match=r"temps.-40.vt is not a number"):
        fit.load_corner(tmp_path, "tt")


def test_missing_sigma_is_named(tmp_path):
    corner_file(tmp_path)
    path = tmp_path / "mismatch.json"
    path.write_text(path.read_text().replace('"sigma_vt"', '"sigma"'))
    with pytest.raises(GilaError, match=r"key devices.nfet_01v8.sizes\[0\].sigma_vt is missing"):
        fit.load_mismatch(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda device: device.pop("law"), r"key devices.nfet_01v8.law is missing"),
    (lambda device: device.pop("sizes"), r"key devices.nfet_01v8.sizes is missing"),
    (lambda device: device.update(sizes=[]), r"nfet_01v8 has no table of drawn sizes"),
    (lambda device: device["law"].update(a_v_um="3 mV um"), r"key devices.nfet_01v8.law.a_v_um is not a number"),
    (lambda device: device["law"].update(b_v_um2=-1e-3), r"key devices.nfet_01v8.law.b_v_um2 is negative"),
    (lambda device: device["law"].update(w_um=[4.0]), r"key devices.nfet_01v8.law.w_um is not a range"),
    (lambda device: device["law"].update(l_um=[1.0, 0.15]), r"key devices.nfet_01v8.law.l_um is not a range"),
    (lambda device: device["law"].update(a_v_um=0.0), r"the mismatch law of nfet_01v8 is zero"),
])
def test_missing_or_garbled_mismatch_table_names_the_device(tmp_path, change, message):
    corner_file(tmp_path)
    data = json.loads((tmp_path / "mismatch.json").read_text())
    change(data["devices"]["nfet_01v8"])
    (tmp_path / "mismatch.json").write_text(json.dumps(data))
    with pytest.raises(GilaError, match=message):
        fit.load_mismatch(tmp_path)


# MISMATCH LAW

def pelgrom(a, b, sizes):
    return [{"w": w, "l": l, "sigma_vt": math.sqrt(a**2 / (w * l) + b**2 / (w * l) ** 2)} for w, l in sizes]


def test_law_matches_a_hand_calculation():
    # 3.3 mV um and 2.7 mV um2 at 2 x 0.5 um: sqrt(3.3^2 + 2.7^2) = 4.264 mV
    law = {"a_v_um": 3.3e-3, "b_v_um2": 2.7e-3}
    assert fit.law_sigma(law, 2.0, 0.5) == pytest.approx(4.2638e-3, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_law_through_two_fitted_sizes_in_either_order(order):
    sizes = pelgrom(5e-3, 0.0, [(1.0, 0.5), (4.0, 1.0)])[::order]
    law = fit.fit_law(sizes, "pfet_01v8")
    assert (law["a_v_um"], law["b_v_um2"]) == pytest.approx((5e-3, 0.0), abs=1e-9)
    assert (law["w_um"], law["l_um"]) == ([1.0, 4.0], [0.5, 1.0])
    mismatch = {"devices": {"pfet_01v8": {"sizes": sizes, "law": law}}}
    assert fit.sigma_vt(mismatch, "pfet_01v8", 1.0, 0.5) == pytest.approx(5e-3 / math.sqrt(0.5), rel=1e-6)
    assert fit.sigma_vt(mismatch, "pfet_01v8", 4.0, 1.0) == pytest.approx(2.5e-3, rel=1e-6)


def test_law_keeps_the_second_term_where_the_draws_ask_for_it():
    law = fit.fit_law(pelgrom(3.3e-3, 2.7e-3, [(0.5, 0.15), (1.0, 0.5), (8.0, 1.0)]), "nfet_01v8")
    assert (law["a_v_um"], law["b_v_um2"]) == pytest.approx((3.3e-3, 2.7e-3), rel=1e-6)
    assert law["worst_error"] < 1e-9


@pytest.mark.parametrize("scale, refused", [(1.40, False), (1.41, True)])
def test_law_that_misses_its_own_draw_just_past_the_tolerance_is_refused(scale, refused):
    # The middle size drawn high; the refitted law then misses it by 24.7 % and 25.3 %
    sizes = pelgrom(5e-3, 0.0, [(1.0, 0.5), (2.0, 0.5), (4.0, 0.5)])
    sizes[1]["sigma_vt"] *= scale
    if refused:
        with pytest.raises(GilaError, match=r"pfet_01v8: the mismatch law misses its own draw at w=2 l=0.5 by -25%"):
            fit.fit_law(sizes, "pfet_01v8")
    else:
        assert fit.fit_law(sizes, "pfet_01v8")["worst_error"] == pytest.approx(0.247, abs=1e-3)


@pytest.mark.parametrize("w, l, inside", [
    (0.5, 0.15, True), (4.0, 1.0, True), (3.0, 0.25, True),
    (4.01, 0.5, False), (0.49, 0.5, False), (1.0, 0.149, False), (1.0, 1.01, False)])
def test_sizes_just_inside_and_just_outside_the_fitted_range(w, l, inside):
    mismatch = {"devices": {"nfet_01v8": LAW}}
    if inside:
        assert fit.sigma_vt(mismatch, "nfet_01v8", w, l) > 0
    else:
        with pytest.raises(GilaError, match=rf"nfet_01v8 of w={w:g} l={l:g} um lies outside the fitted range, "
                                            r"W = 0.5 to 4 um and L = 0.15 to 1 um"):
            fit.sigma_vt(mismatch, "nfet_01v8", w, l)


# MODEL FIT ON CURVES OF KNOWN DEVICES

TRUE = {"vt": 0.62, "n": 1.45, "ucox": 3.1e-4, "theta": 0.5, "theta_vds": -0.3, "gamma": 0.42, "phi": 0.842,
        "dibl": 0.01, "clm": 0.12}
SMALL = fit.Device(devices.kind("nfet_01v8"), vsb=1.2, ndep=1.7e17,
                   width=1.0, lengths=(0.5,), mismatch_widths=(1.0,), mismatch_lengths=(0.5,), design_lengths=(0.5,))


def truth(temp, shift=0.0):
    # VT falls 1 mV per kelvin, so each temperature differs
    return TRUE | {"vt": TRUE["vt"] - 1e-3 * (temp - 27) + shift}


class Sweeps:
    """A finished run whose raw files hold the currents of known devices."""

    def __init__(self, deck, traces):
        self.deck, self.traces = deck, traces

    def sweep(self, name):
        if name not in self.traces:
            raise sim.SimulationError(f"deck {self.deck}: sweep {name} wrote no {name}.raw")
        return self.traces[name]


def corner_run(corner, device=SMALL):
    gate = numpy.arange(fit.GATE_STEPS + 1) * device.vdd / fit.GATE_STEPS
    body = numpy.arange(fit.BODY_STEPS + 1) * device.vsb / fit.BODY_STEPS
    vsb, vgs = numpy.meshgrid(body, gate, indexing="ij")
    traces = {}
    for temp in fit.TEMPS:
        for level, vds in enumerate(fit.drain_levels(device)):
            traces[f"iv_{fit.temp_label(temp)}_{level}"] = {
                f"i(v{device.name}_{index})": model.channel(truth(temp), vgs.ravel(), vds, vsb.ravel(), device.width,
                                                            length, temp)
                for index, length in enumerate(device.lengths)}
    return Sweeps(corner, traces)


def mismatch_runs(shifts, device=SMALL):
    gate = numpy.arange(fit.GATE_STEPS + 1) * device.vdd / fit.GATE_STEPS
    runs = {}
    for group, (_, w, l) in enumerate(fit.mismatch_groups([device])):
        runs[f"mismatch_{group}"] = Sweeps(f"mismatch_{group}", {"sat": {
            f"i(v{device.name}_{group}_{sample})": model.channel(truth(27, shift), gate, device.vdd, 0.0, w, l, 27)
            for sample, shift in enumerate(shifts)}})
    return runs


def test_model_fit_recovers_a_known_device():
    fitted = fit.fit_corner(corner_run("tt"), [SMALL])["nfet_01v8"]["sizes"][0]["temps"]
    for temp in fit.TEMPS:
        for key in ("vt", "n", "ucox", "theta", "gamma", "dibl", "clm"):
            assert fitted[str(temp)][key] == pytest.approx(truth(temp)[key], rel=1e-3, abs=1e-4), (temp, key)
        assert fitted[str(temp)]["worst_error"] < 1e-3


def test_mismatch_fit_reads_the_drawn_vt_spread():
    shifts = numpy.random.default_rng(5).normal(0, 0.008, fit.SAMPLES)
    nominal = {"corner": "tt", "devices": fit.fit_corner(corner_run("tt"), [SMALL])}
    fitted, _ = fit.fit_mismatch(mismatch_runs(shifts), [SMALL], nominal)
    assert fitted["nfet_01v8"]["sizes"][0]["sigma_vt"] == pytest.approx(numpy.std(shifts, ddof=1), rel=1e-3)


# Two drawn widths at the fitted length and a check width between them
CHECKED = fit.Device(devices.kind("nfet_01v8"), vsb=1.2, ndep=1.7e17, width=1.0, lengths=(0.5,),
                     mismatch_widths=(1.0, 4.0), mismatch_lengths=(0.5,), design_lengths=(0.5,), mismatch_check=(2.0, 0.5))


@pytest.mark.parametrize("scale, caught", [(1.32, False), (1.345, True), (1 / 1.24, False), (1 / 1.26, True)])
def test_law_is_held_to_a_fresh_draw_at_the_check_size(scale, caught):
    # Each size draws its own samples, scaled to Pelgrom's 5 mV um exactly, and the check size by scale more
    gate = numpy.arange(fit.GATE_STEPS + 1) * CHECKED.vdd / fit.GATE_STEPS
    runs = {}
    for group, (_, w, l) in enumerate(fit.mismatch_groups([CHECKED])):
        base = numpy.random.default_rng(7 + group).normal(0, 1, fit.SAMPLES)
        base = (base - base.mean()) / base.std(ddof=1)
        sigma = 5e-3 / math.sqrt(w * l) * (scale if (w, l) == CHECKED.mismatch_check else 1.0)
        runs[f"mismatch_{group}"] = Sweeps(f"mismatch_{group}", {"sat": {
            f"i(v{CHECKED.name}_{group}_{sample})": model.channel(truth(27, sigma * draw), gate, CHECKED.vdd, 0.0, w, l, 27)
            for sample, draw in enumerate(base)}})
    nominal = {"corner": "tt", "devices": fit.fit_corner(corner_run("tt", CHECKED), [CHECKED])}
    if caught:
        with pytest.raises(GilaError, match=r"nfet_01v8: the mismatch law gives 5.00 mV at w=2 l=0.5"):
            fit.fit_mismatch(runs, [CHECKED], nominal)
    else:
        fitted, _ = fit.fit_mismatch(runs, [CHECKED], nominal)
        check = fitted["nfet_01v8"]["check"]
        assert check["error"] == pytest.approx(1 / scale - 1, abs=2e-3)
        assert check["law"] == pytest.approx(5e-3 / math.sqrt(1.0), rel=2e-3)


def known(monkeypatch, corners):
    monkeypatch.setattr(fit, "DEVICES", (SMALL,))
    shifts = numpy.random.default_rng(6).normal(0, 0.008, fit.SAMPLES)

    def run(decks, folder, parallel=1):
        assert set(decks) == set(kit.CORNERS) | {"mismatch_0"}
        return corners | mismatch_runs(shifts)
    monkeypatch.setattr(sim, "run", run)


def arguments(out):
    return argparse.Namespace(kit="sky130", out=str(out), parallel=1)


def test_fit_writes_every_file(monkeypatch, tmp_path):
    known(monkeypatch, {corner: corner_run(corner) for corner in kit.CORNERS})
    fit.run(arguments(tmp_path))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ff.json", "mismatch.json", "ss.json", "tables.md", "tt.json"]
    fitted = fit.lookup(fit.load_corner(tmp_path, "ss"), "nfet_01v8", 1.0, 0.5, 125)
    assert fitted["vt"] == pytest.approx(truth(125)["vt"], abs=1e-4)


def test_fit_that_does_not_converge_names_device_and_corner_and_writes_nothing(monkeypatch, tmp_path):
    known(monkeypatch, {corner: corner_run(corner) for corner in kit.CORNERS})
    monkeypatch.setattr(fit, "EVALUATIONS", 1)
    with pytest.raises(GilaError, match=r"nfet_01v8 l=0.5 at tt -40 C: the model fit did not converge"):
        fit.run(arguments(tmp_path))
    assert list(tmp_path.iterdir()) == []


def test_fit_on_garbled_curves_names_device_and_corner_and_writes_nothing(monkeypatch, tmp_path):
    # Currents that fall as the gate rises have no transconductance peak inside the sweep
    garbled = corner_run("ff")
    for traces in garbled.traces.values():
        for name in traces:
            traces[name] = traces[name][::-1].copy()
    known(monkeypatch, {"tt": corner_run("tt"), "ss": corner_run("ss"), "ff": garbled})
    with pytest.raises(GilaError, match=r"nfet_01v8 l=0.5 at ff -40 C"):
        fit.run(arguments(tmp_path))
    assert list(tmp_path.iterdir()) == []


# THICK DEVICES AGAINST AN OPERATING POINT

# One session fits both thick devices at tt and then solves operating points from moderate inversion to the full
# 3.3 V gate, in saturation and in triode. The square law was 2.7 times high at |VGS| = |VDS| = 3.3 V.
BIASES = ((1.2, 3.3), (3.3, 3.3), (3.3, 0.1), (2.0, 1.0))
THICK = [device for device in fit.DEVICES if device.name.endswith("g5v0d10v5")]
TRIODE_MISS = pytest.mark.xfail(strict=True, reason="miss:fit/nfet_g5v0d10v5.triode on signoff/pending: the model is "
                                                      "27 % low at |VGS| = 3.3 V, |VDS| = 0.1 V")


@pytest.fixture(scope="module")
def thick_points(tmp_path_factory):
    checks, point = [], ["option temp=27", "op"]
    for device in THICK:
        for index, (vgs, vds) in enumerate(BIASES):
            tag = f"{device.name}_{index}"
            checks += [f"Vcheck_{tag} dc_{tag} 0 {device.sign * vds:g}", f"Vgate_{tag} gc_{tag} 0 {device.sign * vgs:g}",
                       f"Xcheck_{tag} dc_{tag} gc_{tag} 0 0 {device.model} w=1 l=0.5", f".save i(vcheck_{tag})"]
            point += [f"let check_{tag} = abs(i(vcheck_{tag}))", f"print check_{tag}"]
    text = fit.corner_deck(kit.library(), kit.section("tt"), THICK)
    text = text.replace("\n.control\n", "\n" + "\n".join(checks) + "\n.control\n")
    text = text.replace("\n.endc\n", "\n" + "\n".join(point) + "\n.endc\n")
    runs = sim.run({"thick": text}, tmp_path_factory.mktemp("fit"))
    fitted = {"corner": "tt", "devices": fit.fit_corner(runs["thick"], THICK)}
    simulated = runs["thick"].values([f"check_{device.name}_{index}" for device in THICK for index in range(len(BIASES))])
    return fitted, simulated


@pytest.mark.parametrize("name, index", [
    pytest.param(device.name, index, marks=TRIODE_MISS if (device.name, index) == ("nfet_g5v0d10v5", 2) else ())
    for device in THICK for index in range(len(BIASES))])
def test_thick_model_matches_an_operating_point(thick_points, name, index):
    fitted, simulated = thick_points
    vgs, vds = BIASES[index]
    predicted = float(model.channel(fit.lookup(fitted, name, 1.0, 0.5, 27), vgs, vds, 0.0, 1.0, 0.5, 27))
    assert predicted == pytest.approx(simulated[f"check_{name}_{index}"], rel=0.25)


# DESIGN NOTE TABLES

def test_tables_are_read_from_the_fit_files(tmp_path):
    corner_file(tmp_path)
    device = fit.Device(devices.kind("nfet_01v8"), vsb=1.2,
                        ndep=1.7e17, width=1.0, lengths=(0.5,), mismatch_widths=(0.5,), mismatch_lengths=(0.15,),
                        design_lengths=(0.5,))
    text = fit.markdown({"tt": fit.load_corner(tmp_path, "tt")}, fit.load_mismatch(tmp_path), [device])
    assert "| tt | 125 | 0.5 | 0.633 | 1.41 | 316.0 | 0.480 | -0.200 | 0.430 | 0.001 | 0.240 | 0.130 | 20.0% | 21.0% |" in text
    assert "| nfet_01v8 | 0.5 | 46.0 (46.0) |" in text
    assert "| nfet_01v8 | 12.60 | 0.00 | 0.5 to 4 | 0.15 to 1 | 0.0% | none | | | |" in text
