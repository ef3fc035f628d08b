import importlib.util
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from livtank import kit
from livtank.study import core_study

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("core_study_script", ROOT / "doc" / "core_study.py")
script = importlib.util.module_from_spec(SPEC)
sys.modules[SPEC.name] = script
SPEC.loader.exec_module(script)

# polls of 10 ms for the other fake job
POLLS = 500


# job lists

def test_every_ngspice_job_has_its_own_run_folder(tmp_path):
    names = list(kit.corners())
    steps = script.ngspice_steps(names, tmp_path)
    assert [len(step.jobs) for step in steps] == [16 * len(names), 7, 11 * len(names), 5 * len(names)]
    folders = [job.folder for step in steps for job in step.jobs]
    assert None not in folders
    assert len(set(folders)) == len(folders)
    for folder in folders:
        assert tmp_path in folder.parents
        assert not set(folder.parents) & set(folders), f"{folder} sits inside another job's folder"
    for step in steps:
        assert len({job.key for job in step.jobs}) == len(step.jobs)


def test_search_jobs_cover_every_configuration_once():
    step = script.search_step({name: None for name in kit.corners()}, {})
    configs = [config for job in step.jobs for config in job.arguments[2]]
    assert configs == core_study.configurations()
    assert all(job.folder is None for job in step.jobs)


def test_the_pool_refuses_a_shared_folder(tmp_path):
    first = script.Step("first", 0, [script.Job("a", print, (), tmp_path / "a")])
    second = script.Step("second", 0, [script.Job("b", print, (), tmp_path / "a")])
    pool = script.Pool(None, 2)
    pool.submit(first)
    with pytest.raises(core_study.StudyError, match="share a run folder"):
        pool.submit(second)


# pool

def end_after(name, other, own, ended):
    if other is not None:
        for _ in range(POLLS):
            if other.wait(0.01):
                break
        else:
            raise AssertionError(f"{name}: the other job never ended")
    ended.append(name)
    own.set()
    return name.upper()


@pytest.mark.parametrize("last", ["first", "second"])
def test_results_keep_the_job_order_whatever_order_the_jobs_end_in(last):
    events = {"first": threading.Event(), "second": threading.Event()}
    other = {"first": "second", "second": "first"}
    ended, lines = [], []

    def job(name):
        waits = events[other[name]] if name == last else None
        return script.Job(name, end_after, (name, waits, events[name], ended))

    step = script.Step("two fake jobs", 0, [job("first"), job("second")])
    with ThreadPoolExecutor(max_workers=2) as executor:
        pool = script.Pool(executor, 2, report=lines.append)
        pool.submit(step)
        results = pool.wait(step)
    assert ended[-1] == last
    assert list(results.items()) == [("first", "FIRST"), ("second", "SECOND")]
    assert lines == ["study: two fake jobs, 2 jobs, 0 s"]


def test_a_free_slot_takes_the_lowest_rank_first():
    started = []
    fill = script.Step("fill", 5, [script.Job(f"fill{index}", started.append, (f"fill{index}",))
                                   for index in range(2)])
    urgent = script.Step("urgent", 1, [script.Job("urgent", started.append, ("urgent",))])
    with ThreadPoolExecutor(max_workers=1) as executor:
        pool = script.Pool(executor, 1, report=lambda line: None)
        pool.submit(fill)
        pool.submit(urgent)
        pool.wait(fill)
        pool.wait(urgent)
    assert started == ["urgent", "fill0", "fill1"]


def fail(message):
    raise kit.KitError(message)


def test_a_failed_job_fails_the_wait():
    step = script.Step("failing", 0, [script.Job("good", str, (1,)), script.Job("bad", fail, ("no ngspice",))])
    with ThreadPoolExecutor(max_workers=2) as executor:
        pool = script.Pool(executor, 2, report=lambda line: None)
        pool.submit(step)
        with pytest.raises(kit.KitError, match="no ngspice"):
            pool.wait(step)


def test_a_job_counts_its_ngspice_runs(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck, workdir, name: name)
    script.count_runs()

    def two_runs(workdir):
        return [kit.run("", workdir, "a"), kit.run("", workdir, "b")]

    result, runs = script.run_job(script.Job("two", two_runs, (), "folder"))
    assert result == ["a", "b"] and runs == 2
