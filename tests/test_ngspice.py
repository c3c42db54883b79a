import os
import resource
import signal
import subprocess
import sys

import pytest

from lamps.spice import deck, ngspice
from lamps.spice.ngspice import Session, SessionError, TimeOut, parse

MEASURE = "op\nlet out_v = v(out)\nprint out_v"


@pytest.fixture
def divider(cases, tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text((cases / "divider.sp").read_text())
    return deck


@pytest.fixture
def session(divider):
    running = Session(divider)
    running.start()
    yield running
    running.close()


# parse

def test_parse_keeps_the_print_order():
    figures, stage = parse(["LAMPS STAGE tc", "tc_vref = 7.5e-01", "other text", "tc_vref = 7.6e-01"])
    assert figures == {"tc_vref": [0.75, 0.76]}
    assert stage == "tc"


@pytest.mark.parametrize(
    "line, words",
    [
        ("op_vref = 7.8e-01x", "garbled figure line"),
        ("op_vref = nan", "not a finite number"),
        ("op_vref = inf", "not a finite number"),
        ("Error: RHS \" nothere + 1\" invalid", "ngspice said"),
        ("doAnalyses: TRAN:  Timestep too small; aborted", "ngspice said"),
    ],
)
def test_parse_refuses_a_bad_line_at_its_stage(line, words):
    with pytest.raises(SessionError, match=words) as caught:
        parse(["LAMPS STAGE op", "op_vref = 7.8e-01", "LAMPS STAGE line", line])
    assert caught.value.stage == "line"


def test_parse_lets_an_echoed_command_through():
    figures, _ = parse(["ngspice 12 -> echo error", "op_im = 9.2e-08"])
    assert figures == {"op_im": [9.2e-08]}


# sessions on a resistor divider

def test_session_takes_each_rewritten_deck(session, divider):
    assert session.run(MEASURE) == {"out_v": [0.5]}
    text = divider.read_text()
    divider.write_text(text.replace("rtop=1k", "rtop=3k"))
    session.load()
    assert session.run(MEASURE) == {"out_v": [0.25]}
    divider.write_text(text)
    session.load()
    assert session.run(MEASURE) == {"out_v": [0.5]}
    assert session.alive


def test_error_closes_the_session(session):
    with pytest.raises(SessionError, match="invalid"):
        session.run(f"let wrong = nothere + 1\n{MEASURE}")
    assert not session.alive
    with pytest.raises(SessionError, match="not running"):
        session.run(MEASURE)
    with pytest.raises(SessionError, match="not running"):
        session.load()


@pytest.mark.parametrize(
    "text, words",
    [
        ("broken deck\nR1 in\n.end\n", "ignored"),
        ("broken deck\n.include absent.spice\nR1 in 0 1k\n.end\n", "Could not find include file"),
    ],
)
def test_load_of_a_broken_deck_closes_the_session(session, divider, text, words):
    divider.write_text(text)
    with pytest.raises(SessionError, match=words) as caught:
        session.load()
    assert caught.value.stage == "session"
    assert not session.alive


def test_load_of_a_removed_deck_closes_the_session(session, divider):
    divider.unlink()
    with pytest.raises(SessionError, match="no deck"):
        session.load()
    assert not session.alive


def test_killed_session_fails_its_candidate(session):
    os.killpg(session.process.pid, signal.SIGKILL)
    session.process.wait()
    with pytest.raises(SessionError) as caught:
        session.run(MEASURE)
    assert caught.value.stage == "session"
    assert not session.alive


@pytest.mark.parametrize("sleep, fires", [(0.9, True), (0.1, False)])
def test_silence_past_the_time_out_ends_the_session(session, sleep, fires):
    if fires:
        with pytest.raises(TimeOut, match="time-out: no output for 0.5 s"):
            session.send(f"shell sleep {sleep}", timeout=0.5)
        assert not session.alive
    else:
        session.send(f"shell sleep {sleep}", timeout=0.5)
        assert session.run(MEASURE) == {"out_v": [0.5]}


def test_output_restarts_the_time_out(session):
    # ngspice splits a command line at semicolons, so the loop lives in a script
    (session.folder / "ticks.sh").write_text("for tick in 1 2 3 4 5 6; do echo tick; sleep 0.2; done\n")
    lines = session.send("shell sh ticks.sh", timeout=0.5)
    assert lines.count("tick") == 6
    assert session.alive

    # the longest silence is one sleep of the script, and the reply spans all six
    assert 0.15 < session.silence_seconds < 0.5
    assert 1.1 < session.reply_seconds


def test_no_operating_point_fails_by_the_iteration_limits(cases, tmp_path):
    # The deck's current source has no real solution, so Newton, gmin and source stepping all
    # give up within their counts, and the transient operating point must not be tried.
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    text = (cases / "no_operating_point.sp").read_text().replace("{{ limits }}", deck.LIMITS)
    path = tmp_path / "no_operating_point.sp"
    path.write_text(text)
    session = Session(path)
    session.start()
    try:
        lines = session.send("echo LAMPS STAGE op\nop")
        with pytest.raises(SessionError, match="operating point could not be simulated") as caught:
            parse(lines)
        assert caught.value.stage == "op"
        assert "Note: Starting source stepping" in lines
        assert not any("Transient op" in line for line in lines)
    finally:
        session.close()


def test_long_reply_is_cut_at_the_line_bound(session, monkeypatch):
    monkeypatch.setattr(ngspice, "REPLY_LINES", 5)
    with pytest.raises(SessionError, match="more than 5 lines"):
        session.run("\n".join(["echo line"] * 10))
    assert not session.alive


def test_start_refuses_a_missing_deck(tmp_path):
    with pytest.raises(SessionError, match="no deck"):
        Session(tmp_path / "absent.sp").start()


def test_start_refuses_a_missing_program(divider):
    with pytest.raises(SessionError, match="not on PATH"):
        Session(divider, executable="ngspice-absent").start()


@pytest.mark.parametrize(
    "text, words",
    [
        ("broken deck\nR1 in\n.end\n", "ignored"),
        ("broken deck\n.include absent.spice\nR1 in 0 1k\n.end\n", "Could not find include file"),
    ],
)
def test_start_refuses_a_deck_that_does_not_load(tmp_path, text, words):
    deck = tmp_path / "broken.sp"
    deck.write_text(text)
    session = Session(deck)
    with pytest.raises(SessionError, match=words):
        session.start()
    assert not session.alive


# batch runs

def test_batch_reads_the_figures(divider):
    text = divider.read_text().removesuffix(".end\n")
    divider.write_text(text + f".control\n{MEASURE}\nquit\n.endc\n.end\n")
    assert ngspice.batch(divider) == {"out_v": [0.5]}


def test_batch_charges_an_error_to_the_stage_that_printed_it(cases, tmp_path):
    (tmp_path / ".spiceinit").write_text(deck.SPICEINIT)
    text = (cases / "no_operating_point.sp").read_text().replace("{{ limits }}", deck.LIMITS).removesuffix(".end\n")
    path = tmp_path / "no_operating_point.sp"
    path.write_text(text + ".control\necho LAMPS STAGE op\nop\necho LAMPS STAGE tc\nquit\n.endc\n.end\n")
    with pytest.raises(SessionError, match="operating point could not be simulated") as caught:
        ngspice.batch(path)
    assert caught.value.stage == "op"


def test_batch_refuses_a_nonzero_exit(divider):
    text = divider.read_text().removesuffix(".end\n")
    divider.write_text(text + f".control\n{MEASURE}\nquit 3\n.endc\n.end\n")
    with pytest.raises(SessionError, match="exited 3"):
        ngspice.batch(divider)


def test_read_to_the_end_of_a_process():
    process = subprocess.Popen(
        [sys.executable, "-c", "print('a = 1'); print('tail', end='')"], stdout=subprocess.PIPE
    )
    lines, rest, _ = ngspice.read(process, b"", None, ngspice.TIMEOUT)
    process.wait()
    assert lines == ["a = 1", "tail"] and rest == b""


def test_read_refuses_an_early_end():
    process = subprocess.Popen([sys.executable, "-c", "print('LAMPS STAGE tc')"], stdout=subprocess.PIPE)
    with pytest.raises(SessionError, match="ngspice ended") as caught:
        ngspice.read(process, b"", "LAMPS END 1", ngspice.TIMEOUT)
    process.wait()
    assert caught.value.stage == "tc"


def test_reply_cpu_adds_up_to_the_cpu_of_the_process(divider):
    # The CPU of each load and of each reply, read from /proc, against what the kernel gives the
    # parent for the process once it has ended.
    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    before = children()
    session = Session(divider)
    session.start()
    loads = [session.load_cpu]
    replies = []
    for _ in range(3):
        session.run("dc v1 0 1 5e-6\nlet out_v = v(out)[0]\nprint out_v")
        replies.append(session.reply_cpu)
        session.load()
        loads.append(session.load_cpu)
    session.close()
    total = children() - before

    assert min(replies) > 0.05
    assert sum(loads) + sum(replies) == pytest.approx(total, abs=0.05)
