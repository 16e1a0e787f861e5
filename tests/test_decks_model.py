"""The model bench's decks: decks() writes every deck main() runs, those after an earlier run at nominal values."""

import re

import pytest

from sulvo import decks
from sulvo.characterise import dco

KEYS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED", "SIGNOFF_DIR",
        "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_model_decks_cover_the_run(corner, tmp_path, monkeypatch):
    for key in KEYS:
        monkeypatch.setenv(key, "unset")
    decks.main("model", corner, tmp_path)
    found = {p.stem: p.read_text() for p in tmp_path.glob("*.sp")}
    fixed = {"dco_warm", "dco_ladder_1", "dco_ladder_2", "detector_coarse", "detector_fine", "dtc_codes", "isf_warm",
             "isf_kick_base", "isf_kick_4fc", "isf_kick_8fc", "ring_noise", "retime", "ref_noise_edges",
             "fb_noise_edges"}
    assert fixed <= set(found)
    assert any(name.startswith("dco_dense_") for name in found)
    for name, text in found.items():
        assert text.startswith(f"* {name} at corner {corner}\n") and text.endswith("\n.end\n")
        assert not re.search(r"@\w+@", text), f"{name}: a field left unfilled"
        assert re.search(r"(?m)^\.?(tran|dc|noise) ", text), f"{name}: no analysis"
    # a run after the DCO's warm start says it is nominal and holds no .ic lines; the warm run writes its state
    for name in found:
        if name.startswith(("dco_ladder_", "dco_dense_", "isf_kick_")):
            assert "nominal, not from" in found[name] and ".ic v(" not in found[name]
    assert "write dco_warm.raw" in found["dco_warm"] and f".tran {dco.WARM_STEP:.3g} " in found["dco_warm"]
    assert "nominal, not from a coarse pass" in found["detector_fine"]
