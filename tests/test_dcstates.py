import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from lamps.spice import deck
from lamps.spice.ngspice import Session, SessionError, parse

BLOCK = "tests/cases/dcstate_block.sp"
NETLIST = "views/ueno_vref.spice"
DESIGN_IM = 100e-9

CONDITIONS = {
    "tt": {"corner": "tt", "temperature": 27, "supply": 1.8},
    "ss": {"corner": "ss", "temperature": -40, "supply": 1.4},
}
NETS = ("pgate", "pcas", "g1", "d2")
LEVELS = {"pgate": ("0", "mid", "vdd"), "pcas": ("0", "mid", "vdd"), "g1": ("0", "vdd"), "d2": ("0", "vdd")}

# From a .nodeset start the Newton step fails, and gmin stepping takes every start to one state.
# A start is set by .ic instead, held while the initial point of a transient is solved, and without
# uic, which would also start VDD at 0 V and lift pgate through the gates of the mirrors.
SPAN_US = 1000
WINDOW_US = 200

# Limits of the states, the window and the start
ZERO = 0.01
DESIGN = (0.5, 2.0)
SETTLED = 0.01
HELD_V = 1e-3

# The kit's own settings, as in signoff. Without hsa, the ss and ff models give an IM 2 % apart.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"

FIGURES = ("im_ratio", "im_low", "im_high", "vref") + tuple(f"{net}_begin" for net in NETS)


@dataclass(frozen=True)
class Start:
    id: str
    condition: str
    volts: dict


def volts_of(level, supply):
    return {"0": 0.0, "mid": supply / 2, "vdd": supply}[level]


def starts():
    found = []
    for condition, setting in CONDITIONS.items():
        for levels in itertools.product(*(LEVELS[net] for net in NETS)):
            name = "_".join(f"{net}{level}" for net, level in zip(NETS, levels))
            volts = {net: volts_of(level, setting["supply"]) for net, level in zip(NETS, levels)}
            found.append(Start(f"dcstate_{condition}_{name}", condition, volts))
    return found


STARTS = starts()


def commands(start):
    lines = [f"alterparam {net}_start={value:.4f}" for net, value in start.volts.items()]
    lines += [
        "reset",
        f"tran 1u {SPAN_US}u",
        f"let im = i(vibias) / {DESIGN_IM:g}",
        f"meas tran im_ratio find im at={SPAN_US}u",
        f"meas tran vref find v(vref) at={SPAN_US}u",
        f"meas tran im_low min im from={SPAN_US - WINDOW_US}u to={SPAN_US}u",
        f"meas tran im_high max im from={SPAN_US - WINDOW_US}u to={SPAN_US}u",
    ]
    lines += [f"let {net}_begin = v(xdut.{net})[0]" for net in NETS]
    lines += [f"print {name}" for name in FIGURES]
    return "\n".join(lines)


OPERATING_POINT = f"op\nlet op_im_ratio = i(vibias) / {DESIGN_IM:g}\nlet op_vref = v(vref)\nprint op_im_ratio\nprint op_vref"


def reading(figures, names=FIGURES):
    """One value of each figure of a reply, with the end value inside the window."""
    values = {}
    for name in names:
        found = figures.get(name, [])
        if len(found) != 1:
            raise ValueError(f"{name} is printed {len(found)} times, not once")
        values[name] = found[0]
    if "im_low" in values and not values["im_low"] <= values["im_ratio"] <= values["im_high"]:
        raise ValueError(f"im_ratio {values['im_ratio']} lies outside its window "
                         f"{values['im_low']} to {values['im_high']}")
    return values


def state(im_ratio):
    if im_ratio > DESIGN[1]:
        return "high"
    if im_ratio >= DESIGN[0]:
        return "design"
    if abs(im_ratio) < ZERO:
        return "zero"
    return "between"


def settled(values):
    return values["im_high"] - values["im_low"] <= SETTLED


def not_held(start, values):
    """Nets that did not begin the transient at their start."""
    return [net for net, value in start.volts.items() if abs(values[f"{net}_begin"] - value) > HELD_V]


def deck_text(root, name, setting):
    return "\n".join([
        f"ueno_vref DC states at {name}",
        f".lib {deck.models()} {setting['corner']}",
        f".temp {setting['temperature']}",
        f".param vdd={setting['supply']}",
        f".include {root / NETLIST}",
        f".include {root / BLOCK}",
        ".end",
        "",
    ])


def simulate(root, folder, name):
    """Every start of one condition in one session, restarted after a failure, and a plain op."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(root, name, CONDITIONS[name]))

    results = {}
    session = Session(path)
    for start in [start for start in STARTS if start.condition == name] + [None]:
        try:
            if not session.alive:
                session.start()
            if start is None:
                results[name] = reading(session.run(OPERATING_POINT), ("op_im_ratio", "op_vref"))
            else:
                results[start.id] = reading(session.run(commands(start)))
        except (SessionError, ValueError) as error:
            results[name if start is None else start.id] = error
    session.close()
    return results


@pytest.fixture(scope="module")
def outcomes(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcstates")
    with ThreadPoolExecutor(max_workers=len(CONDITIONS)) as pool:
        runs = [pool.submit(simulate, root, folder / name, name) for name in CONDITIONS]
        results = {}
        for run in runs:
            results.update(run.result())
    return results


def outcome(outcomes, key):
    result = outcomes[key]
    if isinstance(result, Exception):
        pytest.fail(f"{key}: {result}")
    return result


@pytest.mark.parametrize("start", [pytest.param(start, id=start.id) for start in STARTS])
def test_start_ends_at_zero_current_or_the_design_point(outcomes, start):
    values = outcome(outcomes, start.id)
    assert not not_held(start, values), f"{start.id}: the start was not held on {not_held(start, values)}"
    found = state(values["im_ratio"])
    summary = (f"im_ratio {values['im_ratio']:.4g} ({values['im_low']:.4g} to {values['im_high']:.4g} "
               f"over the last {WINDOW_US} us), VREF {values['vref']:.4f} V")
    assert settled(values), f"{start.id} has not settled: {summary}"
    assert found in ("zero", "design"), f"{start.id} ends in the {found} state: {summary}"


@pytest.mark.parametrize("name", CONDITIONS)
def test_design_state_agrees_with_the_operating_point(outcomes, name):
    point = outcome(outcomes, name)
    ends = [outcomes[start.id] for start in STARTS if start.condition == name]
    design = [values for values in ends if isinstance(values, dict) and state(values["im_ratio"]) == "design"]
    assert design, f"no start at {name} ends at the design point"
    assert state(point["op_im_ratio"]) == "design"
    for values in design:
        assert values["im_ratio"] == pytest.approx(point["op_im_ratio"], rel=0.005)
        assert values["vref"] == pytest.approx(point["op_vref"], abs=1e-3)


# The measure

REPLY = [
    "im_ratio = 9.2275e-01",
    "im_low = 9.2270e-01",
    "im_high = 9.2280e-01",
    "vref = 7.8609e-01",
    "pgate_begin = 0.0000e+00",
    "pcas_begin = 9.0000e-01",
    "g1_begin = 1.8000e+00",
    "d2_begin = 0.0000e+00",
]


def test_reading_takes_a_whole_reply():
    values = reading(parse(REPLY)[0])
    assert values["im_ratio"] == pytest.approx(0.92275)
    assert state(values["im_ratio"]) == "design"
    start = Start("dcstate_tt_pgate0_pcasmid_g1vdd_d20", "tt", {"pgate": 0, "pcas": 0.9, "g1": 1.8, "d2": 0})
    assert not not_held(start, values) and settled(values)


@pytest.mark.parametrize("line", [
    None,
    "im_ratio = 9.2275e-01x",
    "im_ratio = ",
    "im_ratio = nan",
    "im_ratio 9.2275e-01",
    "im_ratio = 9.2275e-01\nim_ratio = 9.2275e-01",
])
def test_reading_refuses_a_missing_or_garbled_im_ratio(line):
    lines = REPLY[1:] + ([] if line is None else line.split("\n"))
    with pytest.raises((SessionError, ValueError)):
        reading(parse(lines)[0])


@pytest.mark.parametrize("low, high", [(0.9228, 0.9227), (0.9229, 0.9230), (0.9200, 0.9227)])
def test_reading_refuses_an_end_outside_its_window(low, high):
    lines = [REPLY[0], f"im_low = {low}", f"im_high = {high}"] + REPLY[3:]
    with pytest.raises(ValueError, match="outside its window"):
        reading(parse(lines)[0])


@pytest.mark.parametrize("im_ratio, expected", [
    (0.0099, "zero"), (0.0101, "between"),
    (-0.0099, "zero"), (-0.0101, "between"),
    (0.4999, "between"), (0.5001, "design"),
    (1.9999, "design"), (2.0001, "high"),
])
def test_state_just_past_each_boundary(im_ratio, expected):
    assert state(im_ratio) == expected


@pytest.mark.parametrize("low, high, expected", [(0.9, 0.9099, True), (0.9, 0.9101, False)])
def test_settled_just_past_its_limit(low, high, expected):
    assert settled({"im_low": low, "im_high": high}) is expected


@pytest.mark.parametrize("begin, expected", [(0.9009, []), (0.9011, ["pcas"]), (0.8989, ["pcas"])])
def test_held_just_past_its_limit(begin, expected):
    start = Start("dcstate_tt_pgate0_pcasmid_g1vdd_d20", "tt", {"pgate": 0, "pcas": 0.9, "g1": 1.8, "d2": 0})
    values = {"pgate_begin": 0.0, "pcas_begin": begin, "g1_begin": 1.8, "d2_begin": 0.0}
    assert not_held(start, values) == expected


def test_every_start_has_its_own_case():
    ids = [start.id for start in STARTS]
    assert len(ids) == len(set(ids)) == 72
    assert "dcstate_tt_pgate0_pcasmid_g1vdd_d20" in ids
    assert all(id.replace("_", "").isalnum() for id in ids)
