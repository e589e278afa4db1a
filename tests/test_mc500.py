import dataclasses
import sys

import pytest

from gila import cells, mc500, results
from gila.errors import GilaError

FIGURES = ("v_hl_mv", "v_lh_mv", "hysteresis_mv")
CONFIG = """[[spec]]
name = "hysteresis"
figure = "hyst.hysteresis_mv"
cell = "gila_schmitt"

[[spec]]
name = "v_hl_sigma"
figure = "hyst.v_hl_mv"
samples = 40
statistic = "sigma"

[[spec]]
name = "quench_delay"
figure = "pulse.quench_delay_ns"
"""
VALUES = """row,where,value,unit,netlist
hysteresis,tt temp=27,607.1,mV,layout
v_hl_sigma,"tt temp=-40, sigma of 2 samples",5.7,mV,layout
"""


def sample(folder, point, number, text):
    run = folder / f"{point}_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def log(v_hl, v_lh):
    return f"v_hl_mv             =  {v_hl}\nv_lh_mv = {v_lh}\nhysteresis_mv = {v_hl - v_lh}\n"


# SAMPLE RUNS

def test_statistics_by_point(tmp_path):
    for number, (v_hl, v_lh) in enumerate([(1100.0, 500.0), (1110.0, 520.0)], 1):
        sample(tmp_path, "tt_temp_27", number, log(v_hl, v_lh))
        sample(tmp_path, "ss_temp_-40", number, log(v_hl + 50, v_lh))
    found = mc500.read_samples(tmp_path, 2, FIGURES)
    assert sorted(found) == ["ss temp=-40", "tt temp=27"]
    row = mc500.statistics_of(found["tt temp=27"]["v_lh_mv"])
    assert row["mean"] == pytest.approx(510.0) and row["sigma"] == pytest.approx(14.142, rel=1e-3)
    assert row["least"] == 500.0 and row["greatest"] == 520.0
    assert mc500.statistics_of(found["ss temp=-40"]["hysteresis_mv"])["mean"] == pytest.approx(645.0)


@pytest.mark.parametrize("values", [[500.0, 520.0, 510.0], [520.0, 500.0, 510.0], [510.0, 520.0, 500.0]])
def test_least_and_greatest_in_any_order(values):
    row = mc500.statistics_of(values)
    assert (row["least"], row["greatest"]) == (500.0, 520.0)


def test_only_the_figures_asked_for_are_read(tmp_path):
    sample(tmp_path, "tt_temp_27", 1, "v_hl_mv = 1100\n")
    sample(tmp_path, "tt_temp_27", 2, "v_hl_mv = 1110\n")
    assert mc500.read_samples(tmp_path, 2, ("v_hl_mv",)) == {"tt temp=27": {"v_hl_mv": [1100.0, 1110.0]}}


@pytest.mark.parametrize("text, message", [
    ("v_hl_mv = 1100\nv_lh_mv = 500\n", "hysteresis_mv is missing"),
    ("v_hl_mv = 1100\nv_lh_mv = failed\nhysteresis_mv = 600\n", "garbled"),
    ("v_hl_mv = 1100\nmeas tran v_lh_mv find v(in) when v(out)=0.9 rise=1 failed!\nhysteresis_mv = 600\n",
     "measure v_lh_mv failed"),
])
def test_incomplete_or_garbled_run_fails(tmp_path, text, message):
    sample(tmp_path, "tt_temp_27", 1, text)
    with pytest.raises(GilaError, match=message):
        mc500.read_samples(tmp_path, 1, FIGURES)


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "tt_temp_27_sample_1").mkdir()
    with pytest.raises(GilaError, match="no run.log"):
        mc500.read_samples(tmp_path, 1, FIGURES)


def test_short_count_fails(tmp_path):
    sample(tmp_path, "tt_temp_27", 1, log(1100.0, 500.0))
    with pytest.raises(GilaError, match="1 samples, not 2"):
        mc500.read_samples(tmp_path, 2, FIGURES)


def test_long_count_fails(tmp_path):
    for number in (1, 2, 3):
        sample(tmp_path, "tt_temp_27", number, log(1100.0, 500.0))
    with pytest.raises(GilaError, match="3 samples, not 2"):
        mc500.read_samples(tmp_path, 2, FIGURES)


def test_one_point_short_among_full_ones_fails(tmp_path):
    for number in (1, 2):
        sample(tmp_path, "tt_temp_27", number, log(1100.0, 500.0))
    sample(tmp_path, "ss_temp_27", 1, log(1100.0, 500.0))
    with pytest.raises(GilaError, match="ss temp=27: 1 samples, not 2"):
        mc500.read_samples(tmp_path, 2, FIGURES)


def test_sample_that_ran_twice_fails(tmp_path):
    sample(tmp_path, "tt_temp_27", 1, log(1100.0, 500.0))
    sample(tmp_path, "tt_temp_27.0", 1, log(1100.0, 500.0))
    with pytest.raises(GilaError, match="sample 1 of tt temp=27 ran twice"):
        mc500.read_samples(tmp_path, 2, FIGURES)


def test_no_runs_fail(tmp_path):
    with pytest.raises(GilaError, match="no sample runs"):
        mc500.read_samples(tmp_path, 500, FIGURES)


# BENCHES FROM THE CELL TABLE

def test_benches_with_a_statistic_report_their_nominal_figures():
    [bench] = mc500.sampled()
    assert (bench.name, bench.cell, bench.deck.name) == ("hyst", "gila_schmitt", "hyst.sp")
    assert bench.figures == FIGURES


def test_cells_without_a_statistic_are_left_out():
    schmitt = cells.get("gila_schmitt")
    plain = dataclasses.replace(schmitt, figures=tuple(figure for figure in schmitt.figures if not figure.statistic))
    with pytest.raises(GilaError, match="no cell descriptor lists a figure with a statistic"):
        mc500.sampled({"gila_schmitt": plain})


def test_bench_with_only_statistics_fails():
    schmitt = cells.get("gila_schmitt")
    sigmas = dataclasses.replace(schmitt, figures=tuple(figure for figure in schmitt.figures if figure.statistic))
    with pytest.raises(GilaError, match="bench hyst has figures with a statistic and none without"):
        mc500.sampled({"gila_schmitt": sigmas})


# NETLIST SOURCE

@pytest.fixture
def config(tmp_path):
    path = tmp_path / "gila.toml"
    path.write_text(CONFIG)
    return path


@pytest.mark.parametrize("column, source", [("layout", "extracted"), ("schematic", "schematic")])
def test_netlist_source_is_read_from_values(tmp_path, config, column, source):
    (tmp_path / "values.csv").write_text(VALUES.replace("layout", column))
    assert mc500.netlist_source(tmp_path / "values.csv", "hyst", config) == source


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("row,where", "row,place"), "the header is not"),
    (VALUES.replace("607.1", "lots"), "has the value 'lots'"),
    (VALUES.replace(",layout\nv_hl", ",drawn\nv_hl"), "netlist 'drawn'"),
    (VALUES.replace(",mV,layout\nv_hl", ",mV\nv_hl"), "4 fields, not 5"),
    (VALUES.replace("hysteresis,", "hysteresis_max,"), "row hysteresis_max, which the specification does not name"),
    ("row,where,value,unit,netlist\n", "holds no value"),
    ("row,where,value,unit,netlist\nquench_delay,tt temp=27,1.2,ns,layout\n", "holds no row of bench hyst"),
    (VALUES.replace("5.7,mV,layout", "5.7,mV,schematic"), "both the extracted and the schematic netlist"),
])
def test_garbled_values_fail(tmp_path, config, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(GilaError, match=message):
        mc500.netlist_source(tmp_path / "values.csv", "hyst", config)


def test_missing_values_fail(tmp_path, config):
    with pytest.raises(GilaError, match="values.csv is missing"):
        mc500.netlist_source(tmp_path / "values.csv", "hyst", config)


# COMMAND

def fake_signoff(folder, samples, values=VALUES, code=0):
    """A signoff that leaves sample logs and a values.csv in --out, as signoff sim does."""
    script = folder / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text(f"""#!{sys.executable}
import sys
from pathlib import Path
words = sys.argv[1:]
out = Path(words[words.index("--out") + 1]) / "spec"
for point in ("tt_temp_-40", "ss_temp_125"):
    for number in range(1, {samples} + 1):
        run = out / words[2] / f"{{point}}_sample_{{number}}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"v_hl_mv = {{1100 + number}}\\nv_lh_mv = {{500 - number}}\\nhysteresis_mv = {{600 + 2 * number}}\\n")
if {values!r} is not None:
    out.joinpath("values.csv").write_text({values!r})
print(" ".join(words))
sys.exit({code})
""")
    script.chmod(0o755)


def command(tmp_path, samples=3, cores=4):
    return type("Args", (), {"samples": samples, "out": str(tmp_path / "out"), "cores": cores,
                             "report": str(tmp_path / "mc500.md")})


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A work folder with the specification table, and signoff replaced by the fake."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "gila.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    monkeypatch.setattr(results, "revision", lambda root=".": "commit abc1234")
    return tmp_path


def test_report_names_deck_netlist_commit_samples_time_and_cores(project, monkeypatch):
    fake_signoff(project, 3)
    clock = iter([100.0, 325.0])
    monkeypatch.setattr(mc500.time, "monotonic", lambda: next(clock))
    mc500.run(command(project))
    text = (project / "mc500.md").read_text()
    assert "# Mismatch statistics over 3 samples" in text
    assert "on commit abc1234." in text
    assert "`signoff sim signoff/gila.toml BENCH --samples 3 --out OUT -j 4`" in text
    deck = cells.get("gila_schmitt").benches["hyst"]
    assert f"| `{deck}` | `gila_schmitt` | extracted | 3 | 2 | 3 min 45 s | 4 |" in text
    assert "| ss temp=125 | v_hl_mv | 1102.0 | 1.00 | 1101.0 | 1103.0 |" in text
    assert "| tt temp=-40 | hysteresis_mv | 604.0 | 2.00 | 602.0 | 606.0 |" in text
    assert text.index("ss temp=125") < text.index("tt temp=-40")
    assert (project / "out" / "hyst" / "mc500.log").read_text().startswith("sim signoff/gila.toml hyst --samples 3")


@pytest.mark.parametrize("values, code, samples, message", [
    (VALUES, 1, 3, "exited with 1"),
    (None, 0, 3, "values.csv is missing"),
    ("row,where\n", 0, 3, "the header is not"),
    (VALUES, 0, 2, "2 samples, not 3"),
])
def test_command_fails_on_a_bad_run(project, values, code, samples, message):
    fake_signoff(project, samples, values, code)
    with pytest.raises(GilaError, match=message):
        mc500.run(command(project))
    assert not (project / "mc500.md").exists()


def test_command_without_signoff_fails(project):
    with pytest.raises(GilaError, match="signoff is not on the PATH"):
        mc500.run(command(project))


@pytest.mark.parametrize("samples, cores, message", [(1, 4, "at least 2 samples"), (3, 0, "--cores 0")])
def test_command_refuses_too_few_samples_or_cores(project, samples, cores, message):
    with pytest.raises(GilaError, match=message):
        mc500.run(command(project, samples, cores))


@pytest.mark.parametrize("seconds, shown", [(0.4, "0 s"), (59.6, "1 min 0 s"), (225.0, "3 min 45 s")])
def test_duration(seconds, shown):
    assert mc500.duration(seconds) == shown
