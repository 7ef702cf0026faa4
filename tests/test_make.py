# Makefile settings
import os
import subprocess

import pytest

from char import setup
from conftest import ROOT


# Run make clear of an outer make's settings
def make(*words, env=None):
    clean = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS")}
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *words], capture_output=True, text=True,
                          env=clean | (env or {}))
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    return done.stdout


def variable(name, env=None):
    return make("-s", "--eval", f"show-variable: ; @echo $({name})", "show-variable", env=env).split()


def test_cells_match_the_functions():
    entries = setup.functions()
    assert variable("CELLS") == list(entries)
    sheets = [f"doc/datasheets/{cell}.rst" for cell, entry in entries.items() if entry.get("kind") != "tap"]
    assert variable("DATASHEETS") == sheets


# Check the default against the cores this process may use
@pytest.mark.parametrize("threads", [None, "1"])
def test_jobs_default_to_usable_cores(threads):
    env = {"OMP_NUM_THREADS": threads, "OMP_THREAD_LIMIT": threads} if threads else {}
    assert variable("JOBS", env) == [str(len(os.sched_getaffinity(0)))]


def test_jobs_reach_the_characteriser():
    lines = make("-n", "-B", "lib", "rebuilt", "JOBS=3").splitlines()
    runs = [line for line in lines if " -m char lib " in line]
    assert len(runs) == 2 and all(line.endswith("--jobs 3") for line in runs)


# Check the flow's cores and folders
def test_flow_gets_jobs_and_work_home():
    words = variable("FLOW_ARGS", {"JOBS": "3"})
    assert "NUM_CORES=3" in words
    assert f"WORK_HOME={ROOT}/build/routetest" in words
    assert f"DESIGN_CONFIG={ROOT}/block/routetest/config.mk" in words


def test_test_routes_before_signoff():
    recipe = (ROOT / "Makefile").read_text()
    test = recipe[recipe.index("\ntest:"):recipe.index("\nclean:")]
    assert test.index("routetest") < test.index("signoff run signoff/stl_cells.toml")
