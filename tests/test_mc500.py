import pytest

from gila import mc500
from gila.errors import GilaError


def sample(folder, point, number, text):
    run = folder / f"{point}_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def log(v_hl, v_lh):
    return f"v_hl_mv             =  {v_hl}\nv_lh_mv = {v_lh}\nhysteresis_mv = {v_hl - v_lh}\n"


def test_statistics_by_point(tmp_path):
    for number, (v_hl, v_lh) in enumerate([(1100.0, 500.0), (1110.0, 520.0)], 1):
        sample(tmp_path, "tt_temp_27", number, log(v_hl, v_lh))
        sample(tmp_path, "ss_temp_-40", number, log(v_hl + 50, v_lh))
    found = mc500.read_samples(tmp_path, 2)
    row = mc500.statistics_of(found["tt_temp_27"]["v_lh_mv"])
    assert row["mean"] == pytest.approx(510.0) and row["sigma"] == pytest.approx(14.142, rel=1e-3)
    assert row["least"] == 500.0 and row["greatest"] == 520.0
    assert mc500.statistics_of(found["ss_temp_-40"]["hysteresis_mv"])["mean"] == pytest.approx(645.0)


@pytest.mark.parametrize("text, message", [
    ("v_hl_mv = 1100\nv_lh_mv = 500\n", "hysteresis_mv is missing"),
    ("v_hl_mv = 1100\nv_lh_mv = failed\nhysteresis_mv = 600\n", "garbled"),
])
def test_incomplete_or_garbled_run_fails(tmp_path, text, message):
    sample(tmp_path, "tt_temp_27", 1, text)
    with pytest.raises(GilaError, match=message):
        mc500.read_samples(tmp_path, 1)


def test_short_count_fails(tmp_path):
    sample(tmp_path, "tt_temp_27", 1, log(1100.0, 500.0))
    with pytest.raises(GilaError, match="1 samples, not 2"):
        mc500.read_samples(tmp_path, 2)


def test_no_runs_fail(tmp_path):
    with pytest.raises(GilaError, match="no sample runs"):
        mc500.read_samples(tmp_path, 500)
