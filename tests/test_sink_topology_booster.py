# ---------------------------------------------------------------------------
# test_sink_topology_booster.py : booster netlist against its data
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

import study_module

ROOT   = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "studies" / "sink_topology"

# Kit devices that the booster may draw
KIT_DEVICES = {"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "res_xhigh_po"}


booster = study_module.load("sink_topology_booster", "studies/sink_topology/booster.py")


def test_committed_netlist_is_the_rendered_one():
    assert (FOLDER / "booster.spice").read_text() == booster.netlist()


@pytest.mark.parametrize("attempt", sorted(booster.ATTEMPTS))
def test_every_model_is_a_kit_device(attempt):
    strangers = {device["model"] for device in booster.devices(attempt)} - KIT_DEVICES
    assert not strangers


@pytest.mark.parametrize("attempt", sorted(booster.ATTEMPTS))
def test_every_card_names_a_kit_subcircuit_with_sizes(attempt):
    cards = [line for line in booster.netlist(attempt).splitlines() if line.startswith("X")]
    assert len(cards) == len(booster.devices(attempt))
    for card in cards:
        fields = card.split()
        assert fields[-3].startswith("sky130_fd_pr__")
        assert fields[-2].startswith("w=") and fields[-1].startswith("l=")
        assert not any(field.startswith("m=") for field in fields)


@pytest.mark.parametrize("attempt", sorted(booster.ATTEMPTS))
def test_only_resistors_lack_a_gate(attempt):
    for device in booster.devices(attempt):
        assert (device["gate"] is None) == device["model"].startswith("res_")


def test_names_are_unique_and_ports_are_used():
    plan = booster.devices()
    assert len({device["name"] for device in plan}) == len(plan)
    nodes = {device[key] for device in plan for key in ("drain", "gate", "source", "body")}
    assert set(booster.PORTS) <= nodes
