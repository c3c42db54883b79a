import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from lamps.design import space as spaces
from lamps.fitness.pool import Result
from lamps.fitness.score import Pick
from lamps.search import size
from lamps.search.size import Entry, Finalist, SizeError

CIRCUIT = Path("circuits/ueno_vref")


class Stub:
    """A fitness on the real space whose designs fail where the first variable is high and score a bowl elsewhere."""

    stop_after = None
    batches = 0

    def __init__(self, circuit, corners, workers, folder):
        self.space = spaces.load(Path(circuit) / "space.toml")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        pass

    def evaluate(self, batch):
        Stub.batches += 1
        if Stub.stop_after is not None and Stub.batches > Stub.stop_after:
            raise KeyboardInterrupt
        results = []
        for x in batch:
            x = numpy.asarray(x)
            key = self.space.key(x)
            if x[0] > 0.85:
                results.append(Result(key, 4000.0, "current", "tt: stub"))
                continue
            score = 1.0 + float(numpy.sum((x - 0.3) ** 2))
            corner = {"tc_ppm": 20 * score, "rl_ppm": 100 * score, "vref": 0.7}
            results.append(Result(key, score, corners={"tt": corner},
                                  worst={"tc_ppm": Pick(20 * score, "sf"), "rl_ppm": Pick(100 * score, "fs")},
                                  terms={"tc": score}))
        return results


@pytest.fixture
def stub(monkeypatch):
    monkeypatch.setattr(size.pool, "Fitness", Stub)
    Stub.stop_after = None
    Stub.batches = 0
    return Stub


def searched(folder, budget=300, lines=None):
    return size.search(CIRCUIT, "ga", 3, budget, ["tt"], 1, folder,
                       say=(lines.append if lines is not None else lambda line: None))[:2]


def test_resumed_run_equals_the_unbroken_one(stub, tmp_path):
    whole, whole_history = searched(tmp_path / "whole")

    stub.batches, stub.stop_after = 0, 2
    with pytest.raises(KeyboardInterrupt):
        searched(tmp_path / "stopped")
    stub.stop_after = None
    lines = []
    resumed, resumed_history = searched(tmp_path / "stopped", lines=lines)

    assert resumed == whole
    assert [evaluation.score for evaluation in resumed_history.evaluations] == \
        [evaluation.score for evaluation in whole_history.evaluations]
    assert lines[0].startswith("continuing from batch 2")
    assert lines[1].endswith("(from the journal)") and lines[2].endswith("(from the journal)")
    assert not lines[3].endswith("(from the journal)")
    assert (tmp_path / "stopped" / size.JOURNAL).read_text() == (tmp_path / "whole" / size.JOURNAL).read_text()


def test_batch_cut_short_by_a_stop_is_run_again(stub, tmp_path):
    whole, _ = searched(tmp_path / "whole")
    journal = tmp_path / "whole" / size.JOURNAL
    text = journal.read_text()
    cut = text[: text.rstrip("\n").rfind("\n") + 1] + text.rstrip("\n").rsplit("\n", 1)[1][:40]
    journal.write_text(cut)
    again, _ = searched(tmp_path / "whole")
    assert again == whole
    assert journal.read_text() == text


def test_progress_line_names_count_best_and_worst_corners(stub, tmp_path):
    lines = []
    entries, history = searched(tmp_path, lines=lines)
    assert len(lines) == 3
    assert lines[-1].startswith("batch 3: 300 of 300 candidates, best score ")
    best = history.best
    assert f"best score {best.score:.5g}, TC {20 * best.score:.2f} ppm/C at sf, RL {100 * best.score:.2f} ppm/V at fs" in lines[-1]


def test_journal_of_another_seed_is_refused(stub, tmp_path):
    searched(tmp_path, budget=100)
    with pytest.raises(SizeError, match="differs in seed"):
        size.search(CIRCUIT, "ga", 4, 100, ["tt"], 1, tmp_path, say=lambda line: None)


def test_journal_whose_batch_this_seed_does_not_draw_is_refused(stub, tmp_path):
    searched(tmp_path, budget=200)
    journal = tmp_path / size.JOURNAL
    lines = journal.read_text().splitlines()
    record = json.loads(lines[1])
    record["entries"][0]["x"][0] = 0.5 if record["entries"][0]["x"][0] != 0.5 else 0.25
    journal.write_text("\n".join([lines[0], json.dumps(record), *lines[2:]]) + "\n")
    with pytest.raises(SizeError, match="batch 1 .* is not the batch that this seed draws"):
        searched(tmp_path, budget=200)


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:1] + ["{not json"] + lines[2:], "not JSON"),
    (lambda lines: lines[:1] + lines[2:], "is not batch 1"),
    (lambda lines: lines[:1] + [json.dumps({"batch": 1, "entries": [{"key": [1]}]})] + lines[2:], "fields"),
    (lambda lines: lines[:1] + [lines[1].replace('"score": ', '"score": "x", "was": ', 1)] + lines[2:], "fields"),
])
def test_garbled_journal_is_refused(stub, tmp_path, damage, words):
    searched(tmp_path, budget=200)
    journal = tmp_path / size.JOURNAL
    journal.write_text("\n".join(damage(journal.read_text().splitlines())) + "\n")
    with pytest.raises(SizeError, match=words):
        searched(tmp_path, budget=200)


def test_ranked_takes_distinct_working_designs_least_first():
    entries = [Entry((1,), (0.1,), 3.0, tc_ppm=1, rl_ppm=1), Entry((2,), (0.2,), 1.0, tc_ppm=1, rl_ppm=1),
               Entry((1,), (0.11,), 3.0, tc_ppm=1, rl_ppm=1), Entry((3,), (0.3,), 0.5, "current", "tt: x"),
               Entry((4,), (0.4,), 2.0, tc_ppm=1, rl_ppm=1)]
    assert [entry.key for entry in size.ranked(entries, 5)] == [(2,), (4,), (1,)]
    assert [entry.key for entry in size.ranked(entries, 2)] == [(2,), (4,)]
    with pytest.raises(SizeError):
        size.ranked(entries, 0)


def finalist(rank, score, passed):
    examination = SimpleNamespace(passed=passed, reasons=[] if passed else ["row tc not met"])
    return Finalist(rank, Entry((rank,), (0.1 * rank,), score, tc_ppm=1, rl_ppm=1), Path("x"), examination)


@pytest.mark.parametrize("scores", [(1.0, 2.0), (2.0, 1.0)])
def test_finalist_that_misses_a_row_is_not_the_winner_whatever_its_score(scores):
    missing, meeting = finalist(1, scores[0], False), finalist(2, scores[1], True)
    for order in ([missing, meeting], [meeting, missing]):
        assert size.winner(order) is meeting


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_score_wins_among_those_that_pass(order):
    finalists = [finalist(1, 1.5, True), finalist(2, 1.2, True)]
    assert size.winner([finalists[index] for index in order]).rank == 2


def test_no_winner_when_every_finalist_misses():
    assert size.winner([finalist(1, 1.0, False), finalist(2, 2.0, False)]) is None


def block(finalist_stage):
    return SimpleNamespace(name="ueno_vref", finalist=finalist_stage,
                           columns=(("vref_V", "vref", "{:.5f}"), ("tc_ppm/C", "tc_ppm", "{:.2f}")))


def sized_run(monkeypatch, tmp_path, finalist_stage):
    monkeypatch.setattr(size.blocks, "find", lambda name: block(finalist_stage))
    lines = []
    code = size.run(CIRCUIT, "ga", 3, 200, ["tt"], 1, 2, True, tmp_path / "run", tmp_path / "out", say=lines.append)
    return code, (tmp_path / "out" / size.REPORT).read_text(), lines


def test_run_writes_the_winner_and_the_report(stub, monkeypatch, tmp_path):
    calls = []

    def examine(sized_path, folder, point, jobs):
        calls.append((Path(sized_path).is_file(), point))
        return SimpleNamespace(passed=len(calls) == 2, reasons=["row startup not met (210 us at ss)"])

    code, text, _ = sized_run(monkeypatch, tmp_path, examine)
    assert code == 0 and calls == [(True, True), (True, True)]
    assert "The winner is finalist 2" in text
    assert "lost: row startup not met (210 us at ss)" in text
    assert (tmp_path / "out" / size.WINNER).read_text().startswith("# Generated by lamps size")
    assert json.loads((tmp_path / "out" / size.FIGURES).read_text())["corners"]["tt"]["vref"] == 0.7


def test_run_without_a_passing_finalist_says_why(stub, monkeypatch, tmp_path):
    code, text, _ = sized_run(monkeypatch, tmp_path, lambda *args: SimpleNamespace(passed=False, reasons=["region"]))
    assert code == 0
    assert "There is no winner: none of the 2 finalists met every row and check." in text
    assert not (tmp_path / "out" / size.WINNER).exists()


@pytest.mark.parametrize("error", [ValueError("row tc: no value in the output"), FileNotFoundError("spec/table.md")])
def test_missing_or_garbled_bench_result_fails_the_stage(stub, monkeypatch, tmp_path, error):
    def examine(*args):
        raise error

    code, text, lines = sized_run(monkeypatch, tmp_path, examine)
    assert code == 1
    assert "There is no winner: the finalist stage failed" in text and str(error) in text
    assert not (tmp_path / "out" / size.WINNER).exists()


def winner_folder(tmp_path, vref=0.79):
    space = spaces.load(CIRCUIT / "space.toml")
    folder = tmp_path / "run"
    values = space.values_of(size.sized.load(CIRCUIT / "sized.toml", list(space.devices)))
    space.write_sized(values, folder / size.WINNER)
    (folder / size.FIGURES).write_text(json.dumps({"score": 1.0, "corners": {"tt": {"vref": vref}}}))
    return folder


def copied_project(tmp_path):
    project = tmp_path / "project"
    (project / CIRCUIT).mkdir(parents=True)
    for name in ("space.toml", "sized.toml"):
        shutil.copyfile(CIRCUIT / name, project / CIRCUIT / name)
    (project / "tests/faults").mkdir(parents=True)
    return project


def test_adopt_refuses_a_run_folder_without_a_winner(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / size.REPORT).write_text("There is no winner")
    project = copied_project(tmp_path)
    before = (project / CIRCUIT / "sized.toml").read_text()
    with pytest.raises(SizeError, match="holds no winner"):
        size.adopt(tmp_path / "run", project / CIRCUIT, project / size.FAULT, say=lambda line: None)
    assert (project / CIRCUIT / "sized.toml").read_text() == before


@pytest.mark.parametrize("figures", ['{"corners": {}}', "{not json", '{"corners": {"tt": {"vref": -1}}}'])
def test_adopt_refuses_a_winner_without_its_vref(tmp_path, figures):
    folder = winner_folder(tmp_path)
    (folder / size.FIGURES).write_text(figures)
    project = copied_project(tmp_path)
    with pytest.raises(SizeError):
        size.adopt(folder, project / CIRCUIT, project / size.FAULT, say=lambda line: None)


def test_adopt_copies_the_winner_and_writes_a_fault_that_applies(tmp_path):
    folder = winner_folder(tmp_path)
    project = copied_project(tmp_path)
    lines = []
    size.adopt(folder, project / CIRCUIT, project / size.FAULT, say=lines.append)
    assert (project / CIRCUIT / "sized.toml").read_text() == (folder / size.WINNER).read_text()
    patch = (project / size.FAULT).read_text()
    assert patch.startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-i", str(project / size.FAULT)],
                             cwd=project, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "-w = 8.0\n+# Deliberate test bug: W of Mn4 alone is halved.\n+w = 4.0\n" in patch

    # n (k/q) ln 2 at n = 1.4 is 83.6 uV/K, 106 ppm/C on 0.79 V
    assert "= 84 uV/K" in patch and "106 ppm/C" in patch and "84 uV/K" in lines[0]


@pytest.mark.parametrize("text, words", [
    ("[Mn3]\nw = 8.0\n", r"no \[Mn4\]"),
    ("[Mn4]\nl = 6.0\n[Mn5]\nw = 2.0\n", "0 lines of w"),
    ("[Mn4]\nw = 8.0\nw = 4.0\n", "2 lines of w"),
    ("[Mn4]\nw = wide\n", "has the width"),
])
def test_fault_refuses_a_design_it_cannot_halve(text, words):
    with pytest.raises(SizeError, match=words):
        size.halved_fault(text, 0.79)


def test_fault_snaps_the_halved_width_to_the_grid():
    patch, slope = size.halved_fault("[Mn4]\nmodel = \"nfet_01v8\"\nw = 2.345\nl = 6.0\n", 0.8)
    assert "+w = 1.175\n" in patch
    assert slope == pytest.approx(1.4 * 86.17 * numpy.log(2.345 / 1.175))


def test_rows_not_run_are_told_once_for_the_finalists_that_share_them(stub, monkeypatch, tmp_path):
    left_out = (("area", "a figure of the layout"), ("tc", "not run, since it lost"), ("line", "not run, since it lost"))
    code, text, _ = sized_run(monkeypatch, tmp_path, lambda *args: SimpleNamespace(
        passed=False, reasons=["loop"], left_out=left_out))
    assert code == 0
    assert "Row area of finalists 1 and 2: a figure of the layout.\n" in text
    assert "Rows tc, line of finalists 1 and 2: not run, since it lost.\n" in text


def test_report_names_the_commit_read_before_the_outputs_were_cleared(stub, monkeypatch, tmp_path):
    committed = tmp_path / "out" / size.REPORT
    committed.parent.mkdir()
    committed.write_text("an earlier report under version control")
    monkeypatch.setattr(size, "commit", lambda: "abc1234" if committed.exists() else "abc1234+changes")
    _, text, _ = sized_run(monkeypatch, tmp_path, lambda *args: SimpleNamespace(passed=True, reasons=[]))
    assert "written at commit abc1234. " in text
    assert (tmp_path / "out" / size.WINNER).read_text().split("\n", 1)[0].endswith("commit abc1234")
