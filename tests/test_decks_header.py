"""The decks that make deck-BENCH writes run in plain ngspice: the kit's models at the corner, the options, .spiceinit."""

import re

import pytest

from sulvo import decks

KEYS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED", "SIGNOFF_DIR",
        "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


@pytest.fixture
def env(monkeypatch):
    for key in KEYS:                      # decks.main sets these; monkeypatch puts them back
        monkeypatch.setenv(key, "unset")
    return monkeypatch


@pytest.mark.parametrize("corner, process, rc, temp", [("tt", "tt", None, "27"), ("ss_cold", "ss", "high", "-40"),
                                                       ("ff_hot", "ff", "low", "125")])
def test_header_has_the_kits_lib_line_at_the_corner(env, tmp_path, corner, process, rc, temp):
    decks.main("postdiv", corner, tmp_path)
    head = (tmp_path / "header.spice").read_text()
    kit = decks.kit_folder()
    lib = re.findall(r'(?m)^\.lib "(\S+)" (\S+)$', head)
    assert lib == [(str(kit / "sky130.lib.spice"), process)]
    includes = re.findall(r'(?m)^\.include "(\S+)"$', head)
    if rc is None:
        assert includes == []
    else:   # the corner's resistors and capacitors after the .lib's nominal ones, both files of each
        assert [p.rsplit("/", 1)[1] for p in includes] == [
            f"parameters_res_{rc}.spice", f"parameters_cap_{rc}.spice", f"res_{rc}__cap_{rc}.spice",
            f"res_{rc}__cap_{rc}__lin.spice"]
        assert head.index(".lib ") < head.index(".include ")
    assert re.search(rf"(?m)^\.temp {re.escape(temp)}$", head)
    assert re.search(r"(?m)^\.option seed=1 method=trap\b", head)
    deck = (tmp_path / "postdiv.sp").read_text()
    assert deck.index(f'.include "{tmp_path / "header.spice"}"') < deck.index(f'.include "{tmp_path / "cells.spice"}"')


def test_spiceinit_beside_the_decks(env, tmp_path):
    decks.main("postdiv", "tt", tmp_path)
    init = (tmp_path / ".spiceinit").read_text().splitlines()
    for line in ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"):
        assert line in init


def test_a_kit_that_is_not_there_fails(env, tmp_path):
    env.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="sky130.lib.spice"):
        decks.main("postdiv", "tt", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_no_pdk_root_fails(env, tmp_path):
    env.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        decks.main("postdiv", "tt", tmp_path)


def test_a_bench_without_decks_fails_clearly(env, tmp_path):
    with pytest.raises(SystemExit, match="reset lists no decks"):
        decks.main("reset", "tt", tmp_path)


def test_an_unknown_corner_fails(env, tmp_path):
    with pytest.raises(SystemExit, match="no corner nocorner"):
        decks.main("postdiv", "nocorner", tmp_path)
