"""The model bench's decks: decks() writes every deck main() runs, those after an earlier run at nominal values."""

import re

import pytest

from sulvo import decks

KEYS = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_SEED", "SIGNOFF_DIR",
        "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_model_decks_cover_the_run(corner, tmp_path, monkeypatch):
    for key in KEYS:
        monkeypatch.setenv(key, "unset")
    decks.main("model", corner, tmp_path)
    found = {p.stem: p.read_text() for p in tmp_path.glob("*.sp")}
    fixed = {"dco_ladder", "dco_dense_lo", "dco_dense_hi", "dco_fine255", "detector_coarse", "detector_fine", "dtc_codes", "isf_warm",
             "isf_kick_base", "isf_kick_4fc", "isf_kick_8fc", "ring_noise", "retime", "ref_noise_edges",
             "fb_noise_edges"}
    assert fixed <= set(found)
    for name, text in found.items():
        assert text.startswith(f"* {name} at corner {corner}\n") and text.endswith("\n.end\n")
        assert not re.search(r"@\w+@", text), f"{name}: a field left unfilled"
        assert re.search(r"(?m)^\.?(tran|dc|noise) ", text), f"{name}: no analysis"
    # a deck after an earlier run says it is nominal; the kick runs hold no .ic lines, their warm start its state
    for name in ("dco_dense_lo", "dco_dense_hi", "dco_fine255", "isf_kick_base", "isf_kick_4fc", "isf_kick_8fc",
                 "ring_noise", "detector_fine", "ref_noise_ckref_fine", "fb_noise_ckfb_noise"):
        assert "nominal, not from" in found[name], name
    assert all(".ic v(" not in found[name] for name in found if name.startswith("isf_kick_"))
    assert "write isf_warm.raw" in found["isf_warm"] and "nominal" not in found["dco_ladder"]
    assert "nominal, not from a coarse pass" in found["detector_fine"]
