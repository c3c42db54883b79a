import logging
import queue

import pytest

from lamps.fitness import pool
from lamps.fitness.report import text
from lamps.fitness.pool import Result
from lamps.spice import deck, ngspice

MEASURE = "op\nlet out_v = v(out)\nprint out_v"


class Divider:
    """Decks of a resistor divider in place of a block, its top resistor the candidate, with fixed commands."""

    def __init__(self, cases, commands):
        self.source = cases / "divider.sp"
        self.commands = commands

    def write_candidate(self, folder, corner, sizes):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(deck.SPICEINIT)
        path = folder / f"{corner}.sp"
        path.write_text(self.source.read_text().replace("rtop=1k", f"rtop={sizes.get('rtop', '1k')}"))
        return path

    def measure(self):
        return self.commands


@pytest.fixture
def short_time_out(monkeypatch):
    monkeypatch.setattr(ngspice, "TIMEOUT", 0.5)


def worker(cases, tmp_path, commands):
    return pool.Worker(0, Divider(cases, commands), tmp_path, queue.Queue())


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
    assert prompt.loads == 1 and prompt.load_cpu >= 0
    prompt.drop("tt")


def test_each_candidate_loads_its_own_deck_in_the_kept_session(cases, tmp_path):
    # A, B, A in one session, and A the same both times
    kept = worker(cases, tmp_path, MEASURE)
    answers = [kept.evaluate("tt", {"rtop": top}) for top in ("1k", "3k", "1k")]
    assert answers == [{"out_v": [0.5]}, {"out_v": [0.25]}, {"out_v": [0.5]}]
    assert kept.starts == 1 and kept.loads == 3 and kept.replies == 3
    kept.drop("tt")


def test_other_faults_are_not_retried(cases, tmp_path):
    broken = worker(cases, tmp_path, "let wrong = nothere + 1\n" + MEASURE)
    with pytest.raises(ngspice.SessionError, match="invalid") as caught:
        broken.evaluate("tt", {})
    assert not isinstance(caught.value, ngspice.TimeOut)
    assert broken.timeouts == 0
    assert broken.replies == 1
    assert "tt" not in broken.sessions


def test_deck_that_does_not_load_fails_its_candidate_and_the_next_starts_afresh(cases, tmp_path):
    divider = worker(cases, tmp_path, MEASURE)
    assert divider.evaluate("tt", {}) == {"out_v": [0.5]}
    with pytest.raises(ngspice.SessionError, match="ignored") as caught:
        divider.evaluate("tt", {"rtop": "1k\nR9 out"})
    assert caught.value.stage == "session"
    assert "tt" not in divider.sessions
    assert divider.evaluate("tt", {}) == {"out_v": [0.5]}
    assert divider.starts == 2 and divider.loads == 3
    divider.drop("tt")


@pytest.mark.parametrize("count", [0, 3])
def test_report_counts_the_time_outs(count):
    result = Result(("key",), 6000.0, "session", "tt: time-out", area_um2=1000.0)
    assert text(result, (), count).splitlines()[-1] == f"time-outs = {count}"
