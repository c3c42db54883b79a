import pytest

from lamps.blocks.ueno_vref import finalist, loop, region
from lamps.design.sized import SizedError
from lamps.fitness import block

# Output of signoff sim recorded by examine: the hand-sized design at the one point and at every
# corner and condition, and the far-off candidate finalist_far_off.toml at the one point. The
# last is signoff sim at the one point with finalist_nokit.spice as the schematic of the block.
HAND_POINT = "finalist_hand_point.txt"
HAND_FULL = "finalist_hand_full.txt"
FAR_OFF_POINT = "finalist_far_off_point.txt"
NOT_MEASURED_POINT = "finalist_not_measured_point.txt"

BENCHES = ["tc", "line", "supply", "mc", "stability", "step", "region", "startup", "dcstart", "psrr"]
SAMPLED = {"mismatch", "line_mismatch", "startup_mismatch_ss", "startup_mismatch_fs", "zero_current_mismatch"}


def read(cases, name, code, point=True, edit=None):
    text = (cases / name).read_text()
    if edit is not None:
        text = edit(text)
    rows, benches = finalist.plan()
    run, absent, _ = finalist.expected(rows, benches, point)
    return finalist.read_sim(text, code, run, benches, absent)


def line_of(cases, name, start):
    found = [line for line in (cases / name).read_text().splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def replace(old, new):
    def edit(text):
        assert text.count(old) == 1, old
        return text.replace(old, new)
    return edit


def passing_loop():
    return finalist.Loop(45, 55.7, "sf, -40 C, 2 V", 3.776e4, ())


def passing_region():
    return finalist.Region(12, 30.0, "mn6", "sf, -40 C, 1.4 V, 40 samples (sf_temp_-40.0_vdd_1.4_sample_29)", True)


# Rows of the configuration

def test_plan_holds_every_bench_and_row():
    rows, benches = finalist.plan()
    assert benches == BENCHES
    assert len(rows) == 17
    assert [row.name for row in rows if row.stretch] == ["psrr"]


@pytest.mark.parametrize("point", [False, True])
def test_rows_left_out(point):
    rows, benches = finalist.plan()
    run, absent, layout = finalist.expected(rows, benches, point)
    assert layout == [("area", "a figure of the layout, which the schematic does not have")]
    assert len(run) == 16
    assert set(absent) == (SAMPLED if point else set())


# Reading signoff's lines

def test_hand_design_at_the_point_meets_every_row(cases):
    verdicts = read(cases, HAND_POINT, 0)
    assert len(verdicts) == 11
    assert all(verdict.met for verdict in verdicts)
    assert not {verdict.name for verdict in verdicts} & SAMPLED
    tc = verdicts[0]
    assert (tc.name, tc.value, tc.where) == ("tc", 42.40394, "tt temp=27.0 vdd=1.8")
    assert tc.line == "row tc, met on the schematic: 42.40394 ppm/C (at most 60) at tt temp=27.0 vdd=1.8"
    assert [verdict.name for verdict in verdicts if verdict.stretch] == ["psrr"]


def test_hand_design_meets_every_row_everywhere(cases):
    verdicts = read(cases, HAND_FULL, 0, point=False)
    assert len(verdicts) == 16
    assert all(verdict.met for verdict in verdicts)
    mismatch = next(verdict for verdict in verdicts if verdict.name == "mismatch")
    assert mismatch.where == "tt, sigma/mean of 40 samples"


def test_far_off_candidate_misses_two_rows(cases):
    verdicts = read(cases, FAR_OFF_POINT, 1)
    missed = {verdict.name: verdict.value for verdict in verdicts if not verdict.met}
    assert missed == {"tc": 409.8452, "core_current": 4.197795}
    words = finalist.reasons(verdicts, passing_loop(), passing_region())
    assert words == (
        "row tc is missed on the schematic: 409.8452 ppm/C (at most 60) at tt temp=27.0 vdd=1.8",
        "row core_current is missed on the schematic: 4.197795 (at least 0.5, at most 2) at tt temp=27.0 vdd=1.8; "
        "3 values from 0.48853 to 4.1978, 2 outside",
    )


def test_a_missed_stretch_row_is_a_reason(cases):
    edit = replace("row psrr, met on the schematic: 47.0785 dB", "row psrr, missed on the schematic: 37.0785 dB")
    verdicts = read(cases, HAND_POINT, 0, edit=edit)
    words = finalist.reasons(verdicts, passing_loop(), passing_region())
    assert words == ("row psrr is missed on the schematic: 37.0785 dB (at least 40) at tt cload=1p temp=27.0 vdd=1.8",)


def test_a_sampled_row_must_be_printed_at_every_corner(cases):
    text = (cases / HAND_FULL).read_text()
    line = next(line for line in text.splitlines() if line.startswith("row mismatch,"))
    with pytest.raises(finalist.FinalistError, match="printed no row mismatch$"):
        read(cases, HAND_FULL, 0, point=False, edit=replace(line + "\n", ""))


@pytest.mark.parametrize("name, code, edit, words", [
    (HAND_POINT, 2, None, "exited 2"),
    (HAND_POINT, 1, None, "exited 1 with every binding row met"),
    (FAR_OFF_POINT, 0, None, "exited 0 with tc, core_current missed"),
    (HAND_POINT, 0, lambda text: "", "printed nothing"),
    (HAND_POINT, 0, lambda text: text.rpartition("Not a sign-off.")[0], "stopped before its last line"),
    (HAND_POINT, 0, replace("met on the schematic: 42.40394", "met on the schematic 42.40394"), "unread row line"),
    (HAND_POINT, 0, replace("met on the schematic: 42.40394", "met on the schematic: forty"), "the value 'forty', not a number"),
    (HAND_POINT, 0, replace("ppm/C (at most 60) at tt", "ppm/C at tt"), "unread value of row tc"),
    (HAND_POINT, 0, replace("row tc, met on the schematic", "row tc, passed on the schematic"), "neither met nor missed"),
    (HAND_POINT, 0, replace("row line, met", "row tc, met"), "row tc is printed twice"),
    (HAND_POINT, 0, replace("row tc, met", "row tc_high, met"), "row tc_high that the configuration does not have"),
    (HAND_POINT, 0, replace("row supply, met", "rows supply, met"), "unread line: rows supply"),
    (HAND_POINT, 0, replace("Not a sign-off.", "note: a warning\nNot a sign-off."), "unread line: note: a warning"),
    (NOT_MEASURED_POINT, 1, None, "a run of bench tc failed: tc tt temp=27.0 vdd=1.8: ngspice: Error: unknown subckt"),
], ids=["exit-2", "exit-1-all-met", "exit-0-missed", "nothing", "cut-short", "row-garbled", "value-garbled",
        "limit-garbled", "status-unknown", "row-twice", "row-unknown", "line-garbled", "line-unknown", "bench-failed"])
def test_garbled_or_failed_output_raises(cases, name, code, edit, words):
    with pytest.raises(finalist.FinalistError, match=words):
        read(cases, name, code, edit=edit)


def test_a_row_left_out_of_the_output_raises(cases):
    line = line_of(cases, HAND_POINT, "row line,")
    with pytest.raises(finalist.FinalistError, match="printed no row line$"):
        read(cases, HAND_POINT, 0, edit=replace(line + "\n", ""))


def test_a_row_not_measured_raises(cases):
    line = line_of(cases, NOT_MEASURED_POINT, "row tc,")
    edit = replace(line_of(cases, HAND_POINT, "row tc,"), line)
    with pytest.raises(finalist.FinalistError, match="row tc was not measured: 1 of 1 runs gave no value"):
        read(cases, HAND_POINT, 1, edit=edit)


def test_a_failed_bench_without_rows_raises_beside_missed_rows(cases):
    # Signoff exits 1 for the missed rows as well, so only the run's own line shows the failure.
    failed = line_of(cases, NOT_MEASURED_POINT, "stability tt")
    edit = replace(line_of(cases, FAR_OFF_POINT, "stability tt"), failed)
    with pytest.raises(finalist.FinalistError, match="a run of bench stability failed"):
        read(cases, FAR_OFF_POINT, 1, edit=edit)


# Loop gain

def result(corner, margin):
    return loop.Result(loop.Point(corner, 27, 1.8), 1.0, loop.Margins(80, 0, 1e4, margin, None, None, 0))


@pytest.mark.parametrize("order", [(52.0, 61.0), (61.0, 52.0)])
def test_least_phase_margin_in_both_orders(order):
    verdict = finalist.loop_verdict([result("ss", order[0]), result("ff", order[1])])
    assert verdict.least_pm_deg == 52.0
    assert verdict.where == ("ss, 27 C, 1.8 V" if order[0] < order[1] else "ff, 27 C, 1.8 V")
    assert verdict.points == 2 and verdict.passed


@pytest.mark.parametrize("margin, passed", [(44.9, False), (45.0, True)])
def test_phase_margin_at_its_limit(margin, passed):
    verdict = finalist.loop_verdict([result("tt", 70.0), result("sf", margin)])
    words = finalist.reasons([], verdict, passing_region())
    assert verdict.passed is passed
    assert words == (() if passed else ("the phase margin is 44.9 degrees at sf, 27 C, 1.8 V, below 45 degrees",))


def test_a_refused_loop_is_a_reason():
    refused = loop.Result(loop.Point("ff", 125, 2.0), refused="T is negative at the lowest frequency")
    verdict = finalist.loop_verdict([result("tt", 70.0), refused])
    assert not verdict.passed
    assert verdict.least_pm_deg == 70.0
    assert finalist.reasons([], verdict, passing_region()) == (
        "the loop gain at ff, 125 C, 2 V leaves no margin to judge: T is negative at the lowest frequency",
    )


def test_a_loop_that_was_not_simulated_raises():
    failed = loop.Result(loop.Point("ff", 125, 2.0), error="ngspice failed")
    with pytest.raises(finalist.FinalistError, match="1 of 2 points, first at ff, 125 C, 2 V: ngspice failed"):
        finalist.loop_verdict([result("tt", 70.0), failed])
    with pytest.raises(finalist.FinalistError, match="no point"):
        finalist.loop_verdict([])


def test_margin_refusals_are_told_from_errors():
    assert issubclass(loop.LoopRefusal, loop.LoopError)
    with pytest.raises(loop.LoopRefusal, match="never falls through 1"):
        loop.margins([1.0, 10.0], [0.5 + 0j, 0.4 + 0j])
    with pytest.raises(loop.LoopError) as raised:
        loop.margins([1.0, 10.0], [float("nan"), 0.4 + 0j])
    assert not isinstance(raised.value, loop.LoopRefusal)


# Region

def outcome(corner, margin, held=True):
    run = region.Run(f"{corner}_temp_-40.0_vdd_1.4", 0.9, (margin, "mn6"), (100.0, "mp5"))
    return region.Outcome(region.Condition(corner, -40), [run], run, run, held)


@pytest.mark.parametrize("order", [(31.0, 42.0), (42.0, 31.0)])
def test_least_saturation_margin_in_both_orders(order):
    verdict = finalist.region_verdict([outcome("ss", order[0]), outcome("ff", order[1])])
    corner = "ss" if order[0] < order[1] else "ff"
    assert (verdict.least_mv, verdict.device) == (31.0, "mn6")
    assert verdict.where == f"{corner}, -40 C, 1.4 V ({corner}_temp_-40.0_vdd_1.4)"
    assert verdict.passed and verdict.conditions == 2


def test_a_device_below_vdsat_is_a_reason():
    verdict = finalist.region_verdict([outcome("tt", 30.0), outcome("ss", -0.1, held=False)])
    assert not verdict.passed
    assert finalist.reasons([], passing_loop(), verdict) == (
        "the saturation margin of mn6 is -0.1 mV at ss, -40 C, 1.4 V (ss_temp_-40.0_vdd_1.4), below vdsat",
    )


def test_no_region_condition_raises():
    with pytest.raises(region.RegionError, match="no condition"):
        finalist.region_verdict([])


def test_region_condition_at_another_supply():
    condition = region.Condition("tt", 27, supply=1.8)
    assert condition.name == "tt, 27 C, 1.8 V"
    assert condition.arguments() == ["--corner", "tt", "--at", "vdd=1.8", "--at", "temp=27"]


# Examination

def test_block_lends_its_finalist():
    assert block.find("ueno_vref").finalist is finalist.examine


def test_examine_refuses_before_simulating(cases, sized_path, tmp_path):
    with pytest.raises(finalist.FinalistError, match="runs nothing"):
        finalist.examine(sized_path, tmp_path, point=True, jobs=0)
    with pytest.raises(SizedError):
        finalist.examine(cases / "sized_garbled.toml", tmp_path, point=True)
    assert not (tmp_path / "signoff.txt").exists()


def test_hand_design_at_the_point(root, sized_path, tmp_path):
    # About 50 s with three cores: every bench once, one loop point and one region run
    examination = finalist.examine(sized_path, tmp_path, point=True, jobs=3)
    assert examination.passed, examination.reasons
    assert len(examination.rows) == 11 and all(verdict.met for verdict in examination.rows)
    assert {name for name, _ in examination.left_out} == SAMPLED | {"area"}
    assert examination.loop.points == 1 and examination.loop.where == "tt, 27 C, 1.8 V"
    assert 45 <= examination.loop.least_pm_deg < 90
    assert examination.region.conditions == 1 and examination.region.least_mv > 0
    # The first line names the sized design by the path it was given
    built = (root / "build" / "views" / "ueno_vref.spice").read_text().splitlines()[1:]
    assert (tmp_path / "views" / "ueno_vref.spice").read_text().splitlines()[1:] == built


def test_finalist_that_lost_on_its_loop_skips_the_benches(monkeypatch, sized_path, tmp_path):
    monkeypatch.setattr(loop, "run_points", lambda *args: [result("sf", 17.1)])
    monkeypatch.setattr(region, "survey", lambda *args: [outcome("tt", 30.0)])

    def simulate(*args):
        raise AssertionError("the benches ran for a finalist that had lost")

    monkeypatch.setattr(finalist, "simulate", simulate)
    examination = finalist.examine(sized_path, tmp_path, point=True, jobs=1)
    assert not examination.passed and examination.rows == ()
    assert examination.reasons == ("the phase margin is 17.1 degrees at sf, 27 C, 1.8 V, below 45 degrees",)
    skipped = {name for name, why in examination.left_out if why.startswith("not run")}
    assert {"tc", "startup", "psrr"} | SAMPLED <= skipped and "area" not in skipped


def test_finalist_that_passes_its_loop_runs_the_benches(monkeypatch, cases, sized_path, tmp_path):
    monkeypatch.setattr(loop, "run_points", lambda *args: [result("sf", 55.7)])
    monkeypatch.setattr(region, "survey", lambda *args: [outcome("tt", 30.0)])
    ran = []

    def simulate(*args):
        ran.append(args)
        return type("Done", (), {"stdout": (cases / HAND_POINT).read_text(), "stderr": "", "returncode": 0})()

    monkeypatch.setattr(finalist, "simulate", simulate)
    examination = finalist.examine(sized_path, tmp_path, point=True, jobs=1)
    assert len(ran) == 1 and examination.passed and len(examination.rows) == 11


def test_refusals_for_the_same_reason_are_told_once():
    refusals = [loop.Result(loop.Point(corner, -40, 2.0), refused="1 + T turns twice clockwise") for corner in ("tt", "sf")]
    refusals.append(loop.Result(loop.Point("ff", 125, 2.0), refused="T is negative at the lowest frequency"))
    verdict = finalist.loop_verdict([result("ss", 70.0), *refusals])
    assert finalist.reasons([], verdict, passing_region()) == (
        "the loop gain leaves no margin to judge at 2 points (tt, -40 C, 2 V; sf, -40 C, 2 V): 1 + T turns twice clockwise",
        "the loop gain at ff, 125 C, 2 V leaves no margin to judge: T is negative at the lowest frequency",
    )
