import argparse
import json
import math
from pathlib import Path

import numpy
import pytest

from gila import fit, kit, sim
from gila.errors import GilaError

RUNS = Path(__file__).resolve().parents[1] / "build" / "tests" / "fit"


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


def test_mismatch_deck_draws_every_sample_as_its_own_instance():
    text = fit.mismatch_deck(Path("models.lib"), fit.DEVICES)
    assert f".lib models.lib {fit.MISMATCH_SECTION}" in text and f".option seed={fit.SEED}" in text
    groups = len(fit.mismatch_groups(fit.DEVICES))
    assert sum(line.startswith("X") for line in text.splitlines()) == groups * fit.SAMPLES


# KIT

def test_unknown_kit_is_refused():
    with pytest.raises(GilaError, match="unknown kit 'nokit'"):
        kit.library("nokit")
    with pytest.raises(GilaError, match="unknown kit 'nokit'"):
        fit.run(argparse.Namespace(kit="nokit", out=str(RUNS), parallel=1))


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

POINT = {"vt": 0.607, "ucox": 2.09e-4, "vt_lin": 0.648, "ucox_lin": 2.32e-4, "gamma": 0.41, "phi": 0.842,
         "ioff_per_um": 1.3e-13}


def corner_file(folder):
    sizes = [{"w": 1.0, "l": 0.5, "temps": {str(temp): dict(POINT) for temp in fit.TEMPS}}]
    data = {"generated": fit.GENERATED, "kit": "sky130", "corner": "tt",
            "devices": {"nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "polarity": "n", "sizes": sizes}}}
    fit.write(folder / "tt.json", data)
    fit.write(folder / "mismatch.json", {"generated": fit.GENERATED, "kit": "sky130", "section": "tt_mm",
                                         "seed": fit.SEED, "samples": fit.SAMPLES,
                                         "devices": {"nfet_01v8": [{"w": 0.5, "l": 0.15, "sigma_vt": 0.046}]}})
    return data


def test_fit_files_load(tmp_path):
    corner_file(tmp_path)
    corner = fit.load_corner(tmp_path, "tt")
    assert fit.lookup(corner, "nfet_01v8", 1.0, 0.5, 27) == POINT
    assert fit.sigma_vt(fit.load_mismatch(tmp_path), "nfet_01v8", 0.5, 0.15) == 0.046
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
    with pytest.raises(GilaError, match=r"key devices.nfet_01v8\[0\].sigma_vt is missing"):
        fit.load_mismatch(tmp_path)


# EXTRACTION FROM A RUN

def test_extraction_reads_a_level_one_device():
    # Square law with the kink at VTO: the fit window sits above it and returns the model's own numbers.
    device = fit.Device(name="nfet_test", model="nmos_test", polarity="n", vdd=1.8, vsb=1.2, ndep=1.7e17, width=1.0,
                        lengths=(1.0,), mismatch_widths=(), mismatch_lengths=())
    text = fit.corner_deck(Path("unused"), "tt", [device]).replace(
        ".lib unused tt", ".subckt nmos_test d g s b w=1 l=1\nM1 d g s b nm W={w*1e-6} L={l*1e-6}\n.ends\n"
        ".model nm nmos level=1 vto=0.5 kp=200u gamma=0.4 phi=0.842")
    runs = sim.run({"level1": text}, RUNS)
    fitted = fit.fit_corner(runs["level1"], [device])["nfet_test"]["sizes"][0]["temps"]["27"]
    assert [fitted[key] for key in ("vt", "ucox", "vt_lin", "ucox_lin")] == pytest.approx([0.5, 200e-6, 0.5, 200e-6],
                                                                                       rel=1e-6)
    assert fitted["gamma"] == pytest.approx(0.4, rel=1e-4)


# THICK DEVICES AGAINST AN OPERATING POINT

def test_thick_square_law_matches_an_operating_point():
    # One session fits both thick devices at tt and then solves an operating point at |VGS| = 1.2 V, |VDS| = 3.3 V.
    # The bias stays within about 0.5 V of VT because the law is fitted at the transconductance peak.
    thick = [device for device in fit.DEVICES if device.name.endswith("g5v0d10v5")]
    checks = []
    for device in thick:
        sign = device.sign
        checks += [f"Vcheck_{device.name} dc_{device.name} 0 {sign * 3.3:g}",
                   f"Vcheck_gate_{device.name} gc_{device.name} 0 {sign * 1.2:g}",
                   f"Xcheck_{device.name} dc_{device.name} gc_{device.name} 0 0 {device.model} w=1 l=0.5",
                   f".save i(vcheck_{device.name})"]
    point = ["option temp=27", "op"] + [f"let check_{device.name} = abs(i(vcheck_{device.name}))" for device in thick]
    point += [f"print check_{device.name}" for device in thick]
    text = fit.corner_deck(kit.library(), kit.section("tt"), thick)
    text = text.replace("\n.control\n", "\n" + "\n".join(checks) + "\n.control\n")
    text = text.replace("\n.endc\n", "\n" + "\n".join(point) + "\n.endc\n")

    runs = sim.run({"thick": text}, RUNS)
    fitted = {"corner": "tt", "devices": fit.fit_corner(runs["thick"], thick)}
    simulated = runs["thick"].values([f"check_{device.name}" for device in thick])
    for device in thick:
        room = fit.lookup(fitted, device.name, 1.0, 0.5, 27)
        predicted = room["ucox"] / 2 * 1.0 / 0.5 * (1.2 - room["vt"]) ** 2
        assert predicted == pytest.approx(simulated[f"check_{device.name}"], rel=0.15), device.name


# DESIGN NOTE TABLES

def test_tables_are_read_from_the_fit_files(tmp_path):
    corner_file(tmp_path)
    device = fit.Device(name="nfet_01v8", model="sky130_fd_pr__nfet_01v8", polarity="n", vdd=1.8, vsb=1.2,
                        ndep=1.7e17, width=1.0, lengths=(0.5,), mismatch_widths=(0.5,), mismatch_lengths=(0.15,),
                        design_lengths=(0.5,))
    text = fit.markdown({"tt": fit.load_corner(tmp_path, "tt")}, fit.load_mismatch(tmp_path), [device])
    assert "| tt | 125 | 0.5 | 0.607 | 209.0 | 0.410 | 0.130 |" in text
    assert "| nfet_01v8 | 0.5 | 46.0 |" in text
