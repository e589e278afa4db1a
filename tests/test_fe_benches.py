"""The front end's benches (benches/*.sp) run on a behavioural stand-in of gila_fe.

Each deck goes through ngspice as signoff would run it: the corner's .params before and after the
deck's own, the SPAD model of models/spad.spice, and in place of the cell the stand-in of
tests/cases/fe_toy/, whose SENSE rises once per quench, never, or twice (toy_sense = 1, 0, 2).
A run that counts other than one SENSE edge in the pulse bench, or other than two in the
retrigger bench, must print a failing figure (nan, which signoff holds as no value), not a value.
"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests/cases/fe_toy/gila_fe.spice"
SPAD = ROOT / "models/spad.spice"
CONFIG = ROOT / "signoff/gila.toml"

# signoff's tt corner, as it writes the .params, and the lines of its .spiceinit that bear on a deck
CORNER = {"vdd": 1.8, "vddh": 3.3, "vbd": 10.0, "vex": 2.0, "cj": 1e-13, "rs": 1000.0}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# what signoff takes for an ngspice error; a failed measure is allowed only where the bench's may_fail names it
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Warning from checkvalid|^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\S+)", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

FIGURES = {
    "pulse": ["quench_delay_ns", "dead_time_ns", "sense_rises", "holdoff_ns", "rch_width_ns", "return_ns",
              "overlap_ns", "vtune_v"],
    "retrig": ["recovery_ns", "requench_ns", "sense_rises", "vtune_v"],
    "vcr": ["r_min_kohm", "vtune_low_v", "vtune_high_v", "i_low_ua", "i_high_ua"],
    "idle": ["iq_ua"],
}
# The stand-in's VCR is 5 kOhm at VTUNE = VDDH and has no ceiling. A leak of 1 GOhm at ANODE,
# like a leaky SPAD, caps R at about 1 GOhm for the runs that need a setting above the range.
LEAK = {"Csense sense 0 5f": "Csense sense 0 5f\nRleak anode 0 1g"}
# name: (bench, toy_sense, the point's own params, changes to the deck's text)
RUNS = {
    "pulse_once": ("pulse", 1, {"rvcr": 1e4}, {}),
    "pulse_never": ("pulse", 0, {"rvcr": 1e4}, {}),
    "pulse_twice": ("pulse", 2, {"rvcr": 1e4}, {}),
    "pulse_below_range": ("pulse", 1, {"rvcr": 4.9e3}, {}),
    "pulse_above_range": ("pulse", 1, {"rvcr": 2e9}, LEAK),
    "retrig_once": ("retrig", 1, {"rvcr": 1e5}, {}),
    "retrig_never": ("retrig", 0, {"rvcr": 1e5}, {}),
    "retrig_twice": ("retrig", 2, {"rvcr": 1e5}, {}),
    "retrig_no_fall": ("retrig", 1, {"rvcr": 1e5}, {"v(anode)=1.5 fall=1": "v(anode)=1.5 fall=9"}),
    "retrig_below_range": ("retrig", 1, {"rvcr": 4.9e3}, {}),
    "vcr": ("vcr", 1, {}, {}),
    "vcr_low_5k1": ("vcr", 1, {"rvcr_low": 5.1e3}, {}),
    "vcr_low_20k": ("vcr", 1, {"rvcr_low": 2e4}, {}),
    "vcr_low_4k9": ("vcr", 1, {"rvcr_low": 4.9e3}, {}),
    "vcr_high_500m": ("vcr", 1, {"rvcr_high": 5e8}, LEAK),
    "vcr_high_2g": ("vcr", 1, {"rvcr_high": 2e9}, LEAK),
    "idle": ("idle", 1, {}, {}),
    "idle_avalanche": ("idle", 1, {}, {"Vev ev 0 0": "Vev ev 0 1"}),
}


def deck_text(bench, toy_sense, point, changes):
    """The deck as signoff assembles it, with the stand-in and the SPAD model in place of its cells."""
    lines = (ROOT / f"benches/{bench}.sp").read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    for old, new in changes.items():
        assert old in body, f"benches/{bench}.sp no longer holds {old!r}"
        body = body.replace(old, new)
    params = {**CORNER, **point}
    header = [".option seed=1", ".temp 27", *(f".param {name}={value}" for name, value in params.items()),
              f'.include "{SPAD}"', f'.include "{TOY}"', f".param toy_sense={toy_sense}"]
    tail = [*(f".param {name}={value}" for name, value in params.items()),
            ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))]
    return "\n".join([f"* {bench} on the stand-in of gila_fe", *header, body, *tail, ".end", ""])


def may_fail(bench):
    entries = tomllib.loads(CONFIG.read_text()).get("bench", [])
    return {str(name).lower() for entry in entries if entry.get("name") == bench for name in entry.get("may_fail", [])}


def simulate(folder, name):
    bench, toy_sense, point, changes = RUNS[name]
    place = folder / name
    place.mkdir()
    (place / ".spiceinit").write_text(SPICEINIT)
    (place / "run.sp").write_text(deck_text(bench, toy_sense, point, changes))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(place)})
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("fe_benches")
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = dict(zip(RUNS, pool.map(lambda name: simulate(folder, name), RUNS)))
    return done


def clean_log(logs, name):
    """The run's log, after the checks that signoff makes of every run."""
    code, text = logs[name]
    bench = RUNS[name][0]
    assert code == 0, f"{name}: ngspice exit code {code}\n{text[-2000:]}"
    errors = [line for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    assert not errors, f"{name}: {errors[:3]}"
    failed = {match[1].lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match}
    assert failed <= may_fail(bench), f"{name}: measures {sorted(failed - may_fail(bench))} failed, and bench {bench} has no may_fail for them"
    return text


def figures(text, names):
    """{name: value} of the lines 'name = value'. A missing or garbled figure fails; nan is a failing figure."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times")
        token = values[0].strip()
        if token.lower() == "nan":
            found[name] = math.nan
        elif NUMBER.fullmatch(token):
            found[name] = float(token)
        else:
            raise ValueError(f"{name} = {token!r} is no number")
    return found


def measured(text, name):
    """The instant that a measure of the deck printed, in ns."""
    found = re.findall(rf"(?m)^{name}\s+=\s+(\S+)$", text)
    assert len(found) == 1, f"measure {name} printed {len(found)} times"
    return 1e9 * float(found[0])


# PULSE: one event, one SENSE edge

def test_pulse_gives_its_figures_for_one_sense_edge(logs):
    text = clean_log(logs, "pulse_once")
    got = figures(text, FIGURES["pulse"])
    assert got["sense_rises"] == 1
    # the event's 50 % edge is at 20 ns; the stand-in's SENSE leads its ANODE, and its RCH ends last
    assert got["quench_delay_ns"] == pytest.approx(max(measured(text, "t_sr"), measured(text, "t_ar")) - 20, abs=1e-4)
    assert measured(text, "t_ar") > measured(text, "t_sr")
    ready = max(measured(text, name) for name in ("t_af", "t_sf", "t_rl"))
    assert got["dead_time_ns"] == pytest.approx(ready - 20, abs=1e-4)
    assert ready > max(measured(text, "t_af"), measured(text, "t_sf"))
    assert 0 < got["quench_delay_ns"] < got["dead_time_ns"] < 10
    assert all(math.isfinite(got[name]) for name in ("holdoff_ns", "rch_width_ns", "return_ns", "overlap_ns"))
    # the stand-in's VCR is 5 kOhm * VDDH / VTUNE: 10 kOhm at VDDH / 2
    assert got["vtune_v"] == pytest.approx(3.3 / 2, rel=1e-4)


@pytest.mark.parametrize("name, rises", [("pulse_never", 0), ("pulse_twice", 2)])
def test_pulse_fails_its_rows_unless_sense_rises_once(logs, name, rises):
    got = figures(clean_log(logs, name), FIGURES["pulse"])
    assert got["sense_rises"] == rises
    assert math.isnan(got["quench_delay_ns"]) and math.isnan(got["dead_time_ns"])


# RETRIGGER: a second event in the recharge, two SENSE edges

def test_retrigger_gives_its_recovery_for_two_sense_edges(logs):
    text = clean_log(logs, "retrig_once")
    got = figures(text, FIGURES["retrig"])
    assert got["sense_rises"] == 2
    # t_af, t_sf and t_rl are the second run's; t15, the second event, comes from the first
    ready = max(measured(text, name) for name in ("t_af", "t_sf", "t_rl"))
    assert got["recovery_ns"] == pytest.approx(ready - measured(text, "t15"), abs=1e-4)
    assert 0 < got["recovery_ns"] < 80
    assert got["vtune_v"] == pytest.approx(3.3 / 20, rel=1e-4)

    # The second event's quench: the later of the second SENSE rise and ANODE at vex + 0.5 V
    later = max(measured(text, name) for name in ("t_sr2", "t_ar2"))
    assert got["requench_ns"] == pytest.approx(later - measured(text, "t15"), abs=1e-4)
    assert got["requench_ns"] > 0


@pytest.mark.parametrize("name, rises", [("retrig_never", 0), ("retrig_twice", 4)])
def test_retrigger_fails_its_row_unless_sense_rises_twice(logs, name, rises):
    got = figures(clean_log(logs, name), FIGURES["retrig"])
    assert got["sense_rises"] == rises
    assert math.isnan(got["recovery_ns"]) and math.isnan(got["requench_ns"])


def test_retrigger_without_a_second_run_fails_its_row(logs):
    got = figures(clean_log(logs, "retrig_no_fall"), FIGURES["retrig"])
    assert math.isnan(got["recovery_ns"]) and math.isnan(got["sense_rises"])


# VCR AND IDLE

def test_vcr_trims_and_measures_the_vcr_alone(logs):
    got = figures(clean_log(logs, "vcr"), FIGURES["vcr"])
    assert got["r_min_kohm"] == pytest.approx(5, rel=1e-4)
    assert got["vtune_low_v"] == pytest.approx(3.3 / 2, rel=1e-4)
    assert got["vtune_high_v"] == pytest.approx(3.3 / 20, rel=1e-4)
    # at ANODE = VDDH the stand-in's VCR carries 3.3 V / R(VTUNE), and its recharge switch nothing
    assert got["i_low_ua"] == pytest.approx(1e6 * 3.3 / (5e3 * 2), rel=1e-3)
    assert got["i_high_ua"] == pytest.approx(1e6 * 3.3 / (5e3 * 20), rel=1e-3)


@pytest.mark.parametrize("name, setting", [("vcr_low_5k1", 5.1e3), ("vcr", 1e4), ("vcr_low_20k", 2e4)])
def test_vcr_trims_to_the_low_setting_of_the_point(logs, name, setting):
    got = figures(clean_log(logs, name), FIGURES["vcr"])
    assert got["vtune_low_v"] == pytest.approx(3.3 * 5e3 / setting, rel=1e-4)
    assert got["i_low_ua"] == pytest.approx(1e6 * 3.3 / setting, rel=1e-3)
    assert got["vtune_high_v"] == pytest.approx(3.3 / 20, rel=1e-4)


def test_vcr_trims_lower_for_a_higher_setting(logs):
    trims = [figures(clean_log(logs, name), FIGURES["vcr"])["vtune_low_v"] for name in ("vcr_low_5k1", "vcr", "vcr_low_20k")]
    assert trims[0] > trims[1] > trims[2]


def test_vcr_gives_no_value_for_a_low_setting_below_its_range(logs):
    # 4.9 kOhm lies below R at VTUNE = VDDH, so the bisection's top end never moves
    got = figures(clean_log(logs, "vcr_low_4k9"), FIGURES["vcr"])
    assert math.isnan(got["vtune_low_v"]) and math.isnan(got["i_low_ua"])
    assert got["vtune_high_v"] == pytest.approx(3.3 / 20, rel=1e-4)
    assert got["i_high_ua"] == pytest.approx(1e6 * 3.3 / 1e5, rel=1e-3)
    assert got["r_min_kohm"] == pytest.approx(5, rel=1e-4)


def test_vcr_gives_no_value_for_a_high_setting_above_its_range(logs):
    # with the leak, 500 MOhm is met at a small VTUNE and 2 GOhm never, so the bottom end never moves
    reached = figures(clean_log(logs, "vcr_high_500m"), FIGURES["vcr"])
    assert 0 < reached["vtune_high_v"] < 0.1 and reached["i_high_ua"] > 0
    got = figures(clean_log(logs, "vcr_high_2g"), FIGURES["vcr"])
    assert math.isnan(got["vtune_high_v"]) and math.isnan(got["i_high_ua"])
    assert got["vtune_low_v"] == pytest.approx(3.3 / 2, rel=1e-4)
    assert got["i_low_ua"] == pytest.approx(1e6 * 3.3 / 1e4, rel=1e-3)


@pytest.mark.parametrize("name", ["pulse_below_range", "pulse_above_range", "retrig_below_range"])
def test_trim_out_of_range_fails_every_figure(logs, name):
    got = figures(clean_log(logs, name), FIGURES[RUNS[name][0]])
    assert all(math.isnan(value) for value in got.values()), got


def test_idle_current_only_at_rest(logs):
    assert math.isfinite(figures(clean_log(logs, "idle"), FIGURES["idle"])["iq_ua"])
    assert math.isnan(figures(clean_log(logs, "idle_avalanche"), FIGURES["idle"])["iq_ua"])


# GARBLED OUTPUT

@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"(?m)^dead_time_ns = .*\n", "", text),
    lambda text: text[:text.index("dead_time_ns")],
    lambda text: re.sub(r"(?m)^(dead_time_ns = )(.*)$", r"\1 1.2.3", text),
    lambda text: re.sub(r"(?m)^(dead_time_ns = )(.*)$", r"\1", text),
    lambda text: text + "dead_time_ns = 5\n",
], ids=["dropped", "cut", "garbled", "empty", "twice"])
def test_garbled_output_does_not_pass(logs, change):
    text = clean_log(logs, "pulse_once")
    figures(text, FIGURES["pulse"])
    with pytest.raises(ValueError):
        figures(change(text), FIGURES["pulse"])
