import dataclasses
import re
import sys
from pathlib import Path

import numpy
import pytest

from gila import cells, cli, crosscheck
from gila.errors import GilaError

ROOT = Path(__file__).parent.parent
VDD = 1.8
FIGURES = ("v_hl_mv", "v_lh_mv")
V_HL, V_LH = 1.1222, 0.51507

PRINTED = """hyst tt temp=27.0: v_hl=1.1222, v_lh=0.51507, v_hl_mv=1122.2, v_lh_mv=515.07, hysteresis_mv=607.14
row hysteresis, met: 607.145 mV (at least 150) at tt temp=27.0
Not a sign-off. Extracted netlists; runs in build/crosscheck/signoff/spec
"""
MISSED = "row hysteresis, missed: -607.145 mV (at least 150) at tt temp=27.0\n"
NOT_MEASURED = ("row hysteresis, not measured: 1 of 1 runs gave no value: at tt temp=27.0, the measure v_hl, "
                "v_hl_mv found nothing, and other figures rest on it; see run.log\n")


# TOLERANCE

# Each threshold must agree within 10 mV and within 10 % of the bench's value.
@pytest.mark.parametrize("bench, sweep, agrees", [
    ((90.0, 40.0), (98.9, 40.0), True),
    ((90.0, 40.0), (99.1, 40.0), False),
    ((90.0, 40.0), (90.0, 36.1), True),
    ((90.0, 40.0), (90.0, 35.9), False),
    ((1000.0, 500.0), (1009.9, 500.0), True),
    ((1000.0, 500.0), (1010.1, 500.0), False),
    ((1000.0, 500.0), (1000.0, 490.1), True),
    ((1000.0, 500.0), (1000.0, 489.9), False),
])
def test_tolerance_is_10_mv_and_10_percent(bench, sweep, agrees):
    verdict = crosscheck.compare(bench, sweep)
    assert verdict.passed is agrees
    assert not verdict.swapped
    assert all("differs from the bench" in failure for failure in verdict.failures)


def test_swapped_bench_fails_even_where_the_figures_agree():
    verdict = crosscheck.compare((515.1, 1122.2), (515.1, 1122.2))
    assert not verdict.passed
    assert verdict.failures == ["swapped: the bench's V_HL 515.1 mV lies below its V_LH 1122.2 mV"]


def test_swapped_bench_against_the_sweep_says_swapped_first():
    verdict = crosscheck.compare((515.1, 1122.2), (1122.2, 514.6))
    assert verdict.failures[0].startswith("swapped")
    assert len(verdict.failures) == 3


# WORST THRESHOLD

@pytest.mark.parametrize("sweep, worst, passed", [
    ((1150.0, 505.0), "V_HL", False),
    ((1005.0, 540.0), "V_LH", False),
    ((1005.0, 497.0), "V_HL", True),
    ((1003.0, 508.0), "V_LH", True),
])
def test_worst_is_judged_against_its_own_allowance(sweep, worst, passed):
    verdict = crosscheck.compare((1000.0, 500.0), sweep)
    assert verdict.worst.name == worst
    assert verdict.passed is passed
    assert [failure.split(":")[0] for failure in verdict.failures] == ([] if passed else [worst])


# DIRECTION OF SWITCHING

def triangle(points=4001):
    rising = numpy.linspace(0.0, VDD, points // 2 + 1)
    return numpy.concatenate([rising, rising[-2::-1]])


def trigger(vin, flips):
    """An inverting output that toggles at each given index, its edges spread over five points."""
    level = numpy.full(vin.size, VDD)
    for index in flips:
        level[index:] = VDD - level[index]
    return numpy.convolve(numpy.pad(level, 2, mode="edge"), numpy.ones(5) / 5, mode="valid")


def up(vin, value):
    return int(numpy.argmax(vin >= value))


def down(vin, value):
    top = int(numpy.argmax(vin))
    return top + int(numpy.argmax(vin[top:] <= value))


def test_clean_triangle_response_gives_both_thresholds():
    vin = triangle()
    vout = trigger(vin, [up(vin, V_HL), down(vin, V_LH)])
    v_hl, v_lh = crosscheck.switching_thresholds(vin, vout, VDD)
    assert v_hl == pytest.approx(V_HL, abs=2e-3)
    assert v_lh == pytest.approx(V_LH, abs=2e-3)


def test_crossings_carry_the_output_direction():
    vin = triangle()
    vout = trigger(vin, [up(vin, V_HL), down(vin, V_LH)])
    assert [direction for _, direction in crosscheck.crossings(vin, vout, VDD / 2)] == [-1, 1]


def test_output_that_never_switches_fails():
    vin = triangle()
    with pytest.raises(GilaError, match="falls through VDD/2 0 times; V_HL needs exactly one"):
        crosscheck.switching_thresholds(vin, numpy.full(vin.size, VDD), VDD)


def test_two_falling_crossings_fail():
    vin = triangle()
    vout = trigger(vin, [up(vin, V_HL), up(vin, 1.5), up(vin, 1.6), down(vin, V_LH)])
    with pytest.raises(GilaError, match="falls through VDD/2 2 times .*V_HL needs exactly one"):
        crosscheck.switching_thresholds(vin, vout, VDD)


def test_unequal_traces_fail():
    with pytest.raises(GilaError, match="v\\(in\\) and v\\(out\\)"):
        crosscheck.switching_thresholds(triangle(), triangle()[:-1], VDD)


# CELLS AND BENCH PARAMETERS

DECK = """test bench with other values
.param vdd=1.2
.param ramp=10u
.param step=2n
.param load=7f
.tran {step} {2.1*ramp}
.meas tran v_hl_mv param='1'
.meas tran v_lh_mv param='2'
.end
"""


def schmitt(**changes):
    return dataclasses.replace(cells.get("gila_schmitt"), **changes)


def test_only_cells_with_a_crosscheck_table_are_checked():
    table = {"gila_schmitt": schmitt(), "plain": schmitt(name="plain", crosscheck=None)}
    assert [setup.cell for setup in crosscheck.crosschecked(table)] == ["gila_schmitt"]
    with pytest.raises(GilaError, match="no cell descriptor has a crosscheck table"):
        crosscheck.crosschecked({"plain": schmitt(name="plain", crosscheck=None)})


def test_triangle_keeps_the_bench_slope():
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", (ROOT / "benches/hyst.sp").read_text(), re.MULTILINE))
    assert params == {"vdd": "1.8", "ramp": "20u", "step": "5n", "load": "5f"}
    assert re.search(r"^\.tran \{step\} ", (ROOT / "benches/hyst.sp").read_text(), re.MULTILINE)
    deck = crosscheck.sweep_deck(crosscheck.prepare(cells.get("gila_schmitt")), Path("kit.lib"), Path("cell.spice"))
    assert "Vin in 0 PWL(0 0 2e-05 1.8 4e-05 0)\n" in deck
    assert "\nXdut in out vdd vss gila_schmitt\n" in deck


def test_sweep_carries_the_bench_parameters(tmp_path):
    (tmp_path / "bench.sp").write_text(DECK)
    setup = crosscheck.prepare(schmitt(benches={"hyst": tmp_path / "bench.sp"}))
    assert (setup.vdd, setup.ramp, setup.step, setup.load) == pytest.approx((1.2, 10e-6, 2e-9, 7e-15))
    deck = crosscheck.sweep_deck(setup, Path("kit.lib"), Path("cell.spice"))
    for line in ("Vdd vdd 0 1.2", "Vin in 0 PWL(0 0 1e-05 1.2 2e-05 0)", "Cload out vss 7e-15", "tran 2e-09 2e-05"):
        assert f"\n{line}\n" in deck


@pytest.mark.parametrize("name", ["vdd", "ramp", "step", "load"])
def test_bench_without_a_sweep_parameter_fails(tmp_path, name):
    (tmp_path / "bench.sp").write_text(re.sub(rf"^\.param {name}=.*\n", "", DECK, flags=re.MULTILINE))
    with pytest.raises(GilaError, match=f"has no .param {name}"):
        crosscheck.prepare(schmitt(benches={"hyst": tmp_path / "bench.sp"}))


def test_sweep_follows_the_port_order_and_roles():
    ports = {"VSS": "ground", "OUT": "output", "VDD": "power", "IN": "input"}
    deck = crosscheck.sweep_deck(crosscheck.prepare(schmitt(ports=ports)), Path("kit.lib"), Path("cell.spice"))
    assert "\nXdut vss out vdd in gila_schmitt\n" in deck


@pytest.mark.parametrize("ports, message", [
    ({"IN": "input", "OUT": "output", "VDD": "power", "VDDH": "power", "VSS": "ground"}, "one power port, and the cell has 2"),
    ({"IN": "input", "OUT": "output", "VDD": "power"}, "one ground port, and the cell has 0"),
    ({"IN": "input", "OUT": "output", "VDD": "power", "VSS": "ground", "EN": "inout"}, "cannot drive port EN"),
])
def test_ports_that_the_sweep_cannot_drive_fail(ports, message):
    with pytest.raises(GilaError, match=message):
        crosscheck.prepare(schmitt(ports=ports))


def test_thresholds_not_in_mv_fail():
    with pytest.raises(GilaError, match="crosscheck.rising = v_lh is not a figure in mV"):
        crosscheck.prepare(schmitt(crosscheck={"bench": "hyst", "falling": "v_hl_mv", "rising": "v_lh"}))


# BENCH OUTPUT

def test_bench_line_is_read():
    assert crosscheck.read_bench(PRINTED, "hyst", FIGURES) == (1122.2, 515.07)
    assert crosscheck.read_bench(PRINTED.replace("temp=27.0", "temp=27"), "hyst", FIGURES) == (1122.2, 515.07)


def test_bench_figures_come_in_the_order_asked():
    assert crosscheck.read_bench(PRINTED, "hyst", ("v_lh_mv", "v_hl_mv")) == (515.07, 1122.2)


@pytest.mark.parametrize("old, new, message", [
    (PRINTED, "Not a sign-off.\n", "printed 0 lines of bench hyst"),
    ("v_lh_mv=515.07, ", "", "printed no v_lh_mv"),
    ("v_hl_mv=1122.2", "v_hl_mv=11x22.2", "garbled v_hl_mv"),
    ("v_hl_mv=1122.2", "v_hl_mv=nan", "garbled v_hl_mv"),
    ("v_lh_mv=515.07", "v_lh_mv", "garbled v_lh_mv"),
    ("v_lh_mv=515.07", "v_lh_mv=515.07, v_lh_mv=515.07", "v_lh_mv twice"),
    ("v_hl=1.1222, v_lh=0.51507, v_hl_mv=1122.2, v_lh_mv=515.07, hysteresis_mv=607.14",
     "the measure v_hl, v_hl_mv found nothing, and other figures rest on it", "printed no v_hl_mv, v_lh_mv"),
    ("hyst tt temp=27.0", "hyst ss temp=27.0", "at ss temp=27.0, not tt at 27 C"),
    ("hyst tt temp=27.0", "hyst tt temp=125.0", "at tt temp=125.0, not tt at 27 C"),
    ("row hysteresis", "hyst tt temp=-40.0: v_hl_mv=1200.0, v_lh_mv=500.0\nrow hysteresis",
     "printed 2 lines of bench hyst"),
])
def test_missing_or_garbled_bench_output_fails(old, new, message):
    assert old in PRINTED
    with pytest.raises(GilaError, match=message):
        crosscheck.read_bench(PRINTED.replace(old, new, 1), "hyst", FIGURES)


@pytest.mark.parametrize("text, accepted", [
    (MISSED, True),
    (PRINTED + MISSED, True),
    (PRINTED, False),
    (NOT_MEASURED, False),
    (MISSED + NOT_MEASURED, False),
    ("Not a sign-off.\n", False),
])
def test_only_a_measured_miss_excuses_the_exit_code(text, accepted):
    assert crosscheck.only_missed(text) is accepted


# SIGNOFF COMMANDS

def fake_signoff(folder, printed, code):
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({printed!r})\nsys.exit({code})\n")
    script.chmod(0o755)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GilaError, match="signoff is not on the PATH"):
        crosscheck.signoff("sim", "signoff/gila.toml", "hyst")


@pytest.mark.parametrize("printed, code, missed_rows, passes", [
    (PRINTED, 0, False, True),
    (MISSED, 1, True, True),
    (MISSED, 1, False, False),
    (NOT_MEASURED, 1, True, False),
    (MISSED, 2, True, False),
])
def test_signoff_exit_code(tmp_path, monkeypatch, printed, code, missed_rows, passes):
    fake_signoff(tmp_path, printed, code)
    monkeypatch.setenv("PATH", str(tmp_path))
    if passes:
        assert crosscheck.signoff("sim", missed_rows=missed_rows) == printed
    else:
        with pytest.raises(GilaError, match=f"signoff sim failed with exit code {code}"):
            crosscheck.signoff("sim", missed_rows=missed_rows)


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crosscheck, "signoff", lambda *words, **options: "")
    with pytest.raises(GilaError, match="wrote no extracted netlist"):
        crosscheck.extract("gila_schmitt", tmp_path)


# COMMAND

@pytest.mark.parametrize("only", [None, "thresholds"])
@pytest.mark.parametrize("bench, passes", [((1122.2, 515.1), True), ((515.1, 1122.2), False)])
def test_command_judges_every_crosschecked_cell(tmp_path, monkeypatch, capsys, bench, passes, only):
    monkeypatch.setattr(crosscheck, "extract", lambda cell, out: out / f"{cell}.spice")
    monkeypatch.setattr(crosscheck, "bench_thresholds", lambda setup, out: bench)
    monkeypatch.setattr(crosscheck, "sweep_thresholds", lambda setup, netlist, out: (1122.2, 514.6))
    args = type("Args", (), {"out": str(tmp_path), "only": only})
    if passes:
        crosscheck.run(args)
        assert "agree: worst V_LH, -0.5 mV of 10.0 mV allowed" in capsys.readouterr().out
    else:
        with pytest.raises(GilaError, match=r"disagree for gila_schmitt \(swapped\)"):
            crosscheck.run(args)
        assert "\nswapped: the bench's V_HL 515.1 mV" in capsys.readouterr().out


def test_a_part_that_the_cross_check_lacks_is_refused(capsys):
    with pytest.raises(SystemExit):
        cli.main(["crosscheck", "--only", "dead_times"])
    assert "invalid choice: 'dead_times'" in capsys.readouterr().err
