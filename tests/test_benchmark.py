import os
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from gila import benchmark, cells
from gila.errors import GilaError


def sleeper(name, seconds, tmp_path, code=0, exits=(0,)):
    command = [sys.executable, "-c", f"import os, sys, time; time.sleep({seconds}); print(sorted(os.sched_getaffinity(0))); "
                                     f"sys.exit({code})"]
    return benchmark.Job(name, command, tmp_path / f"{name}.log", exits)


def test_both_jobs_run_together_each_on_its_own_core(tmp_path):
    cores = sorted(os.sched_getaffinity(0))[:2]
    if len(cores) < 2:
        pytest.fail("this test needs two cores")
    found = [sleeper("short", 0.2, tmp_path), sleeper("long", 0.6, tmp_path)]
    start = time.monotonic()
    timings = benchmark.side_by_side(found, cores)
    assert time.monotonic() - start < 1.6
    assert 0.2 <= timings["short"].wall < timings["long"].wall and timings["long"].wall >= 0.6
    assert {timings["short"].core, timings["long"].core} == set(cores)
    assert (tmp_path / "short.log").read_text().strip() == f"[{timings['short'].core}]"


def test_on_one_core_the_jobs_run_one_after_the_other(tmp_path):
    core = sorted(os.sched_getaffinity(0))[0]
    start = time.monotonic()
    timings = benchmark.side_by_side([sleeper("first", 0.3, tmp_path), sleeper("second", 0.3, tmp_path)], [core])
    assert time.monotonic() - start >= 0.6
    assert timings["first"].core == timings["second"].core == core


def test_a_failed_job_names_its_log_and_an_allowed_exit_is_timed(tmp_path):
    core = sorted(os.sched_getaffinity(0))[0]
    with pytest.raises(GilaError, match=r"broken exited with 3; see .*broken\.log"):
        benchmark.side_by_side([sleeper("broken", 0.0, tmp_path, code=3)], [core])
    timings = benchmark.side_by_side([sleeper("missed", 0.0, tmp_path, code=1, exits=(0, 1))], [core])
    assert timings["missed"].wall >= 0


# The least of the runs counts, wherever it falls among them
@pytest.mark.parametrize("seconds", [(0.3, 0.1, 0.2), (0.1, 0.3, 0.2)])
def test_a_job_runs_its_runs_back_to_back_and_its_least_time_counts(tmp_path, seconds):
    command = [sys.executable, "-c", f"import sys, time; time.sleep({seconds}[int(open(sys.argv[1]).read().count('x'))]); "
                                     "open(sys.argv[1], 'a').write('x')", str(tmp_path / "count")]
    (tmp_path / "count").write_text("")
    job = benchmark.Job("repeated", command, tmp_path / "repeated.log", runs=3)
    timing = benchmark.side_by_side([job, sleeper("beside", 0.0, tmp_path)], sorted(os.sched_getaffinity(0))[:2])["repeated"]
    assert len(timing.walls) == 3 and [round(wall, 1) >= shortest for wall, shortest in zip(timing.walls, seconds)] == [True] * 3
    assert 0.1 <= timing.wall < 0.2 and timing.wall == min(timing.walls)


def test_a_missing_program_or_no_core_fails(tmp_path):
    job = benchmark.Job("gone", ["no-such-program-here"], tmp_path / "gone.log")
    with pytest.raises(GilaError, match="no-such-program-here is not on the PATH"):
        benchmark.side_by_side([job], sorted(os.sched_getaffinity(0))[:1])
    with pytest.raises(GilaError, match="no core"):
        benchmark.side_by_side([job], [])


def test_the_check_runs_every_bench_of_the_front_end(tmp_path):
    size, check = benchmark.jobs(tmp_path)
    assert size.command[-5:] == ["gila", "size", "specs/default.toml", "--out", str(tmp_path / "design")]
    assert check.command[:3] == ["signoff", "sim", "signoff/gila.toml"]
    assert set(cells.get("gila_fe").benches) <= set(check.command) and "--schematic" in check.command
    with pytest.raises(GilaError, match="lists no benches"):
        benchmark.jobs(tmp_path, {"gila_fe": SimpleNamespace(benches={})})


# The ratio is the check over the sizing, whichever of the two took longer
@pytest.mark.parametrize("size, check, ratio", [(10.0, 220.0, "22.0 times"), (220.0, 10.0, "0.0 times")])
def test_the_report_gives_the_check_over_the_sizing(tmp_path, size, check, ratio):
    found = benchmark.jobs(tmp_path)
    timings = {found[0].name: benchmark.Timing((size + 1, size, size + 2), (size,) * 3, 2),
               found[1].name: benchmark.Timing((check,), (2 * check,), 3)}
    text = benchmark.report(found, timings, "commit abc1234", True, "2026-12-24 10:00 UTC", [2, 3])
    assert f"`make size` is {ratio} faster than the check in wall time" in text
    assert "on commit abc1234" in text and "side by side" in text and "are identical to" in text
    assert f"| make size | `{Path(sys.executable).name} -m gila size specs/default.toml" in text
    assert f"| 2 | {size + 1:.1f}, {size:.1f}, {size + 2:.1f} s |" in text and "ran 3 times back to back" in text
