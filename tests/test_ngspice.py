import threading
import time
from pathlib import Path

import pytest

from rawcapcount import ngspice
from rawcapcount.measure import MeasureError


def test_operating_point_node_named_error_is_no_failure():
    text = "vrst#branch                     0\nerror                                        0\nready  1.8\n"
    assert ngspice.failures(text) == []


def test_ngspice_errors_are_failures():
    text = "Error: measure t1 when(WHEN) : out of interval\nok line\nERROR: fatal error in ngspice, exit(1)\n"
    assert len(ngspice.failures(text)) == 2
    assert ngspice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


# WORKERS

def test_workers_never_run_more_than_their_count():
    workers = ngspice.Workers(2)
    busy, most, lock = [0], [0], threading.Lock()

    def job():
        workers.acquire(ngspice.LATER)
        with lock:
            busy[0] += 1
            most[0] = max(most[0], busy[0])
        time.sleep(0.05)
        with lock:
            busy[0] -= 1
        workers.release()

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_an_urgent_run_takes_the_free_worker_first():
    workers = ngspice.Workers(1)
    order = []
    workers.acquire(ngspice.URGENT)

    def job(priority, name):
        workers.acquire(priority)
        order.append(name)
        workers.release()

    later = threading.Thread(target=job, args=(ngspice.LATER, "later"))
    later.start()
    time.sleep(0.05)
    urgent = threading.Thread(target=job, args=(ngspice.URGENT, "urgent"))
    urgent.start()
    time.sleep(0.05)
    workers.release()
    later.join()
    urgent.join()
    assert order == ["urgent", "later"]


def test_a_failure_stops_the_other_runs_and_is_the_one_reported():
    workers = ngspice.Workers(1)
    workers.acquire(ngspice.URGENT)
    waiting = ngspice.start(workers.acquire, ngspice.LATER, workers=workers)

    def broken():
        raise MeasureError("the ring did not start")

    failed = ngspice.start(broken, workers=workers)
    with pytest.raises(MeasureError, match="the ring did not start"):
        ngspice.result(waiting, workers)
    with pytest.raises(MeasureError, match="the ring did not start"):
        ngspice.result(failed, workers)
    with pytest.raises(ngspice.Stopped):
        workers.acquire(ngspice.URGENT)


def test_runs_go_to_their_own_folders(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    workers = ngspice.Workers(2)
    started = [ngspice.start(ngspice.run, tmp_path / name, "divider", deck, workers=workers) for name in ("one", "two")]
    for future in started:
        ngspice.result(future, workers)
    for name in ("one", "two"):
        assert "v(b) = 7.500000e-01" in (tmp_path / name / "divider.log").read_text()


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    deck = "broken\nv1 a 0 1\nm1 a a 0 0 no_such_model\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        ngspice.run(tmp_path / "broken", "broken", deck, workers=ngspice.Workers(1))
    assert (tmp_path / "broken" / "broken.log").is_file()
