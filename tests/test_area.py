import dataclasses
import json
import re
import shutil
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gila import area, design, devices, render
from gila.errors import GilaError
from gila.layout.magic import Box

ROOT = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
NMOS, PMOS = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
def needs_magic(test):
    """Runs Magic, so it fails where Magic is missing rather than being skipped."""
    return test


def points():
    return {cell: design.load(ROOT / "tests/cases/area" / f"{cell}.json") for cell in area.CELLS}


@pytest.fixture
def cached(tmp_path):
    folder = tmp_path / area.FOLDER
    folder.mkdir(parents=True)
    for path in (FIXTURES / "area_boxes").glob("*.json"):
        shutil.copy(path, folder)
    return tmp_path


def cache(root, model, w, l, core, ring):
    entry = {"model": model, "w": w, "l": l, "nf": 1, "parameters": area.parameters(w, l, 1), "core": core, "ring": ring}
    path = Path(root, area.FOLDER, f"{area.key(model, w, l, 1)}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry))


# JUNCTIONS AS MAGIC DRAWS THEM
def extracted(path):
    """{node: [area, perimeter, fingers]} summed over Magic's fingers, and the model."""
    nodes, models = defaultdict(lambda: [0.0, 0.0, 0]), set()
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        drain, _, source, _, model = line.split()[1:6]
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        for node, side in ((drain, "d"), (source, "s")):
            nodes[node][0] += float(values[f"a{side}"])
            nodes[node][1] += float(values[f"p{side}"])
            nodes[node][2] += 1
        models.add(model)
    assert len(models) == 1
    return dict(nodes), models.pop()


@pytest.mark.parametrize("name, w, nf", [("nfet_g5v0d10v5_w4_nf2", 4.0, 2), ("pfet_g5v0d10v5_w4_nf1", 4.0, 1)])
def test_junctions_match_magic(name, w, nf):
    nodes, model = extracted(FIXTURES / "magic_junctions" / f"{name}.spice")
    rendered = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", render.junctions(w, nf, model))}
    # The columns shared by two fingers are the drains; with one finger either side is.
    drains = [node for node in nodes if nodes[node][2] > 1] if nf > 1 else sorted(nodes)[:1]
    sources = [node for node in nodes if node not in drains]
    assert len(nodes) == nf + 1 and len(drains) == (nf + 1) // 2
    for names, area_key, perimeter_key in ((drains, "ad", "pd"), (sources, "as", "ps")):
        assert rendered[area_key] == pytest.approx(sum(nodes[node][0] for node in names), abs=1e-6)
        assert rendered[perimeter_key] == pytest.approx(sum(nodes[node][1] for node in names), abs=1e-6)


def test_junctions_take_each_kind_and_refuse_another_kit():
    thin, thick = (devices.kind(name).model for name in ("nfet_01v8", "nfet_g5v0d10v5"))
    assert render.junctions(1.0, 1, thin) == render.junctions(1.0, 1, thick) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"
    with pytest.raises(GilaError, match="unknown model 'nokit_nfet'"):
        render.junctions(1.0, 1, "nokit_nfet")


def test_junctions_without_a_model_need_one_length(monkeypatch):
    assert render.junctions(1.0) == "ad=0.29 as=0.29 pd=2.58 ps=2.58"
    changed = devices.KINDS[:3] + (dataclasses.replace(devices.KINDS[3], diffusion=0.3),)
    monkeypatch.setattr(devices, "KINDS", changed)
    with pytest.raises(GilaError, match="different diffusion lengths; name the model"):
        render.junctions(1.0)


# AREA ESTIMATE
def test_hand_count_of_the_hand_set_point(cached):
    parts = area.estimate(points(), cached)

    # Thick rows from the boxes in tests/fixtures/area_boxes, in um. The NMOS row holds MVCR (1.58 wide), MSP (2.58)
    # and five devices 1.08 wide, 0.31 apart, under MR's 4.57. The PMOS row holds four devices 1.08 wide under
    # MQ's 4.615. The rings take 0.85 (NMOS) and 1.0 um (PMOS) a side.
    nmos_row, pmos_row = (1.58 + 2.58 + 5 * 1.08 + 6 * 0.31, 4.57), (4 * 1.08 + 3 * 0.31, 4.615)
    nmos_block = (nmos_row[0] + 1.7) * (1.5 * nmos_row[1] + 1.7)
    pmos_block = (pmos_row[0] + 2.0) * (1.5 * pmos_row[1] + 2.005)
    assert parts["hv_nmos_devices"] == pytest.approx(nmos_row[0] * nmos_row[1], abs=0.1)
    assert parts["hv_nmos_ring"] == pytest.approx(nmos_block - 1.5 * nmos_row[0] * nmos_row[1], abs=0.1)
    assert parts["hv_pmos_devices"] == pytest.approx(pmos_row[0] * pmos_row[1], abs=0.1)
    assert parts["hv_pmos_well_ring"] == pytest.approx(pmos_block - 1.5 * pmos_row[0] * pmos_row[1], abs=0.1)

    # Control in one row pair. A device takes L + 0.85 um of row, 46.1 um for the PMOS, and taps and wells add
    # 0.97 um. The pair is 1.0 + 2.0 um of diffusion and 1.405 um of contacts, stems and well. Other row counts
    # come within 15 %.
    control = (46.1 + 0.97) * (1.0 + 2.0 + 1.405)
    assert parts["control_devices"] == pytest.approx(control, rel=0.15)
    rows = nmos_row[0] * nmos_row[1] + pmos_row[0] * pmos_row[1] + parts["control_devices"]
    assert parts["routing"] == pytest.approx(0.5 * rows, abs=0.2)

    # The bounding box holds every block and at least one moat beside the 8.93 um high VDDH well.
    blocks = nmos_block + pmos_block + 4.215 * 4.1 + 1.5 * control + 2.0 * 8.93
    assert parts["schmitt"] == pytest.approx(4.215 * 4.1, abs=0.1)
    assert 0.95 * blocks <= parts["total"] <= 1.4 * blocks
    assert parts["total"] == pytest.approx(sum(value for name, value in parts.items() if name != "total"), abs=0.6)


def two_nmos_one_pmos(root, order):
    """Design points whose gila_hv holds MBIG and MSMALL in the given order and MP, with their boxes cached."""
    cache(root, NMOS, 4.0, 0.5, [-100, -500, 100, 500], [-300, -700, 300, 700])
    cache(root, NMOS, 0.42, 0.5, [-200, -100, 200, 100], [-500, -300, 500, 300])
    cache(root, PMOS, 0.42, 0.5, [-150, -150, 150, 150], [-450, -450, 450, 450])
    sizes = {"MBIG": {"model": NMOS, "w": 4.0, "l": 0.5, "nf": 1}, "MSMALL": {"model": NMOS, "w": 0.42, "l": 0.5, "nf": 1}}
    given = points()
    given["gila_hv"] = {"cell": "gila_hv", "devices": {name: sizes[name] for name in order} |
                        {"MP": {"model": PMOS, "w": 0.42, "l": 0.5, "nf": 1}}}
    return given


@pytest.mark.parametrize("order", [("MBIG", "MSMALL"), ("MSMALL", "MBIG")])
def test_larger_box_sets_its_own_group(tmp_path, order):
    given = two_nmos_one_pmos(tmp_path, order)
    parts = area.estimate(given, tmp_path)
    width, height = (200 + 400 + area.THICK_SPACING) / 1000, 1.0
    assert parts["hv_nmos_devices"] == pytest.approx(width * height, abs=0.05)
    assert parts["hv_nmos_ring"] == pytest.approx((width + 0.6) * (1.5 * height + 0.4) - 1.5 * width * height, abs=0.05)
    assert parts["hv_pmos_devices"] == pytest.approx(0.09, abs=0.05)
    assert parts["hv_pmos_well_ring"] == pytest.approx(0.9 * 1.05 - 1.5 * 0.09, abs=0.05)


# One NMOS ring block 1.51 x 1.9 um (0.3 um of ring beside MSMALL, 0.2 um above and below MBIG) and one PMOS
# block 0.9 x 1.05 um, 0.43 um apart. Stacked they would take 1.51 x 3.38 um, beyond the aspect limit, so they
# stand side by side.
@pytest.mark.parametrize("order", [("MBIG", "MSMALL"), ("MSMALL", "MBIG")])
def test_thick_cell_by_hand(tmp_path, order):
    given = two_nmos_one_pmos(tmp_path, order)
    nmos = (0.2 + 0.4 + area.THICK_SPACING / 1000 + 0.6, 1.5 * 1.0 + 0.4)
    pmos = (0.3 + 0.6, 1.5 * 0.3 + 0.6)
    assert area.thick_cell(given, tmp_path) == pytest.approx((nmos[0] + 0.43 + pmos[0]) * nmos[1], abs=0.05)


def test_thick_cell_refuses_a_thin_device(cached):
    given = points()
    given["gila_hv"]["devices"]["MR"]["model"] = "sky130_fd_pr__nfet_01v8"
    with pytest.raises(GilaError, match="area estimate needs thick devices only"):
        area.thick_cell(given, cached)


def test_missing_design_point_is_named(cached):
    given = points()
    del given["gila_control"]
    with pytest.raises(GilaError, match="needs the design points of gila_control; run make size"):
        area.estimate(given, cached)


def test_device_without_sizes_is_named(cached):
    given = points()
    del given["gila_hv"]["devices"]["MR"]["l"]
    with pytest.raises(GilaError, match="design point of gila_hv: devices.MR must hold model, w, l and nf"):
        area.estimate(given, cached)


@pytest.mark.parametrize("text", ["{not json", '{"core": [1, 2, 3], "ring": [0, 0, 9, 9]}', ""])
def test_garbled_cache_entry_fails(cached, text):
    path = cached / area.FOLDER / f"{area.key(NMOS, 4.0, 0.5, 1)}.json"
    path.write_text(text)
    with pytest.raises(GilaError, match=re.escape(str(path)) + ": not a device box.*delete it"):
        area.estimate(points(), cached)


def test_ring_inside_its_device_fails(cached):
    cache(cached, NMOS, 4.0, 0.5, [-100, -500, 100, 500], [-100, -400, 100, 400])
    with pytest.raises(GilaError, match="the ring box does not hold the device box"):
        area.estimate(points(), cached)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GilaError, match="magic is not on the PATH"):
        area.estimate(points(), tmp_path)


@pytest.mark.parametrize("lines, message", [
    (["unit 0.005"], "Magic drew no boxes of"),
    (["unit 0.005", "NAME 0 -108 -157 108 157 -108 -157 108 157 -50 -131 50 69",
      "NAME 1 -278 -327 278 327 -278 -327 278 327 -50 -131 50 69 9"], "Magic drew no boxes of"),
    (["unit 0.005", "NAME 0 -108 -157 108 157 -108 -157 108 157 -50 -131 50 71",
      "NAME 1 -278 -327 278 327 -278 -327 278 327 -50 -131 50 71"], "drew .* with a gate of 500 x 1010 nm"),
    (["unit", "NAME 0 1 2"], "unreadable line from Magic"),
])
def test_bad_magic_results_fail(tmp_path, lines, message):
    name = area.key(NMOS, 1.0, 0.5, 1)
    path = tmp_path / "boxes.txt"
    path.write_text("\n".join(line.replace("NAME", name) for line in lines) + "\n")
    with pytest.raises(GilaError, match=message):
        area.read_results(path, {(NMOS, 1.0, 0.5, 1): tmp_path / "entry.json"}, tmp_path / "boxes.log")
    assert not (tmp_path / "entry.json").exists()


def test_good_magic_results_are_cached(tmp_path):
    name = area.key(NMOS, 1.0, 0.5, 1)
    (tmp_path / "boxes.txt").write_text(f"unit 0.005\n{name} 0 -108 -157 108 157 -108 -157 108 157 -50 -131 50 69\n"
                                        f"{name} 1 -278 -327 278 327 -278 -327 278 327 -50 -131 50 69\n")
    found = area.read_results(tmp_path / "boxes.txt", {(NMOS, 1.0, 0.5, 1): tmp_path / "entry.json"}, tmp_path / "boxes.log")
    assert found[(NMOS, 1.0, 0.5, 1)] == area.Thick(Box(-540, -785, 540, 785), Box(-1390, -1635, 1390, 1635))
    assert area.load_entry(tmp_path / "entry.json", area.parameters(1.0, 0.5, 1)) == found[(NMOS, 1.0, 0.5, 1)]


# FLOORPLAN
def test_floorplan_keeps_the_aspect_limit():
    assert area.best_floorplan([area.Block("schmitt", 1000, 2000)])[:2] == (1000, 2000)
    assert area.best_floorplan([area.Block("schmitt", 1000, 2001)]) is None


@pytest.mark.parametrize("first, second", [("hv_pmos", "control"), ("control", "hv_pmos")])
def test_moat_only_between_the_vddh_well_and_thin_devices(first, second):
    sizes = {"hv_pmos": (3000, 6000), "control": (3500, 6000)}
    width, height, moat, _ = area.best_floorplan([area.Block(name, *sizes[name]) for name in (first, second)])
    assert (width, height, moat) == (8500, 6000, area.MOAT * 6000)
    width, height, moat, _ = area.best_floorplan([area.Block("hv_nmos", 3000, 6000), area.Block(first, *sizes[first])])
    gap = area.RING_TO_THIN if first == "control" else area.WELL_TO_RING
    assert (width, height, moat) == (3000 + gap + sizes[first][0], 6000, 0)


# MAGIC
@needs_magic
def test_magic_draws_the_committed_boxes(tmp_path):
    area.estimate(points(), tmp_path)
    for path in (FIXTURES / "area_boxes").glob("*.json"):
        assert json.loads((tmp_path / area.FOLDER / path.name).read_text()) == json.loads(path.read_text())


@needs_magic
def test_devices_drawn_in_one_batch_keep_their_own_boxes(tmp_path):
    # These sizes were drawn in one Magic run when two generated cells shared a name, and the PMOS of
    # W 0.43 um came out with a device box nearly as large as its ring
    wanted = [(NMOS, 0.9, 1.0, 1), (PMOS, 3.71, 0.5, 1), (NMOS, 4.19, 0.5, 1), (NMOS, 1.33, 0.5, 1),
              (NMOS, 1.71, 0.5, 1), (PMOS, 0.42, 0.5, 1), (PMOS, 0.43, 0.5, 1), (NMOS, 0.42, 2.0, 1),
              (NMOS, 0.42, 0.5, 1)]
    boxes = area.thick_boxes(wanted, tmp_path)
    for (model, w, l, nf), found in boxes.items():
        assert min(found.margins()) >= 500, f"{model} W {w} L {l}: ring margins {found.margins()} nm"
    assert boxes[(PMOS, 0.43, 0.5, 1)].core.height < boxes[(PMOS, 3.71, 0.5, 1)].core.height


@needs_magic
def test_workers_drawing_side_by_side_keep_their_own_boxes(tmp_path):
    # make predict sizes its cases in worker processes that share build/area; two workers once wrote one
    # script and one results file, and a clean-clone CI run stopped with "Magic drew no boxes"
    wanted = [[(NMOS, 1.0, 0.5, 1), (PMOS, 4.0, 0.5, 1)], [(NMOS, 2.0, 0.5, 1), (PMOS, 0.42, 0.5, 1)]]
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda group: area.thick_boxes(group, tmp_path), wanted))
    for group, boxes in zip(wanted, found):
        assert sorted(boxes) == sorted(group)
        for (model, w, l, nf), drawn in boxes.items():
            reference = json.loads((FIXTURES / "area_boxes" / f"{area.key(model, w, l, nf)}.json").read_text())
            assert [drawn.core.left, drawn.core.bottom, drawn.core.right, drawn.core.top] == reference["core"]
    assert not list((tmp_path / area.FOLDER).glob("run_*"))


@needs_magic
def test_failed_generator_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(area, "parameters", lambda w, l, nf: f"w x{w} l {l:.3f} nf {nf} m 1 topc 1 botc 0")
    with pytest.raises(GilaError, match="Magic's generator drew .* with a gate of 5 x 5 nm; see build/area/run_.*/boxes.log"):
        area.thick_boxes([(NMOS, 1.0, 0.5, 1)], tmp_path)
    assert len(list((tmp_path / area.FOLDER).glob("run_*/boxes.log"))) == 1
