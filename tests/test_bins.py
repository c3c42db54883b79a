import pytest

from lamps.design import sized
from lamps.layout import bins, ring
from readback import gate_area, read_gates


@pytest.fixture
def devices(root):
    return sized.load(root / "circuits" / "mos_bins" / "sized.toml")


@pytest.mark.parametrize("name", sorted(bins.CELLS))
def test_each_test_row_draws_its_gate_area(devices, name, tmp_path):
    path = tmp_path / f"{name}.gds"
    _, _, row = bins.write(devices, name, path)
    _, top, gates = read_gates(path)
    area = gate_area(gates, row)
    model = bins.CELLS[name][0]
    drawn = [key for key in devices if devices[key].model == model]
    assert drawn
    for key in drawn:
        d = devices[key]
        assert area[key] == pytest.approx(d.w * d.l * d.fingers * d.units, rel=0.01)
    assert ring.is_closed(top)


def test_a_design_without_pfets_fails(cases):
    with pytest.raises(ValueError, match="no pfet_01v8 device"):
        bins.build(sized.load(cases / "sized_only_mn7.toml"), "mos_bins_pfet")
