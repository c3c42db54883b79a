import pytest

from lamps.layout.mos import SizeError, check_size, draw_mos
from lamps.layout.tech import new_layout


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.42, 20.0), (100.0, 1.0)])
def test_sizes_at_the_bin_edges_are_drawn(w, l):
    layout = new_layout()
    unit = draw_mos(layout, "unit", "nfet_01v8", w, l)
    assert unit.w == w and unit.l == l


@pytest.mark.parametrize(
    "w, l, words",
    [
        (0.415, 1.0, "below the model bins"),
        (1.0, 0.145, "outside the model bins"),
        (1.0, 20.005, "outside the model bins"),
        (1.0, 1.002, "off the 5 nm grid"),
    ],
)
def test_sizes_past_the_bins_are_refused(w, l, words):
    with pytest.raises(SizeError, match=words):
        draw_mos(new_layout(), "unit", "nfet_01v8", w, l)


def test_unknown_model_and_bad_fingers_are_refused():
    with pytest.raises(SizeError, match="unknown model"):
        check_size("nokit_nfet", 1.0, 1.0)
    with pytest.raises(SizeError, match="whole number"):
        check_size("pfet_01v8", 1.0, 1.0, fingers=0)


def test_fingers_alternate_source_and_drain():
    unit = draw_mos(new_layout(), "unit", "pfet_01v8", 1.0, 0.5, fingers=3)
    assert [column.terminal for column in unit.columns] == ["S", "D", "S", "D"]
    assert len(unit.gates) == 3
    lefts = [left for left, _ in unit.gates]
    assert lefts == sorted(lefts)
