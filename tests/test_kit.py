import re
import shutil

import pytest

from lamps.fitness import pool
from lamps.spice import deck, kit
from lamps.spice.kit import KitError


@pytest.fixture(scope="module")
def tt():
    return kit.Kit(deck.models()).section("tt")


def cut_name(section, model, w, l):
    cut = kit.Cut(section)
    line = cut.netlist(f"XM1 d g s b sky130_fd_pr__{model} w={w} l={l} m=1 mult=1\n")
    return line.split()[5], cut


# Bins of the kit at W of 7 um and more: 3 holds L from 2 to 4 um, 4 from 1 to 2 um, 1 from 8 to
# 20.2 um. Bin 12 holds W from 5 to 7 um at L from 1 to 2 um, bin 32 W from 1 to 3 um and bin 40
# W from 0.55 to 1 um at L from 0.15 to 0.18 um. Sizes lie on a 5 nm grid.
@pytest.mark.parametrize("model, stem", [("nfet_01v8", "nshort_model"), ("pfet_01v8", "pshort_model")])
@pytest.mark.parametrize("w, l, bins", [
    (8, 2.0, [3, 4]),
    (8, 1.995, [4]),
    (8, 2.005, [3]),
    (7, 1.5, [4, 12]),
    (6.995, 1.5, [12]),
    (7.005, 1.5, [4]),
    (1, 0.15, [32, 40]),
    (8, 20.2, [1]),
])
def test_instance_takes_the_bins_its_size_falls_in(tt, model, stem, w, l, bins):
    name, cut = cut_name(tt, model, w, l)
    assert name == f"sky130_fd_pr__{model}__" + "_".join(map(str, bins))
    text = cut.models()
    assert re.findall(r"^\.model (\S+)", text, re.MULTILINE) == [f"{stem}.{number}" for number in bins]
    assert re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE)
    assert text.rstrip().endswith(f".ends {name}")


@pytest.mark.parametrize("w, l", [(8, 0.145), (8, 20.205), (0.415, 1)])
def test_size_outside_every_bin_is_refused(tt, w, l):
    with pytest.raises(KitError, match="which no bin of sky130_fd_pr__nfet_01v8 holds"):
        cut_name(tt, "nfet_01v8", w, l)


def test_instances_of_one_bin_share_a_subcircuit(tt):
    cut = kit.Cut(tt)
    text = cut.netlist(
        "XDUT VDD 0 VREF IBIAS ueno_vref\n"
        "XM1 a b c d sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2\n"
        "XM2 a b c d sky130_fd_pr__nfet_01v8 W=2 L=8 m=1 mult=1\n"
        "XM3 a b c d sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 mult=1\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1\n"
    )
    lines = text.splitlines()
    assert lines[0] == "XDUT VDD 0 VREF IBIAS ueno_vref"
    assert lines[1].split()[5] == lines[2].split()[5] == "sky130_fd_pr__nfet_01v8__25_26"
    assert lines[3].split()[5] == "sky130_fd_pr__pfet_01v8__25_26"
    assert lines[4].split()[3] == "sky130_fd_pr__cap_mim_m3_1"
    models = cut.models()
    assert len(re.findall(r"^\.subckt", models, re.MULTILINE)) == 3
    assert len(re.findall(r"^\.model", models, re.MULTILINE)) == 4


def test_corner_takes_its_parameters_and_leaves_the_discrete_models_out(tt, root):
    models = kit.Cut(tt).models()
    assert ".param corner_factor=1" in models
    includes = re.findall(r"^\.include (\S+)", models, re.MULTILINE)
    assert [include.rsplit("/", 1)[1] for include in includes] == [
        "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
    ]


@pytest.mark.parametrize("line, words", [
    ("XM1 a b c d sky130_fd_pr__nfet_01v8 w={wn} l=8", "'{wn}' is not a number"),
    ("XM1 a b c d sky130_fd_pr__nfet_01v8 w=2 m=1", "gives no l"),
    ("XM1 a b c d sky130_fd_pr__nfet_nokit w=2 l=8", "do not define"),
])
def test_instance_that_cannot_be_binned_is_refused(tt, line, words):
    with pytest.raises(KitError, match=re.escape(words)):
        kit.Cut(tt).netlist(line)


# A library of the kit's form from tests/cases, with a chosen file of models

def library(folder, cases, models="kit_models.spice"):
    (folder / "continuous").mkdir(parents=True)
    shutil.copyfile(cases / "kit_library.spice", folder / "sky130.lib.spice")
    shutil.copyfile(cases / "kit_parameters.spice", folder / "continuous" / "parameters_test.spice")
    if models:
        shutil.copyfile(cases / models, folder / "continuous" / "models_test.spice")
    return folder / "sky130.lib.spice"


def test_small_library_is_read(tmp_path, cases):
    section = kit.Kit(library(tmp_path, cases)).section("tt")
    assert section.lines == [".param corner_factor=1", f".include {tmp_path}/continuous/parameters_test.spice"]
    assert sorted(section.primitives) == ["test_cap", "test_fet"]
    assert [found.number for found in section.primitives["test_fet"].bins.values()] == [1, 2]
    assert section.primitives["test_cap"].bins == {}


@pytest.mark.parametrize("l, name", [(2, "test_fet__1_2"), (1.995, "test_fet__1"), (2.005, "test_fet__2")])
def test_small_library_is_cut(tmp_path, cases, l, name):
    cut = kit.Cut(kit.Kit(library(tmp_path, cases)).section("tt"))
    assert cut.netlist(f"XM1 d g s b test_fet w=5 l={l}\n").split()[5] == name


@pytest.mark.parametrize("models, words", [
    (None, "no model file"),
    ("kit_models_no_ends.spice", "which has no .ends before it"),
    ("kit_models_no_wmax.spice", "test_model.2 is a bin of test_model without wmax"),
    ("kit_models_bad_range.spice", "'1,5E-6' is not a number"),
])
def test_missing_or_garbled_model_file_is_refused(tmp_path, cases, models, words):
    with pytest.raises(KitError, match=re.escape(words)):
        kit.Kit(library(tmp_path, cases, models)).section("tt")


def test_missing_library_or_corner_is_refused(tmp_path, cases):
    with pytest.raises(KitError, match="no model library"):
        kit.Kit(tmp_path / "sky130.lib.spice")
    with pytest.raises(KitError, match="no section ss"):
        kit.Kit(library(tmp_path, cases)).section("ss")


def kit_root(folder, cases, models):
    library(folder / "sky130A" / "libs.tech" / "combined", cases, models)
    return folder


@pytest.mark.parametrize("models, error, words", [
    (None, KitError, "no model file"),
    ("kit_models_no_wmax.spice", KitError, "without wmax"),
])
def test_fitness_refuses_a_kit_it_cannot_read_before_any_session(root, tmp_path, cases, monkeypatch, models, error, words):
    monkeypatch.setenv("PDK_ROOT", str(kit_root(tmp_path / "pdk", cases, models)))
    with pytest.raises(error, match=words):
        pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], 1, tmp_path / "run")
    assert not (tmp_path / "run" / "worker0").exists()


def test_fitness_refuses_a_missing_kit(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(deck.DeckError, match="no model library"):
        pool.Fitness(root / "circuits" / "ueno_vref", ["tt"], 1, tmp_path / "run")
