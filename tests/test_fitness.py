import json
import math
import os
import queue
import re
import shutil
import signal
import subprocess

import pytest

import lamps.blocks  # registers ueno_vref with the fitness
from lamps.design import sized
from lamps.fitness import pool
from lamps.fitness.score import failure_score
from lamps.spice import deck, ngspice


@pytest.fixture(scope="module")
def scorer(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fitness")
    with pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], 1, folder) as running:
        yield running


@pytest.fixture(scope="module")
def hand(scorer, root):
    values = scorer.space.values_of(sized.load(root / "circuits" / "ueno_vref" / "sized.toml"))
    return values, scorer.space.to_unit(values)


def vector(scorer, values, **changes):
    return scorer.space.to_unit(values | changes)


def test_hand_design_scores_at_tt(scorer, hand):
    result = scorer.evaluate([hand[1]])[0]
    assert not result.failed, result.reason
    assert list(result.corners) == ["tt"]
    assert 0 < result.score < scorer.config.ceiling and math.isfinite(result.score)
    figures = result.corners["tt"]
    assert 0.7 < figures["vref"] < 0.9
    assert 0.8 < figures["im_ratio"] < 1.1
    assert result.score == pytest.approx(math.fsum(result.terms.values()))


def test_same_design_is_simulated_once(scorer, hand):
    values, x = hand
    first = scorer.evaluate([x])[0]
    count = scorer.simulations
    nudged = list(x)
    nudged[scorer.space.names.index("KN")] += 1e-6
    assert scorer.space.key(nudged) == first.key
    assert scorer.evaluate([nudged, x])[1] is first
    assert scorer.simulations == count


@pytest.mark.parametrize("name, other", [("KN", 2), ("M35", 14)])
def test_parallel_count_changes_the_core_current(scorer, hand, name, other):
    # The rule for MR1 makes up most of what KN does to IM, so KN goes to its least count, where
    # IM still moves by 1.4 %.
    values, x = hand
    changed = vector(scorer, values, **{name: other})
    assert [a != b for a, b in zip(x, changed)].count(True) == 1
    base, moved = scorer.evaluate([x, changed])
    assert not base.failed and not moved.failed, moved.reason
    ratio = moved.corners["tt"]["im_ratio"] / base.corners["tt"]["im_ratio"]
    assert abs(ratio - 1) > 0.01


def test_killed_session_is_restarted_and_its_candidate_failed(scorer, hand, tmp_path):
    values, _ = hand
    worker = scorer.workers[0]
    scorer.evaluate([vector(scorer, values, Lp=values["Lp"] + 0.5)])
    os.killpg(worker.sessions["tt"].process.pid, signal.SIGKILL)

    killed = scorer.evaluate([vector(scorer, values, Lp=values["Lp"] + 1.0)])[0]
    assert killed.failed and killed.stage == "session"
    assert killed.score == failure_score("session", scorer.config)
    assert "tt: " in killed.reason

    # the next candidate runs in a new session, and gives the figures of a batch run on the whole library
    x = vector(scorer, values, Wp=values["Wp"] + 1.0)
    after = scorer.evaluate([x])[0]
    assert not after.failed, after.reason
    sized_path = tmp_path / "candidate.sized.toml"
    scorer.space.write_sized(scorer.space.from_unit(x), sized_path)
    path = scorer.decks.write_batch(tmp_path, "tt", sized_path, "candidate")
    assert f".lib {deck.models()} tt" in path.read_text()
    batch = scorer.block.figures(ngspice.batch(path), scorer.config)
    assert after.corners["tt"] == batch
    assert "stage=session" in (scorer.folder / "fitness.log").read_text()


# Prints of candidates through the kept sessions

RECORDED = "fitness_alterparam_prints.json"


def prints(worker, corner, sizes):
    """The raw prints of one candidate at one corner, or the stage at which its session failed."""
    try:
        return worker.evaluate(corner, sizes)
    except ngspice.SessionError as error:
        return {"error": error.stage}


@pytest.fixture(scope="module")
def recorded(root):
    candidates = json.loads((root / "tests" / "cases" / RECORDED).read_text())["candidates"]
    assert sum(all("error" not in printed for printed in candidate["corners"].values()) for candidate in candidates) >= 3
    return candidates


def test_candidate_prints_the_same_after_another_and_in_a_fresh_session(scorer, recorded, tmp_path):
    first, second = (scorer.space.expand(candidate["values"]) for candidate in recorded[:2])
    kept = pool.Worker(0, scorer.decks, tmp_path, queue.Queue())
    fresh = pool.Worker(1, scorer.decks, tmp_path, queue.Queue())
    try:
        a, b, again = (prints(kept, "tt", sizes) for sizes in (first, second, first))
        anew = prints(fresh, "tt", first)
    finally:
        kept.drop("tt")
        fresh.drop("tt")
    assert kept.starts == 1 and kept.loads == 3 and kept.replies == 3
    assert "error" not in a and a != b
    assert again == a
    assert anew == a


def test_prints_equal_those_of_the_alterparam_sessions(root, recorded, tmp_path):
    space, _, _, decks = pool.setup(root / "circuits" / "ueno_vref")
    worker = pool.Worker(0, decks, tmp_path, queue.Queue())
    try:
        for corner in deck.CORNERS:
            for index, candidate in enumerate(recorded):
                printed = prints(worker, corner, space.expand(candidate["values"]))
                assert printed == candidate["corners"][corner], f"candidate {index} at {corner}"
            worker.drop(corner)
    finally:
        for corner in list(worker.sessions):
            worker.drop(corner)


@pytest.mark.parametrize(
    "answer, stage",
    [
        (ngspice.TimeOut("tc", "time-out: no output for 300 s, in two sessions"), "tc"),
        (ngspice.SessionError("session", "ngspice stopped before it took the commands"), "session"),
        ({"op_vref": [0.78]}, "op"),
        (ngspice.SessionError("warmup", "ngspice said: Error: no such vector"), "session"),
    ],
)
def test_failed_corner_scores_by_its_stage(scorer, hand, answer, stage):
    result = scorer.judge(("key",), scorer.space.sizes(hand[1]), {"tt": answer})
    assert result.stage == stage
    assert result.score == failure_score(stage, scorer.config)
    assert math.isfinite(result.score) and result.score > scorer.config.ceiling


def test_unknown_stage_of_a_session_keeps_its_name_in_the_reason(scorer, hand):
    answer = ngspice.SessionError("warmup", "ngspice said: Error: no such vector")
    result = scorer.judge(("key",), scorer.space.sizes(hand[1]), {"tt": answer})
    assert result.stage == "session"
    assert result.reason == "tt: warmup: ngspice said: Error: no such vector"


# Failing corners and the reason

@pytest.fixture(scope="module")
def five(root, tmp_path_factory):
    """A fitness over the five corners whose sessions never start, for judging hand-made replies."""
    folder = tmp_path_factory.mktemp("five")
    with pool.Fitness(root / "circuits" / "ueno_vref", deck.CORNERS, 1, folder) as running:
        values = running.space.values_of(sized.load(root / "circuits" / "ueno_vref" / "sized.toml"))
        yield running, running.space.sizes(running.space.to_unit(values))


def reply(config, ratio=1.0, swept=None, lines=True):
    """Prints of one corner, with the core current at ratio times IM at the operating point and swept
    times IM through the temperature sweep; a corner that works unless told otherwise."""
    design = config.current.design
    temperatures = len(config.sweeps.temperatures)
    supplies = len(config.sweeps.supplies)
    raw = {"op_vref": [0.8], "op_im": [design * ratio], "op_idd": [0.8e-6]}
    raw |= {f"op_gmid_{device.lower()}": [25.0] for device in config.region.devices}
    raw["tc_vref"] = [0.8 + 1e-4 * point / (temperatures - 1) for point in range(temperatures)]
    raw["tc_im"] = [design * (ratio if swept is None else swept)] * temperatures
    if lines:
        for index in range(len(config.sweeps.line_temperatures)):
            raw[f"line{index}_vref"] = [0.8 + 2e-5 * point / (supplies - 1) for point in range(supplies)]
            raw[f"line{index}_im"] = [design] * supplies
    return raw


def judged(five, **changes):
    scorer, sizes = five
    answers = {corner: reply(scorer.config) for corner in scorer.corners} | changes
    return scorer.judge(("key",), sizes, answers)


def test_clean_replies_at_every_corner_work(five):
    result = judged(five)
    assert not result.failed and result.failures == []
    assert list(result.corners) == list(deck.CORNERS)


# Of two corners failing at the same stage the reason names the one further outside, whichever
# comes first in the run or in the alphabet. 0.01 lies 0.70 decades below 0.05, 0.04 lies 0.097
# below, 30 lies 0.18 above 20 and 300 lies 1.18 above.
@pytest.mark.parametrize("further, nearer, named", [
    (("ss", 0.01), ("ff", 0.04), "ss"),
    (("ff", 0.01), ("ss", 0.04), "ff"),
    (("fs", 0.03), ("sf", 30.0), "fs"),
    (("sf", 300.0), ("tt", 0.01), "sf"),
    (("tt", 300.0), ("sf", 0.01), "tt"),
])
def test_reason_names_the_corner_furthest_out(five, further, nearer, named):
    config = five[0].config
    result = judged(five, **{corner: reply(config, ratio) for corner, ratio in (further, nearer)})
    assert result.stage == "current"
    assert result.reason.startswith(f"{named}: IBIAS at the operating point is ")
    assert result.score == failure_score("current", config)


@pytest.mark.parametrize("corners", [("ss", "ff"), ("ff", "ss")])
def test_collapsed_sweeps_name_the_corner_furthest_out(five, corners):
    config = five[0].config
    further, nearer = corners
    # 0.02 lies 0.40 decades below the window, 25 lies 0.097 above
    result = judged(five, **{further: reply(config, swept=0.02), nearer: reply(config, swept=25.0)})
    assert result.stage == "tc"
    assert result.reason.startswith(f"{further}: the sweep collapsed: IBIAS is 0.02 of the design IM")


def test_earlier_stage_at_another_corner_sets_the_stage(five):
    config = five[0].config
    result = judged(five, tt=reply(config, swept=1e-4), ss=reply(config, 0.04), fs=reply(config, lines=False))
    assert result.stage == "current" and result.reason.startswith("ss: ")
    assert result.score == failure_score("current", config)

    broken = reply(config)
    del broken["op_vref"]
    result = judged(five, sf=broken, ss=reply(config, 1e-4))
    assert result.stage == "op" and result.reason == "sf: op_vref was not printed"


@pytest.mark.parametrize("error_corner, figure_corner", [("tt", "fs"), ("fs", "tt")])
def test_failure_without_a_figure_ranks_after_one_with_a_figure(five, error_corner, figure_corner):
    config = five[0].config
    error = ngspice.SessionError("tc", "ngspice said: Error: no convergence in the dc sweep")
    result = judged(five, **{error_corner: error, figure_corner: reply(config, swept=0.049)})
    assert result.stage == "tc"
    assert result.reason.startswith(f"{figure_corner}: the sweep collapsed")


def test_failures_without_a_figure_keep_the_order_of_the_run(five):
    error = ngspice.SessionError("tc", "ngspice said: Error: no convergence in the dc sweep")
    result = judged(five, sf=error, ss=error)
    assert result.stage == "tc" and result.reason.startswith("ss: ngspice said")


def test_every_failing_corner_is_kept(five):
    config = five[0].config
    error = ngspice.SessionError("line", "ngspice said: Error: The operating point could not be simulated successfully.")
    result = judged(five, tt=reply(config, 200.0), ss=error, ff=reply(config, swept=-1e-3), fs=reply(config, 0.01))
    assert [failure.corner for failure in result.failures] == ["tt", "ss", "ff", "fs"]
    assert list(result.corners) == ["sf"]
    tt, ss, ff, fs = result.failures

    assert (tt.stage, tt.side, tt.window) == ("current", "above", (0.05, 20.0))
    assert tt.figure == pytest.approx(200.0) and tt.decades == pytest.approx(1.0)
    assert (ss.stage, ss.figure, ss.side, ss.decades) == ("line", None, None, None)
    assert ss.reason.startswith("ngspice said: Error")
    assert (ff.stage, ff.side, ff.decades) == ("tc", "below", math.inf)
    assert (fs.stage, fs.side) == ("current", "below")
    assert fs.decades == pytest.approx(math.log10(5))

    # 0.70 decades below at fs against 1.00 above at tt
    assert result.stage == "current" and result.reason.startswith("tt: ")


def test_furthest_of_no_failure_is_refused():
    with pytest.raises(ValueError, match="no failure"):
        pool.furthest([])


def test_unknown_corner_is_refused(root, tmp_path):
    with pytest.raises(deck.DeckError, match="unknown corner"):
        pool.Fitness(root / "circuits" / "ueno_vref", ["nokit"], 1, tmp_path)


@pytest.mark.parametrize("workers", [0, -1, 1.5])
def test_worker_count_is_refused(root, tmp_path, workers):
    with pytest.raises(ValueError, match="not a count"):
        pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], workers, tmp_path)


def bench_figure(root, folder, bench, name, *at):
    """One figure that a bench of signoff prints at tt, run alone on the committed design."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = folder / bench / "_".join(at).replace("=", "_") if at else folder / bench
    words = ["signoff", "sim", "signoff/ueno_vref.toml", bench, "--schematic", "--corner", "tt", "--samples", "0", "--out", str(out)]
    for condition in at:
        words += ["--at", condition]
    done = subprocess.run(words, cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    logs = list(out.glob(f"spec/{bench}/*/run.log"))
    assert len(logs) == 1, f"{len(logs)} run logs under {out}"
    values = re.findall(rf"^{name} = (\S+)$", logs[0].read_text(), re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times in {logs[0]}"
    return float(values[0])


def test_figures_agree_with_the_signoff_benches(scorer, hand, root, tmp_path):
    figures = scorer.evaluate([hand[1]])[0].corners["tt"]

    assert figures["tc_ppm"] == pytest.approx(bench_figure(root, tmp_path, "tc", "tc_ppm"), rel=0.01)

    lines = {temperature: bench_figure(root, tmp_path, "line", "rl_ppm", f"temp={temperature:g}")
             for temperature in scorer.config.sweeps.line_temperatures}
    temperature = max(lines, key=lines.get)
    assert figures["rl_ppm"] == pytest.approx(lines[temperature], rel=0.01)
    assert figures["rl_temperature"] == temperature


# The sessions solve the operating point at tt as the benches of signoff do, so the figures
# are held to a few times the difference measured on the hand-sized design.
TOLERANCES = {"idd_ua": 1e-9, "region": 1e-7}

FAULTS = {
    "doubled": lambda value: 2 * value,
    "halved": lambda value: value / 2,
    "reciprocal": lambda value: 1 / value,
    "negated": lambda value: -value,
}


def agrees(figure, bench, tolerance):
    """A figure of the fitness within a relative tolerance of the same figure from a bench."""
    return math.isfinite(figure) and abs(figure - bench) <= tolerance * abs(bench)


@pytest.fixture(scope="module")
def operating_point(scorer, hand, root, tmp_path_factory):
    """Supply current and the least gm/Id times UT of the region devices, from the fitness and from signoff."""
    folder = tmp_path_factory.mktemp("benches")
    figures = scorer.evaluate([hand[1]])[0].corners["tt"]
    sweeps = scorer.config.sweeps
    at = (f"vdd={sweeps.supply:g}", f"temp={sweeps.temperature:g}")
    unit = figures["region_device"].lower()
    return {
        "idd_ua": (figures["idd_ua"], bench_figure(root, folder, "supply", "idd_ua", *at)),
        "region": (figures["region"], bench_figure(root, folder, "region", f"ic_{unit}", *at)),
    }


@pytest.mark.parametrize("name", sorted(TOLERANCES))
def test_operating_point_agrees_with_the_signoff_benches(operating_point, name):
    figure, bench = operating_point[name]
    assert agrees(figure, bench, TOLERANCES[name]), f"{name} is {figure!r} in the session and {bench!r} in signoff"


@pytest.mark.parametrize("fault", sorted(FAULTS))
@pytest.mark.parametrize("name", sorted(TOLERANCES))
def test_comparison_catches_a_wrong_figure(operating_point, name, fault):
    figure, bench = operating_point[name]
    assert not agrees(FAULTS[fault](figure), bench, TOLERANCES[name])


def test_current_outside_the_window_is_simulated_and_penalised(scorer, hand):
    # The corner of the stack with the least VREF, where the rule overestimates MR1's overdrive
    values, _ = hand
    result = scorer.evaluate([vector(scorer, values, M35=10, M46=4, W7=2.5, Lv=4.0)])[0]
    assert not result.failed, result.reason
    assert result.worst["im_least"].value < scorer.config.current.low
    weight = scorer.config.weights.current
    assert weight < result.terms["current"] < 2 * weight
    assert list(result.corners["tt"]) and result.corners["tt"]["rl_ppm"] > 0


# Candidate 54 of 120 uniform draws of seed 3, which latches at 241 times the design IM at tt
LATCHED = (0.895, 4.79, 4, 2.65, 5.71, 9.645, 1.445, 5.325, 1.625, 5, 2.535, 5.3, 2.255, 4.605, 1.9, 6.935,
           6.435, 12, 4, 1.38, 16.515, 12.93, 5.79, 1.33)


def test_current_beyond_the_failure_factor_stops_at_its_stage(scorer):
    values = dict(zip(scorer.space.names, LATCHED))
    result = scorer.evaluate([scorer.space.to_unit(values)])[0]
    assert result.stage == "current" and "beyond 0.05 to 20" in result.reason
    assert result.score == failure_score("current", scorer.config)


@pytest.mark.parametrize(
    "corners, count, expected",
    [
        (["tt"], 3, {"tt": [0, 1, 2]}),
        (["tt", "ss", "ff", "sf", "fs"], 2, {"tt": [0], "ss": [1], "ff": [0], "sf": [1], "fs": [0]}),
        (["tt", "ss", "ff", "sf", "fs"], 7, {"tt": [0, 5], "ss": [1, 6], "ff": [2], "sf": [3], "fs": [4]}),
    ],
)
def test_owners_keep_sessions_few(corners, count, expected):
    assert pool.owners(corners, count) == expected


# Decks of a run folder

def test_deck_left_by_another_design_is_replaced(root, tmp_path):
    # A folder that held the block of another design, with a fifth unit of MR1, scores
    # the design of this run, and its IM at tt is that of a fresh folder.
    folder = tmp_path / "reused"
    with pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], 1, tmp_path / "fresh") as scorer:
        values = scorer.space.values_of(sized.load(root / "circuits" / "ueno_vref" / "sized.toml"))
        fresh = scorer.evaluate([scorer.space.to_unit(values)])[0]
        text = (tmp_path / "fresh" / "worker0" / "tt.block.spice").read_text()
    unit = re.search(r"^XMR1_4 mr1_3 VREF VSS VSS (\S+) .*$", text, re.MULTILINE)
    stale = text.replace(unit.group(0), unit.group(0).replace("VREF VSS", "VREF mr1_4", 1)).replace(
        "* Error amplifier", f"XMR1_5 mr1_4 VREF VSS VSS {unit.group(1)} w=1 l=9 m=1 mult=1\n\n* Error amplifier")
    assert stale != text
    (folder / "worker0").mkdir(parents=True)
    (folder / "worker0" / "tt.block.spice").write_text(stale)
    with pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], 1, folder) as again:
        reused = again.evaluate([again.space.to_unit(values)])[0]
        assert (folder / "worker0" / "tt.block.spice").read_text() == text
    assert reused.corners["tt"] == fresh.corners["tt"]


def test_candidate_deck_holds_literal_sizes_and_cut_bins(root, tmp_path):
    space, _, _, decks = pool.setup(root / "circuits" / "ueno_vref")
    values = space.values_of(sized.load(root / "circuits" / "ueno_vref" / "sized.toml"))
    path = decks.write_candidate(tmp_path, "ss", space.expand(values))
    assert path == tmp_path / "ss.sp"
    assert (tmp_path / ".spiceinit").read_text() == deck.SPICEINIT
    assert ".include ss.models.spice" in path.read_text() and ".include ss.block.spice" in path.read_text()
    block = (tmp_path / "ss.block.spice").read_text()
    models = (tmp_path / "ss.models.spice").read_text()
    assert "{" not in block

    # every kit transistor names a subcircuit of at most four bins, written once
    instances = [line.split() for line in (block + path.read_text()).splitlines() if line.startswith("X")]
    transistors = [words[5] for words in instances if len(words) > 5 and "fet_01v8" in words[5]]
    assert transistors and all(re.fullmatch(r"sky130_fd_pr__[np]fet_01v8__\d+(_\d+)*", name) for name in transistors)
    used = set(transistors)
    for name in used:
        body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends {name}$", models, re.MULTILINE | re.DOTALL)
        assert body and 1 <= body.group(0).count(".model ") <= 4, name
    assert len(re.findall(r"^\.subckt", models, re.MULTILINE)) == len(used) + 1
    assert "parameters_fet_ss.spice" in models and "parameters_fet_tt.spice" not in models
