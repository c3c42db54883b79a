import tomllib

import pytest

from lamps.design import sized, space
from lamps.layout import stack
from lamps.design.area import OVERHEAD, AreaError, device_area_um2, footprint_um2, unit_extent
from lamps.layout.mos import draw_mos
from lamps.layout.tech import new_layout

SPACE = "circuits/ueno_vref/space.toml"
LIMITS = "signoff/ueno_vref.limits.toml"


def nfet(w=2.0, l=1.0, units=2, stack=1):
    return {"model": "nfet_01v8", "w": w, "l": l, "units": units, "stack": stack}


def pfet(w=1.0, l=0.5, units=1, stack=3):
    return {"model": "pfet_01v8", "w": w, "l": l, "units": units, "stack": stack}


def mim(w=25.0, l=25.0, units=1, stack=1):
    return {"model": "cap_mim_m3_1", "w": w, "l": l, "units": units, "stack": stack}


@pytest.fixture
def area_limit(root):
    rows = [row for row in tomllib.loads((root / LIMITS).read_text())["spec"] if row["name"] == "area"]
    assert len(rows) == 1, f"{LIMITS} holds {len(rows)} area rows"
    return rows[0]["max"]


@pytest.fixture
def block(root):
    return space.load(root / SPACE)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("w, l", [(0.42, 0.15), (1.0, 0.5), (1.6, 6.0), (8.0, 6.0), (20.0, 1.0), (0.5, 20.0)])
def test_unit_extent_is_the_drawn_box(model, w, l):
    layout = new_layout()
    box = draw_mos(layout, "unit", model, w, l).cell.bbox()
    width, height = unit_extent(model, w, l)
    assert width == pytest.approx(box.width() * layout.dbu, rel=0.01)
    assert height == pytest.approx(box.height() * layout.dbu, rel=0.01)


def test_two_devices_by_hand():
    # nfet unit of 2/1 is (1 + 2 x 0.29 + 2 x 0.125) by (0.13 + 2 + 0.19 + 0.27) um, two of them,
    # pfet unit of 1/0.5 is (0.5 + 2 x 0.29 + 2 x 0.18) by (0.18 + 1 + 0.235 + 0.27) um, a stack of three
    expected = OVERHEAD * (2 * 1.83 * 2.59 + 3 * 1.44 * 1.685)
    assert footprint_um2({"A": nfet(), "B": pfet()}) == pytest.approx(expected, rel=1e-9)


def test_more_units_give_more_area():
    areas = [footprint_um2({"A": nfet(units=units), "B": pfet()}) for units in (1, 2, 3, 4)]
    assert areas == sorted(areas) and len(set(areas)) == 4
    assert areas[3] - areas[2] == pytest.approx(areas[1] - areas[0])

    stacked = [footprint_um2({"A": nfet(), "B": pfet(stack=count)}) for count in (1, 2, 3)]
    assert stacked == sorted(stacked) and len(set(stacked)) == 3


def test_capacitor_counts():
    devices = {"A": nfet(), "B": pfet()}
    alone = footprint_um2(devices)
    plate = OVERHEAD * 25.28 * 25.28
    assert footprint_um2(devices | {"Cc": mim()}) == pytest.approx(alone + plate)
    assert footprint_um2(devices | {"Cc": mim(units=2)}) == pytest.approx(alone + 2 * plate)
    assert footprint_um2({"Cc": mim(w=30.0)}) > footprint_um2({"Cc": mim(w=25.0)})


def test_overhead_covers_the_stack_cell(sized_path):
    devices = sized.load(sized_path, stack.DEVICES)
    layout, cell, _ = stack.build(devices)
    box = cell.bbox()
    drawn = box.width() * box.height() * layout.dbu**2
    entries = {
        name: {"model": d.model, "w": d.w, "l": d.l, "units": d.units, "stack": d.stack}
        for name, d in devices.items() if name in stack.DEVICES
    }
    modelled = footprint_um2(entries)
    assert drawn <= modelled <= 1.02 * drawn, f"drawn {drawn:.0f} um2, modelled {modelled:.0f} um2"


@pytest.mark.parametrize("field", ["model", "w", "l", "units", "stack"])
def test_missing_field_is_refused(field):
    entry = nfet()
    del entry[field]
    with pytest.raises(AreaError, match=f"device A lacks {field}"):
        footprint_um2({"A": entry, "B": pfet()})


@pytest.mark.parametrize(
    "entry, words",
    [
        (nfet() | {"model": "nokit_nfet"}, "unknown model 'nokit_nfet'"),
        (nfet() | {"fingers": 2}, "unknown keys fingers"),
        (nfet(units=0), "units = 0 is not a count"),
        (nfet(stack=0), "stack = 0 is not a count"),
        (nfet(units=2.0), "units = 2.0 is not a count"),
        (nfet(w="2.0"), "w = '2.0' is not a length"),
        (nfet(w=True), "w = True is not a length"),
        (nfet(l=-1.0), "l = -1.0 is not a length"),
        (nfet(w=0.415), "below the model bins"),
        (nfet(l=20.005), "outside the model bins"),
        (nfet(l=1.002), "off the 5 nm grid"),
        (mim(w=0.995), "below the least side"),
        (mim(stack=2), "nor a series stack"),
        ([2.0, 1.0], "is not a table of sizes"),
    ],
)
def test_garbled_device_is_refused(entry, words):
    with pytest.raises(AreaError, match=words):
        footprint_um2({"A": entry})


@pytest.mark.parametrize("devices", [{}, None, [nfet()]])
def test_no_devices_is_refused(devices):
    with pytest.raises(AreaError, match="no devices"):
        footprint_um2(devices)


def test_device_area_leaves_out_the_overhead():
    assert device_area_um2("A", nfet()) == pytest.approx(2 * 1.83 * 2.59)


def test_hand_design_fits_the_area_row(block, sized_path, area_limit):
    values = block.values_of(sized.load(sized_path))
    assert footprint_um2(block.expand(values)) <= area_limit


def test_largest_candidate_fits_the_area_row(block, area_limit):
    largest = {name: variable.high for name, variable in block.variables.items()}
    area = footprint_um2(block.expand(largest))
    assert area <= area_limit, f"every variable at its upper bound gives {area:.0f} um2"
