import re
import subprocess

import pytest

from lamps.blocks.ueno_vref import region

BENCH = "benches/region.sp"
LISTS = ("pfet_saturated", "pfet_other", "nfet_saturated", "nfet_other")


def unit_lists(text):
    lists = {}
    for name, body in re.findall(r"^set (\w+) = \(([^)]*)\)", text, re.MULTILINE):
        if name in LISTS:
            lists[name] = body.split()
    return lists


def netlist_units(text):
    """MOS units of the block by kind, named as the bench names them."""
    units = {"pfet": [], "nfet": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("XM"):
            kind = re.search(r"sky130_fd_pr__([pn]fet)_01v8", words[5])
            if kind is None:
                raise AssertionError(f"unknown device in {line!r}")
            units[kind.group(1)].append(words[0][1:].lower())
    return units


def test_bench_names_every_unit_once(root):
    lists = unit_lists((root / BENCH).read_text())
    assert sorted(lists) == sorted(LISTS)
    units = netlist_units((root / "views" / "ueno_vref.spice").read_text())
    for kind in ("pfet", "nfet"):
        named = lists[f"{kind}_saturated"] + lists[f"{kind}_other"]
        assert sorted(named) == sorted(units[kind])


@pytest.mark.parametrize("line", [
    "XMn99 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 mult=1",
    "XMp99 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1 m=1 mult=1",
])
def test_a_new_unit_is_missed(root, line):
    lists = unit_lists((root / BENCH).read_text())
    text = (root / "views" / "ueno_vref.spice").read_text() + line + "\n"
    units = netlist_units(text)
    kind = "nfet" if "nfet" in line else "pfet"
    assert sorted(lists[f"{kind}_saturated"] + lists[f"{kind}_other"]) != sorted(units[kind])


def test_unknown_device_is_refused():
    with pytest.raises(AssertionError, match="unknown device"):
        netlist_units("XMq1 a b c d sky130_fd_pr__nfet_05v0 w=1 l=1\n")


# Margins from run logs

def log_folder(tmp_path, logs):
    """A folder of runs, one subfolder with a run.log for each text."""
    for index, text in enumerate(logs):
        run = tmp_path / f"run_{index}"
        run.mkdir()
        (run / "run.log").write_text(text)
    return tmp_path


def margins_log(**margins):
    return "im_ratio = 0.9\n" + "".join(f"sat_{name} = {value}\n" for name, value in margins.items())


def test_clean_log_by_hand(cases):
    run = region.read_log(cases / "region_clean.txt")
    assert run.im_ratio == 0.79192
    assert run.least == (31.1, "mn6")
    assert run.least_outside_stack == (102.9, "mn12_1")


@pytest.mark.parametrize("case, words", [
    ("region_garbled.txt", "garbled figure line"),
    ("region_no_margin.txt", "no saturation margin"),
    ("region_no_im.txt", "no im_ratio"),
    ("region_nan.txt", "not a finite number"),
    ("region_twice.txt", "printed twice"),
    ("region_stack_only.txt", "no saturation margin outside the stack"),
    ("region_absent.txt", "no run log"),
])
def test_bad_logs_fail(cases, case, words):
    with pytest.raises(region.RegionError, match=words):
        region.read_log(cases / case)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(tmp_path, order):
    logs = [margins_log(mp1=120.0, mn6=35.0), margins_log(mp1=110.0, mn6=33.0)][::order]
    runs = region.read_runs(log_folder(tmp_path, logs), 2)
    worst, held = region.judge(runs)
    assert worst.least == (33.0, "mn6") and held
    assert min(run.least_outside_stack for run in runs) == (110.0, "mp1")


@pytest.mark.parametrize("margin, held", [(0.0, True), (-0.1, False), (0.1, True)])
def test_limit_at_vdsat(tmp_path, margin, held):
    runs = region.read_runs(log_folder(tmp_path, [margins_log(mp1=120.0, mn13=margin)]), 1)
    assert region.judge(runs)[1] is held


def test_run_count_must_match(tmp_path):
    folder = log_folder(tmp_path, [margins_log(mp1=120.0)] * 3)
    with pytest.raises(region.RegionError, match="3 run logs, expected 40"):
        region.read_runs(folder, 40)


def test_nothing_to_judge_fails():
    with pytest.raises(region.RegionError, match="no run"):
        region.judge([])


def test_conditions_cover_the_corners_and_the_samples():
    names = [condition.name for condition in region.conditions()]
    assert len(names) == 12
    assert "sf, -40 C, 1.4 V, 40 samples" in names and "ss, -40 C, 1.4 V, 40 samples" in names
    assert region.conditions()[0].arguments() == ["--corner", "tt", "--at", "vdd=1.4", "--at", "temp=-40"]


def test_inversion_level_matches_a_finite_difference(root, cases):
    # The deck takes gm/Id of one pfet as the region bench does, and again from the currents at
    # the gate voltage 1 mV either side.
    bench = (root / BENCH).read_text()
    assert "abs(@m.xdut.x{$unit}.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.x{$unit}.msky130_fd_pr__pfet_01v8[id]) * ut" in bench
    done = subprocess.run(["ngspice", "-b", "region_single_pfet.sp"], cwd=cases, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(ic_\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert set(figures) == {"ic_model", "ic_difference"}, done.stdout[-2000:]
    assert float(figures["ic_model"]) == pytest.approx(float(figures["ic_difference"]), rel=1e-3)
    assert 0.3 < float(figures["ic_model"]) < 0.7
