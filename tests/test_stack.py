import dataclasses

import klayout.db as db
import pytest

from lamps.design import sized
from lamps.layout import ring, stack
from lamps.layout.array import DUMMY
from lamps.layout.tech import LAYERS, MAX_L, MIN_L, MIN_W
from readback import gate_area, read_gates


@pytest.fixture
def devices(sized_path):
    return sized.load(sized_path, stack.DEVICES)


def stack_area(devices, tmp_path):
    path = tmp_path / "stack.gds"
    _, _, row = stack.write(devices, path)
    _, _, gates = read_gates(path)
    return gate_area(gates, row)


def test_drawn_gate_area_is_w_l_units(devices, tmp_path):
    area = stack_area(devices, tmp_path)
    for name in stack.DEVICES:
        d = devices[name]
        assert area[name] == pytest.approx(d.w * d.l * d.units * d.fingers, rel=0.01)
    assert DUMMY in area


def test_halved_mn4_draws_half_the_area(devices, tmp_path):
    half = dict(devices)
    half["Mn4"] = dataclasses.replace(devices["Mn4"], w=devices["Mn4"].w / 2)
    full = stack_area(devices, tmp_path)
    assert stack_area(half, tmp_path)["Mn4"] == pytest.approx(full["Mn4"] / 2, rel=0.01)


def test_every_gate_is_in_the_model_bins(devices, tmp_path):
    path = tmp_path / "stack.gds"
    stack.write(devices, path)
    _, _, gates = read_gates(path)
    assert gates
    for _, w, l in gates:
        assert MIN_L <= l <= MAX_L and w >= MIN_W


def test_row_is_point_symmetric_with_dummies(devices):
    _, _, row = stack.build(devices)
    order = [p.device for p in row.placements]
    assert order[0] == order[-1] == DUMMY
    assert order == order[::-1]
    for name in stack.DEVICES:
        assert order.count(name) == devices[name].units


def test_interdigitate_refuses_odd_counts():
    with pytest.raises(ValueError, match="even count"):
        stack.interdigitate({"Mn3": 3, "Mn7": 1}, "Mn7")
    with pytest.raises(ValueError, match="odd number"):
        stack.interdigitate({"Mn3": 2, "Mn7": 2}, "Mn7")


def test_ports_are_labelled_in_the_top_cell(devices, tmp_path):
    path = tmp_path / "stack.gds"
    stack.write(devices, path)
    layout, top, _ = read_gates(path)
    labels = set()
    for layer in ("met1_label", "met2_label"):
        for shape in top.shapes(layout.layer(*LAYERS[layer])).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(stack.PORTS)


def test_devices_lie_inside_a_closed_ring(devices):
    layout, top, _ = stack.build(devices)
    assert ring.is_closed(top)
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    assert not diff.is_empty()
    assert (diff - ring.inside(top)).is_empty()
