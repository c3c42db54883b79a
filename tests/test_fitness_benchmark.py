import pytest

from lamps.fitness import benchmark, pool
from lamps.fitness.score import Failed
from lamps.spice import ngspice

CORNERS = ("tt", "ss")


def figures(vref=0.8, tc=40.0, device="Mn1"):
    return {"vref": vref, "tc_ppm": tc, "region_device": device}


def worked(**corners):
    return pool.Result(("key",), 1.0, corners=dict(corners))


def failed(corner, stage, **corners):
    failure = pool.Failure(corner, stage, "reason")
    return pool.Result(("key",), 6000.0, stage, f"{corner}: reason", corners=dict(corners), failures=[failure])


def test_equal_routes_differ_by_nothing():
    results = [worked(tt=figures(), ss=figures())]
    answers = [(0, "tt", figures()), (0, "ss", figures())]
    assert benchmark.agreement(results, answers, CORNERS) == ({"tt": 0.0, "ss": 0.0}, 0)


@pytest.mark.parametrize("held, fresh", [(0.8, 0.8008), (0.8008, 0.8)])
def test_largest_difference_is_kept_at_its_corner_in_either_order(held, fresh):
    results = [worked(tt=figures(vref=held), ss=figures()), worked(tt=figures(tc=40.0), ss=figures(tc=40.4))]
    answers = [(0, "tt", figures(vref=fresh)), (0, "ss", figures()), (1, "tt", figures()), (1, "ss", figures())]
    largest, differently = benchmark.agreement(results, answers, CORNERS)
    assert largest["tt"] == pytest.approx(0.0008 / 0.8008)
    assert largest["ss"] == pytest.approx(0.4 / 40.4)
    assert differently == 0


def test_difference_of_zeros_is_none():
    assert benchmark.difference(0.0, 0.0) == 0.0
    assert benchmark.difference(-1.0, 1.0) == 2.0


@pytest.mark.parametrize("result, answer, count", [
    (failed("tt", "op", ss=figures()), Failed("op", "no point"), 0),
    (failed("tt", "op", ss=figures()), ngspice.SessionError("op", "ngspice said: Error"), 0),
    (failed("tt", "session", ss=figures()), ngspice.SessionError("warmup", "ngspice said: Error"), 0),
    (failed("tt", "op", ss=figures()), Failed("tc", "collapsed"), 1),
    (failed("tt", "op", ss=figures()), figures(), 1),
    (worked(tt=figures(), ss=figures()), Failed("op", "no point"), 1),
    (worked(tt=figures(device="Mn2"), ss=figures()), figures(), 1),
    (worked(tt={"vref": 0.8}, ss=figures()), figures(), 1),
])
def test_corners_judged_differently_are_counted(result, answer, count):
    largest, differently = benchmark.agreement([result], [(0, "tt", answer), (0, "ss", figures())], CORNERS)
    assert differently == count
    assert largest == {"tt": 0.0, "ss": 0.0}


def test_corner_that_a_result_does_not_hold_is_refused():
    with pytest.raises(ValueError, match="neither figures nor one failure at ss"):
        benchmark.agreement([worked(tt=figures())], [(0, "ss", figures())], CORNERS)


def test_one_candidate_through_the_three_routes(root, tmp_path, capsys):
    assert benchmark.run(root / "circuits" / "ueno_vref", 1, 1, 3, tmp_path / "bench") == 0
    printed = capsys.readouterr().out.splitlines()
    rows = {line.split()[0] + " " + line.split()[1]: line.split() for line in printed[1:4]}
    assert list(rows) == ["kept sessions", "analyses alone", "fresh ngspice"]
    assert rows["kept sessions"][2] == rows["analyses alone"][2] == "5"
    kept, analyses = float(rows["kept sessions"][3]), float(rows["analyses alone"][3])
    assert 0 < analyses < kept
    assert "candidates failed = 0, corners judged differently = 0" in printed
    assert ("largest relative difference of the figures, kept against fresh = "
            "tt 0.0e+00, ss 0.0e+00, ff 0.0e+00, sf 0.0e+00, fs 0.0e+00") in printed
    assert any(line.startswith("deck loads = 5,") for line in printed)
