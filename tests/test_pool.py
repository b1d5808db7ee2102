# ==============================================================================
# test_pool.py  the characteriser's process pool and its progress lines
# ==============================================================================

import threading

import pytest

from tuvex.characterise import __main__ as pool
from tuvex.characterise.__main__ import RunError, Searched, progress, run_jobs, trial_count
from tuvex.characterise.search import SearchError

SETUP = ("ss_100C_3v00", "tuvex__dff_tg_1", "setup_rising", "rise")
TABLES = ("tt_025C_3v30", "tuvex__inv_1", "tables", "")
WAIT = 10


def key(cell):
    return ("tt_025C_3v30", cell, "tables", "")


def lines(text):
    return [line for line in text.splitlines() if line]


def after(*events):
    """A job that ends once every event is set."""
    def job():
        for event in events:
            assert event.wait(WAIT)
        return "table"
    return job


@pytest.fixture
def printed(monkeypatch):
    """An event per cell, set once that cell's progress line is being written."""
    events = {}

    def watched(count, total, key, seconds):
        events.setdefault(key[1], threading.Event()).set()
        return progress(count, total, key, seconds)

    monkeypatch.setattr(pool, "progress", watched)
    return lambda cell: events.setdefault(cell, threading.Event())


# ------------------------------------------------------------------------------
# Progress line
# ------------------------------------------------------------------------------

def test_progress_line_of_a_search():
    assert progress(3, 20, SETUP, 12.34) == \
        "[ 3/20] tuvex__dff_tg_1      ss_100C_3v00   setup_rising rise      12.3 s"


def test_progress_line_of_a_table_deck():
    assert progress(1, 9, TABLES, 0.04) == \
        "[1/9] tuvex__inv_1         tt_025C_3v30   tables                  0.0 s"


def test_progress_line_of_a_search_counts_its_trials():
    assert progress(3, 20, SETUP, 12.34) + trial_count(Searched([[1e-10]], 57)) == \
        "[ 3/20] tuvex__dff_tg_1      ss_100C_3v00   setup_rising rise      12.3 s    57 trials"


def test_table_deck_has_no_trial_count():
    assert trial_count("deck log") == ""


def test_progress_line_of_a_failed_job():
    assert progress(12, 20, SETUP, None) == \
        "[12/20] tuvex__dff_tg_1      ss_100C_3v00   setup_rising rise    failed"


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

def test_a_line_per_job_in_the_order_they_finish(capsys, printed):
    jobs = {key("late"): (after(printed("early")), ()), key("early"): (lambda: "early table", ())}
    done = run_jobs(jobs, 2)
    out = lines(capsys.readouterr().out)
    assert [line.split()[:2] for line in out] == [["[1/2]", "early"], ["[2/2]", "late"]]
    assert set(done) == set(jobs)
    assert done[key("late")][0] == "table" and done[key("early")][0] == "early table"
    assert all(seconds >= 0 for _, seconds in done.values())


def test_search_job_prints_its_trials(capsys):
    jobs = {SETUP: (lambda: Searched([[1e-10]], 9), ()), TABLES: (lambda: "deck log", ())}
    done = run_jobs(jobs, 1)
    out = lines(capsys.readouterr().out)
    assert [line.endswith("     9 trials") for line in out] == [True, False]
    assert done[SETUP][0].table == [[1e-10]]


def test_failed_message_comes_out_after_the_others_have_finished(capsys, printed):
    one, two = printed("one"), printed("two")

    def failing():
        assert one.wait(WAIT) and two.wait(WAIT)
        raise SearchError("tuvex__dff_tg_1 at ss_100C_3v00, setup_rising rise at 0.05 ns: "
                          "the search does not bracket")

    jobs = {key("failing"): (failing, ()), key("one"): (after(), ()), key("two"): (after(), ())}
    assert run_jobs(jobs, 3) is None
    captured = capsys.readouterr()
    out = lines(captured.out)
    assert len(out) == 3
    assert out[2].startswith("[3/3] failing") and out[2].endswith("failed")
    assert lines(captured.err) == ["tuvex.characterise: tuvex__dff_tg_1 at ss_100C_3v00, "
                                   "setup_rising rise at 0.05 ns: the search does not bracket"]


def test_failure_stops_jobs_that_have_not_started(capsys):
    started = []

    def failing():
        raise RunError("tuvex__inv_1 at tt_025C_3v30: ngspice exited 1")

    def later():
        started.append(True)
        return "table"

    jobs = {key("failing"): (failing, ()), key("second"): (later, ()), key("third"): (later, ())}
    assert run_jobs(jobs, 1) is None
    captured = capsys.readouterr()
    assert started == []
    assert lines(captured.out) == [progress(1, 3, key("failing"), None)]
    assert lines(captured.err) == ["tuvex.characterise: tuvex__inv_1 at tt_025C_3v30: ngspice exited 1",
                                   "tuvex.characterise: 2 of 3 jobs not run after the failure"]


def test_every_failure_that_ran_is_reported(capsys):
    both = threading.Barrier(2, timeout=WAIT)

    def failing(name):
        def job():
            both.wait()
            raise RunError(f"{name} at tt_025C_3v30: ngspice exited 1")
        return job

    jobs = {key("first"): (failing("first"), ()), key("second"): (failing("second"), ())}
    assert run_jobs(jobs, 2) is None
    err = sorted(lines(capsys.readouterr().err))
    assert err == ["tuvex.characterise: first at tt_025C_3v30: ngspice exited 1",
                   "tuvex.characterise: second at tt_025C_3v30: ngspice exited 1"]


def test_an_unexpected_error_is_raised_and_stops_the_rest():
    started = []

    def broken():
        raise KeyError("Q")

    jobs = {key("broken"): (broken, ()), key("later"): (lambda: started.append(True), ())}
    with pytest.raises(KeyError):
        run_jobs(jobs, 1)
    assert started == []



# ------------------------------------------------------------------------------
# Jobs that need others
# ------------------------------------------------------------------------------

def test_job_starts_after_those_it_needs_and_takes_their_results():
    ended = []

    def first():
        ended.append("first")
        return "delays"

    def second():
        ended.append("second")
        return "table"

    def needing(*results):
        assert ended == ["first", "second"] or ended == ["second", "first"]
        return results

    jobs = {key("needing"): (needing, ("own",), (key("first"), key("second"))),
            key("first"): (first, ()), key("second"): (second, ())}
    done = run_jobs(jobs, 3)
    assert done[key("needing")][0] == ("own", "delays", "table")
    assert list(done) == list(jobs)


def test_ready_job_starts_while_an_earlier_one_waits():
    # the slow job ends only once the free job, which comes after the waiting one, has run
    release = threading.Event()
    started = []

    def slow():
        assert release.wait(WAIT)
        return "delays"

    def waiting(delays):
        started.append("waiting")
        return delays

    def free():
        started.append("free")
        release.set()
        return "table"

    jobs = {key("slow"): (slow, ()), key("waiting"): (waiting, (), (key("slow"),)), key("free"): (free, ())}
    done = run_jobs(jobs, 2)
    assert started == ["free", "waiting"]
    assert done[key("waiting")][0] == "delays"


def test_job_whose_need_failed_never_starts(capsys):
    started = []

    def failing():
        raise SearchError("tuvex__dff_tg_1 at tt_025C_3v30: the flip-flop does not store its bit")

    jobs = {key("failing"): (failing, ()), key("needing"): (lambda delays: started.append(delays), (),
                                                            (key("failing"),))}
    assert run_jobs(jobs, 2) is None
    assert started == []
    assert lines(capsys.readouterr().err)[-1] == "tuvex.characterise: 1 of 2 jobs not run after the failure"


def test_job_that_needs_a_job_outside_the_pool_fails():
    jobs = {key("alone"): (lambda delays: delays, (), (key("missing"),)), key("other"): (lambda: "table", ())}
    with pytest.raises(RunError, match="1 of 2 jobs need a job that is not in the pool"):
        run_jobs(jobs, 2)


def test_progress_line_of_the_shared_references():
    shared = ("tt_025C_3v30", "tuvex__dff_tg_1", "references", "")
    assert progress(4, 32, shared, 6.04) + trial_count(Searched({}, 6)) == \
        "[ 4/32] tuvex__dff_tg_1      tt_025C_3v30   references              6.0 s     6 trials"
