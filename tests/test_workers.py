import logging
import queue
import shutil

import pytest

from lamps.fitness import pool
from lamps.fitness.report import text
from lamps.fitness.pool import Result
from lamps.spice import deck, ngspice

MEASURE = "op\nlet out_v = v(out)\nprint out_v"


class Divider:
    """Decks of a resistor divider in place of a block, with fixed commands for every candidate."""

    def __init__(self, cases, commands):
        self.source = cases / "divider.sp"
        self.commands = commands

    def write_session(self, folder, corner):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(deck.SPICEINIT)
        path = folder / f"{corner}.sp"
        shutil.copyfile(self.source, path)
        return path

    def measure(self, changes):
        return self.commands


@pytest.fixture
def short_time_out(monkeypatch):
    monkeypatch.setattr(ngspice, "TIMEOUT", 0.5)


def worker(cases, tmp_path, commands):
    return pool.Worker(0, Divider(cases, commands), tmp_path, queue.Queue(), {})


def test_hung_candidate_runs_again_and_then_fails(cases, tmp_path, short_time_out, caplog):
    hung = worker(cases, tmp_path, f"shell sleep 2\n{MEASURE}")
    with caplog.at_level(logging.INFO, logger="lamps.fitness"):
        with pytest.raises(ngspice.TimeOut, match="in two sessions"):
            hung.evaluate("tt", {})
    assert hung.timeouts == 2 and hung.starts == 2
    assert hung.replies == 0 and hung.reply_cpu == 0
    assert "once more in a fresh session" in caplog.text and "again" in caplog.text
    assert "tt" not in hung.sessions


def test_candidate_that_hangs_once_scores_in_the_fresh_session(cases, tmp_path, short_time_out):
    # The first session leaves a mark and hangs; the fresh one finds the mark and measures.
    (tmp_path / "worker0").mkdir()
    (tmp_path / "worker0" / "once.sh").write_text("test -e mark || { touch mark; sleep 2; }\n")
    once = worker(cases, tmp_path, f"shell sh once.sh\n{MEASURE}")
    assert once.evaluate("tt", {}) == {"out_v": [0.5]}
    assert once.timeouts == 1
    once.drop("tt")


def test_prompt_candidate_fires_nothing(cases, tmp_path, short_time_out):
    prompt = worker(cases, tmp_path, MEASURE)
    assert prompt.evaluate("tt", {}) == {"out_v": [0.5]}
    assert prompt.timeouts == 0 and prompt.starts == 1
    assert 0 < prompt.slowest < ngspice.TIMEOUT
    assert prompt.replies == 1 and prompt.reply_cpu >= 0
    prompt.drop("tt")


def test_other_faults_are_not_retried(cases, tmp_path):
    broken = worker(cases, tmp_path, "alterparam rnone = 3k\nreset\n" + MEASURE)
    with pytest.raises(ngspice.SessionError, match="not found") as caught:
        broken.evaluate("tt", {})
    assert not isinstance(caught.value, ngspice.TimeOut)
    assert broken.timeouts == 0
    assert broken.replies == 1


@pytest.mark.parametrize("count", [0, 3])
def test_report_counts_the_time_outs(count):
    result = Result(("key",), 6000.0, "session", "tt: time-out", area_um2=1000.0)
    assert text(result, (), count).splitlines()[-1] == f"time-outs = {count}"
