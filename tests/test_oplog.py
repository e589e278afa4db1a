import pytest

from gila import oplog
from gila.errors import GilaError

CLEAN = "Circuit: GILA pulse bench\nDoing analysis at TEMP = 27.000000\nquench_delay_ns = 1.9\n"
FALLBACK = CLEAN + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Transient op started\n"


def write_runs(folder, logs):
    for point, text in logs.items():
        path = folder / "spec" / "pulse" / point / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)


def test_clean_runs_have_no_fallback(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": CLEAN, "ss_temp_125": CLEAN})
    assert oplog.fallbacks(tmp_path) == []


@pytest.mark.parametrize("bad", ["ff_temp_-40", "tt_temp_27"])
def test_the_run_with_a_fallback_is_named_in_either_order(tmp_path, bad):
    write_runs(tmp_path, {"ff_temp_-40": CLEAN, "tt_temp_27": CLEAN} | {bad: FALLBACK})
    found = oplog.fallbacks(tmp_path)
    assert {log.parent.name for log, _ in found} == {bad}
    assert len(found) == 3


def test_source_stepping_counts(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": CLEAN + "Note: Starting source stepping\n"})
    assert len(oplog.fallbacks(tmp_path)) == 1


def test_completed_gmin_stepping_is_no_fallback(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": CLEAN + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"})
    assert oplog.fallbacks(tmp_path) == []


def test_missing_runs_fail(tmp_path):
    with pytest.raises(GilaError, match="no run.log"):
        oplog.fallbacks(tmp_path / "nothing")


def test_empty_log_fails(tmp_path):
    write_runs(tmp_path, {"tt_temp_27": ""})
    with pytest.raises(GilaError, match="is empty"):
        oplog.fallbacks(tmp_path)
