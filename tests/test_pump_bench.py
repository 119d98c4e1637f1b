"""Short tests of the pump bench's decks: the held ring, the lock deck and the gain runs."""

import re

import pytest

from benches import pump, vco
from benches.ngrun import SimulationFailed


def stages(text):
    """{stage: (inp, inn, skp, skn, outp, outn)} of the ring_stage instances in TEXT."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Xs") and words[-1] == "ring_stage":
            found[words[0]] = tuple(words[5:11])
    return found


def test_held_ring_closes_the_loop_without_its_inversion():
    held, ring = stages(pump.held_ring()), stages(vco.RING.read_text())
    assert set(held) == set(ring) == {"Xs0", "Xs1", "Xs2", "Xs3"}
    # every stage's inputs and skewed loads take their stages' outputs straight: a latch
    assert held["Xs0"] == ("o3p", "o3n", "o2p", "o2n", "o0p", "o0n")
    assert held["Xs1"] == ("o0p", "o0n", "o3p", "o3n", "o1p", "o1n")
    assert held["Xs2"] == ring["Xs2"] and held["Xs3"] == ring["Xs3"]
    # the ring oscillates: its stage 0 takes o3 crossed
    assert ring["Xs0"][:2] == ("o3n", "o3p")
    text = pump.held_ring()
    assert ".subckt ring_held vdd vss vbn vbp " in text and ".ends ring_held" in text
    assert len(re.findall(r"(?m)^C", text)) == len(re.findall(r"(?m)^C", vco.RING.read_text())) == 10


def test_held_ring_refuses_a_ring_it_cannot_read(monkeypatch, tmp_path):
    changed = tmp_path / "ring.spice"
    changed.write_text(vco.RING.read_text().replace("o3n o3p o2n o2p o0p", "o3n o3p o2p o2n o0p"))
    monkeypatch.setattr(vco, "RING", changed)
    with pytest.raises(SimulationFailed):
        pump.held_ring()


def test_lock_deck_loads_the_v_to_i_with_the_held_ring_at_its_step():
    deck = pump.lock_deck(["* corner"], 0.7, 5, 0.4566, {"half": 0.35}, ".ic v(xvtoi.vbf)=0.357")
    assert "Xring vdd 0 vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n ring_held\n" in deck
    assert ".subckt ring_held" in deck and str(vco.RING) not in deck
    assert f".tran 1p 6.5e-08 0 {pump.LOCK_STEP} uic" in deck
    assert pump.LOCK_STEP == "2p"
    assert "v(o3p)=0.45 v(o3n)=0.05" in deck and ".ic v(xcp.half)=0.35" in deck


def test_dummy_deck_runs_at_its_step():
    deck = pump.dummy_deck(["* corner"], 0.7)
    assert re.search(rf"(?m)^\.tran 2p 5\.33e-08 0 {pump.DUMMY_STEP}$", deck)


def test_preset_deck_allows_its_operating_point_more_iterations():
    deck = pump.preset_deck(["* corner"], 0.7)
    assert re.search(r"(?m)^\.option itl1=500$", deck)
    assert deck.index(".ic v(vctrl)") < deck.index(".option itl1=500") < deck.index(".tran 0.1n 6e-07")
