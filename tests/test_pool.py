import os
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from kicard import deck, pool

OUTPUT = pool.Output("curve", 3, 2)


def write(path, text):
    path.write_text(text)
    return path


def test_table_as_planned(tmp_path):
    path = write(tmp_path / "curve.dat", "0 1 0 2\n1 3 1 4\n2 5 2 6\n")
    table = pool.parse_table(path, OUTPUT, "deck")
    assert table.tolist() == [[1, 2], [3, 4], [5, 6]]


def test_output_cut_short_fails(tmp_path):
    path = write(tmp_path / "curve.dat", "0 1 0 2\n1 3 1 4\n")
    with pytest.raises(pool.SimulationError, match="2 rows, the plan asked for 3"):
        pool.parse_table(path, OUTPUT, "deck")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "curve.dat", "0 1 0 2\n1 3 1 4\n2 5 2 6.0e\n")
    with pytest.raises(pool.SimulationError, match="line 3"):
        pool.parse_table(path, OUTPUT, "deck")


def test_not_finite_value_fails(tmp_path):
    path = write(tmp_path / "curve.dat", "0 1 0 2\n1 nan 1 4\n2 5 2 6\n")
    with pytest.raises(pool.SimulationError):
        pool.parse_table(path, OUTPUT, "deck")


def test_missing_output_fails(tmp_path):
    with pytest.raises(pool.SimulationError, match="wrote no"):
        pool.parse_table(tmp_path / "curve.dat", OUTPUT, "deck")


def test_readback_disagreeing_with_plan_fails():
    printed = "@m.x0.m0[w] = 1.500000000000000e-07\n@m.x0.m0[l] = 6.500000000000000e-07\n"
    with pytest.raises(deck.GeometryError, match="x0.m0\\[w\\] = 1.5e-07"):
        pool.parse_readback(printed, {"@m.x0.m0[w]": 0.65e-6, "@m.x0.m0[l]": 0.15e-6}, "deck")
    with pytest.raises(pool.SimulationError, match="printed no"):
        pool.parse_readback("", {"@m.x0.m0[w]": 0.65e-6}, "deck")


@pytest.mark.slow
def test_ngspice_error_raises(tmp_path):
    job = pool.Job("broken", "* broken\nr1 a 0 nosuchvalue\n.control\nop\nwrdata curve.dat v(a)\n.endc\n.end\n",
                   (pool.Output("curve", 1, 1),))
    with pytest.raises(pool.SimulationError, match="broken"):
        pool.Pool(1, tmp_path).run_one(job)


@pytest.mark.slow
def test_unknown_model_parameter_raises(tmp_path):
    text = ("* unknown parameter\n.option scale=1.0u\n.model nm nmos level=54 version=4.5 lrsh=1\nvd d 0 0.1\n"
            "m0 d d 0 0 nm w=1 l=1\n.control\nop\nwrdata curve.dat i(vd)\n.endc\n.end\n")
    job = pool.Job("card with lrsh", text, (pool.Output("curve", 1, 1),), geometry={("", "m0"): (1.0, 1.0)})
    with pytest.raises(pool.SimulationError, match="unrecognized parameter"):
        pool.Pool(1, tmp_path).run_one(job)


@pytest.mark.slow
def test_unknown_model_size_raises(tmp_path):
    from kicard import kit
    text = (f"* small\n{kit.model_include()}\n.option scale=1.0u\nvd d 0 0.1\n"
            "x0 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.2 l=0.15\n.control\nop\nwrdata curve.dat i(vd)\n.endc\n.end\n")
    job = pool.Job("lvt at W = 0.2", text, (pool.Output("curve", 1, 1),), geometry={("", "x0"): (0.15, 0.2)})
    with pytest.raises(pool.SimulationError, match="lvt at W = 0.2"):
        pool.Pool(1, tmp_path).run_one(job)


THREADED = """* threads
.model nm nmos level=54 version=4.5 toxe=4e-9
vd d 0 1.8
vg g 0 0
{devices}
.control
dc vg 0 1.8 0.0005
wrdata curve.dat i(vd)
.endc
.end
"""


@pytest.mark.slow
def test_each_ngspice_child_runs_one_thread(tmp_path):
    devices = "\n".join(f"m{i} d g 0 0 nm w=1u l=1u" for i in range(200))
    geometry = {("", f"m{i}"): (1e-6, 1e-6) for i in range(200)}
    job = pool.Job("threads", THREADED.format(devices=devices), (pool.Output("curve", 3601, 1),), geometry)
    seen = []
    done = threading.Event()

    def watch():
        while not done.is_set():
            for pid in os.listdir("/proc"):
                if not pid.isdigit():
                    continue
                try:
                    with open(f"/proc/{pid}/comm") as f:
                        if f.read().strip() != "ngspice":
                            continue
                    with open(f"/proc/{pid}/cwd/deck.sp") as f:
                        if not f.read().startswith("* threads"):
                            continue
                    seen.append(len(os.listdir(f"/proc/{pid}/task")))
                except OSError:
                    continue
            time.sleep(0.02)

    watcher = threading.Thread(target=watch)
    watcher.start()
    try:
        pool.Pool(1, tmp_path).run_one(job)
    finally:
        done.set()
        watcher.join()
    assert seen, "the ngspice child was never seen"
    assert max(seen) == 1


def test_run_folders_hold_the_thread_setting(tmp_path):
    folder = pool.run_folder(0, tmp_path)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert "set numdgt=15" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("pinned", [1, 2])
def test_workers_follow_the_pinned_cores(tmp_path, pinned):
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < 2:
        pytest.fail(f"this test needs two or more cores to pin, and the affinity holds {len(cores)}")
    script = ("import os\n"
              f"os.sched_setaffinity(0, {set(cores[:pinned])!r})\n"
              "from kicard import pool\n"
              f"runner = pool.Pool(build={str(tmp_path)!r})\n"
              "made, folder = [], pool.run_folder\n"
              "pool.run_folder = lambda index, build: made.append(index) or folder(index, build)\n"
              "pool.simulate = lambda job, place: ({}, 0.0)\n"
              "runner.run([pool.Job(str(n), '', ()) for n in range(6)])\n"
              "print(runner.workers, len(made))\n")
    out = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True).stdout
    assert out.split() == [str(pinned), str(pinned)]


# core-seconds

WORK = """* work
vd d 0 1
r1 d 0 1k
.control
dc vd 0 1 0.0001
wrdata curve.dat i(vd)
.endc
.end
"""


def test_core_seconds_sum_over_runs_and_skip_cached_results(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "simulate", lambda job, folder: ({"curve": np.ones((3, 2))}, 0.25))
    runner = pool.Pool(2, tmp_path)
    jobs = [pool.Job(str(n), f"* deck {n}\n", (OUTPUT,), cache=True) for n in range(3)]
    runner.run(jobs)
    assert (runner.runs, runner.hits, runner.core_seconds) == (3, 0, 0.75)
    runner.run(jobs[:2])
    assert (runner.runs, runner.hits, runner.core_seconds) == (3, 2, 0.75)


@pytest.mark.slow
def test_core_seconds_of_ngspice_runs(tmp_path, monkeypatch):
    spent = []
    real = pool.simulate

    def recorded(job, folder):
        result, seconds = real(job, folder)
        spent.append(seconds)
        return result, seconds

    monkeypatch.setattr(pool, "simulate", recorded)
    runner = pool.Pool(2, tmp_path)
    jobs = [pool.Job(f"work {n}", WORK.replace("* work", f"* work {n}"), (pool.Output("curve", 10001, 1),), cache=True)
            for n in range(2)]
    runner.run(jobs)
    assert len(spent) == 2 and min(spent) > 0
    assert runner.core_seconds == pytest.approx(sum(spent))
    runner.run(jobs)
    assert (runner.runs, runner.hits) == (2, 2)
    assert runner.core_seconds == pytest.approx(sum(spent))
