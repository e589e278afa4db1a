import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "gila" / "cells").glob("*.toml"))
LAID = ("gila_hv", "gila_schmitt")

# What each step made, in the order that make builds them
BUILT = [
    [".venv/.installed", "build/spec"],
    [f"build/fit/{corner}.json" for corner in ("tt", "ss", "ff", "mismatch")],
    [f"design/{cell}.json" for cell in CELLS],
    [f"cells/{cell}.spice" for cell in CELLS] + ["models/spad.spice"],
    [f"build/gds/{cell}.gds" for cell in LAID],
    ["build/signoff/gila/report.json"],
]
COMMANDS = {"fit": "-m gila fit", "size": "-m gila size", "render": "-m gila render", "layout": "-m gila layout",
            "signoff": "signoff run signoff/gila.toml"}


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources with every step built once, each step newer than the one before."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    start = time.time() - 1000
    for name in listed:
        if (ROOT / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / name, tmp_path / name)
            os.utime(tmp_path / name, (start, start))
    for step, names in enumerate(BUILT):
        for name in names:
            path = tmp_path / name
            path.parent.mkdir(parents=True, exist_ok=True)
            if not path.exists():
                path.write_text("specs/default.toml\n" if name == "build/spec" else "")
            os.utime(path, (start + 10 * (step + 1),) * 2)
    return tmp_path


def planned(tree, *arguments):
    done = subprocess.run(["make", "-n", *arguments], cwd=tree, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return {step for step, command in COMMANDS.items() if command in done.stdout}, done.stdout


def test_nothing_changed_makes_nothing(tree):
    steps, text = planned(tree)
    assert steps == set()
    assert "Nothing to be done for 'all'" in text


def test_touched_template_renders_onwards(tree):
    (tree / "gila/templates/gila_hv.spice.j2").touch()
    assert planned(tree)[0] == {"render", "layout", "signoff"}


def test_touched_specification_sizes_onwards(tree):
    (tree / "specs/default.toml").touch()
    assert planned(tree)[0] == {"size", "render", "layout", "signoff"}


def test_another_specification_sizes_again(tree):
    assert planned(tree, "size")[0] == set()
    assert planned(tree, "size", "SPEC=tests/cases/sigma_wide.toml")[0] == {"size"}


def test_touched_fit_code_fits_onwards(tree):
    (tree / "gila/model.py").touch()
    assert planned(tree)[0] == {"fit", "size", "render", "layout", "signoff"}


def test_touched_bench_signs_off_only(tree):
    (tree / "benches/pulse.sp").touch()
    assert planned(tree)[0] == {"signoff"}


def test_bench_that_sets_the_trigger_sizes_onwards(tree):
    (tree / "benches/hyst.sp").touch()
    assert planned(tree)[0] == {"size", "render", "layout", "signoff"}


def test_missing_file_of_a_step_makes_the_step_again(tree):
    (tree / "build/fit/ss.json").unlink()
    assert planned(tree)[0] == {"fit", "size", "render", "layout", "signoff"}


def test_touched_netlist_reader_draws_onwards(tree):
    (tree / "gila/netlist.py").touch()
    assert planned(tree)[0] == {"layout", "signoff"}


def test_touched_layout_writer_sizes_onwards(tree):
    # The area estimates of the sizer take the writer's spacings
    (tree / "gila/layout/route.py").touch()
    assert planned(tree)[0] == {"size", "render", "layout", "signoff"}


# RENDER AND LAYOUT ALONE

def test_touched_design_point_renders_and_draws_without_sizing(tree):
    (tree / "design/gila_hv.json").touch()
    assert planned(tree, "render")[0] == {"render"}
    assert planned(tree, "layout")[0] == {"render", "layout"}
    assert planned(tree, "render", "layout")[0] == {"render", "layout"}


def test_changed_sizing_inputs_are_left_to_make_size(tree):
    (tree / "specs/default.toml").touch()
    (tree / "gila/size.py").touch()
    (tree / "gila/model.py").touch()
    assert planned(tree, "render")[0] == set()
    assert planned(tree, "render", "layout")[0] == set()
    assert planned(tree, "render", "SPEC=tests/cases/sigma_wide.toml")[0] == set()


def test_another_goal_beside_render_sizes_as_before(tree):
    (tree / "specs/default.toml").touch()
    assert planned(tree, "render", "size")[0] == {"size", "render"}
    assert planned(tree, "layout", "signoff")[0] == {"size", "render", "layout", "signoff"}
    assert planned(tree, "size")[0] == {"size"}
    assert planned(tree, "build")[0] == {"size", "render", "layout"}


@pytest.mark.parametrize("goals", [["render"], ["layout"], ["render", "layout"]])
def test_missing_design_point_under_render_names_make_size(tree, goals):
    (tree / "design/gila_fe.json").unlink()
    done = subprocess.run(["make", "-n", *goals], cwd=tree, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "design/gila_fe.json is missing" in done.stderr and "run make size" in done.stderr
    assert "gila size" not in done.stdout and "gila render" not in done.stdout


def test_missing_design_point_is_sized_again_by_make_size(tree):
    (tree / "design/gila_fe.json").unlink()
    assert planned(tree, "size")[0] == {"size"}
    assert planned(tree)[0] == {"size", "render", "layout", "signoff"}
