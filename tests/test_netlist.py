import re
import subprocess
import sys

import jinja2
import pytest

from lamps.design import netlist, sized
from lamps.layout import stack

TEMPLATE = "circuits/ueno_vref/stack.sp.j2"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_parallel_count_carries_an_equal_mult(root, sized_path):
    text = netlist.render(root / TEMPLATE, sized_path)
    devices = sized.load(sized_path)
    lines = instances(text)
    assert [line[0][1:] for line in lines] == list(stack.DEVICES)
    for line in lines:
        params = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in line[6:])
        assert params["m"] == params["mult"] == str(devices[line[0][1:]].units)


def test_ports_follow_the_layout(root, sized_path):
    text = netlist.render(root / TEMPLATE, sized_path)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(stack.PORTS)


def test_a_design_without_mn3_fails(root, cases):
    with pytest.raises(jinja2.UndefinedError, match="Mn3"):
        netlist.render(root / TEMPLATE, cases / "sized_only_mn7.toml")


def test_size_of_a_fingered_unit():
    device = sized.Device("M", "pfet_01v8", 1.5, 0.5, units=4, fingers=2)
    assert netlist.size(device) == "w=3 l=0.5 nf=2 m=4 mult=4"


def test_command_line_names_the_missing_device(root, cases, tmp_path):
    output = tmp_path / "stack.spice"
    result = subprocess.run(
        [sys.executable, "-m", "lamps", "netlist", TEMPLATE, str(cases / "sized_only_mn7.toml"), str(output)],
        cwd=root, capture_output=True, text=True,
    )
    assert result.returncode == 2 and "Mn3" in result.stderr
    assert not output.exists()


BLOCK = "circuits/ueno_vref/block.sp.j2"


def test_block_repeats_series_units_and_pairs_m_with_mult(root, sized_path):
    text = netlist.render(root / BLOCK, sized_path)
    devices = sized.load(sized_path)
    lines = instances(text)
    for name, device in devices.items():
        units = [line for line in lines if re.fullmatch(rf"X{name}(_\d+)?", line[0])]
        assert len(units) == device.stack, name
    for line in lines:
        params = dict(re.match(r"(\w+)=(\S+)", word).groups() for word in line if "=" in word)
        assert params["m"] == params["mult"]


def test_parametric_block_refers_to_its_own_defaults(root, sized_path):
    text = netlist.render(root / BLOCK, sized_path, parameters=True)
    header = " ".join(line[2:] for line in text.splitlines() if line.startswith("+ "))
    defaults = dict(word.split("=") for word in header.split())
    assert defaults["mn7_w"] == "1.6" and defaults["mr1_units"] == "1"
    line = next(line for line in instances(text) if line[0] == "XMR1_2")
    assert line[6:] == ["w={mr1_w}", "l={mr1_l}", "m={mr1_units}", "mult={mr1_units}"]
