from dataclasses import replace
from pathlib import Path

import pytest

from lamps import sized, space

SPACE = Path(__file__).resolve().parent.parent / "circuits" / "ueno_vref" / "space.toml"


@pytest.fixture
def block():
    return space.load(SPACE)


def lowest(block):
    return {name: variable.low for name, variable in block.variables.items()}


def test_space_loads_in_table_order(block):
    assert block.names[:3] == ["Lp", "Wp", "KP"]
    assert len(block.names) == 26


def test_hand_design_lies_in_the_space(block, sized_path):
    design = sized.load(sized_path)
    values = block.values_of(design)
    outside = [
        f"{name} = {values[name]}" for name, variable in block.variables.items()
        if not variable.low <= values[name] <= variable.high
    ]
    assert not outside, f"outside the bounds of {SPACE.name}: {', '.join(outside)}"

    expanded = block.expand(values)
    assert list(expanded) == list(design)
    for name, device in design.items():
        assert expanded[name] == {
            "model": device.model, "w": device.w, "l": device.l, "units": device.units, "stack": device.stack,
        }, name


def test_written_design_reads_back(block, tmp_path):
    values = lowest(block)
    devices = block.write_sized(values, tmp_path / "sized.toml")
    assert block.values_of(devices) == values
    assert devices["Ms1"].stack == 32


def test_disagreeing_ties_are_refused_unless_named(block, sized_path):
    design = sized.load(sized_path)
    design["Mn4"] = replace(design["Mn4"], w=design["Mn4"].w / 2)
    with pytest.raises(space.SpaceError, match=r"Wv: tied devices disagree .*Mn4.w = 4.0"):
        block.values_of(design)
    assert block.values_of(design, differ=["Mn4"])["Wv"] == 8.0


@pytest.mark.parametrize(
    "case, name, words",
    [
        ("space_garbled.toml", "", "not valid TOML"),
        ("space_no_max.toml", "Lv", "lacks max"),
        ("space_min_above_max.toml", "Lv", "min 10.0 is above max 2.0"),
        ("space_unknown_device.toml", "Lv", "no device Mn9"),
        ("space_width_on_l.toml", "W7", "is a width and cannot size Mn7.l"),
        ("space_tied_twice.toml", "L7", "Mn7.l is sized by Lv already"),
        ("space_series_kind.toml", "SR", "series count changes the number of instances"),
        ("space_series_tie.toml", "SR", "series count changes the number of instances"),
        ("space_outside_bins.toml", "Lz", "24.0 um, outside the model bins"),
        ("space_narrow_stack.toml", "W7", "below the 1.0 um of a stack unit"),
        ("space_untied.toml", "Mn7.w", "sized by no variable"),
    ],
)
def test_bad_spaces_fail_clearly(cases, case, name, words):
    with pytest.raises(space.SpaceError) as error:
        space.load(cases / case)
    message = str(error.value)
    assert case in message and name in message and words in message, message


def test_bounds_are_inclusive(block):
    values = lowest(block)
    for wv, accepted in ((1.0, True), (0.995, False), (10.0, True), (10.005, False)):
        values["Wv"] = wv
        if accepted:
            assert block.expand(values)["Mn4"]["w"] == wv
        else:
            with pytest.raises(space.SpaceError, match=f"Wv = {wv} um is outside its bounds"):
                block.expand(values)


def test_odd_even_count_is_refused(block):
    values = lowest(block) | {"M35": 3}
    with pytest.raises(space.SpaceError, match="M35 = 3 is odd"):
        block.expand(values)


def test_scale_multiplies_the_units(cases):
    ratio = space.load(cases / "space_scale.toml")
    devices = {"Mp1": sized.Device("Mp1", "pfet_01v8", 8.0, 1.0, 6)}
    assert ratio.expand({"KP": 3})["Mp1"]["units"] == 6
    assert ratio.values_of(devices) == {"KP": 3}
    devices["Mp1"].units = 5
    with pytest.raises(space.SpaceError, match="not a multiple of its scale 2"):
        ratio.values_of(devices)
