"""Comparator deck tests"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = [ROOT / "bench/comp_noise.sp", ROOT / "bench/comp_energy.sp"]
LABELLED = {"dip", "din", "tail", "lp", "ln"}
PORTS = 8


def code(path):
    """Deck lines without comments, continuation lines joined."""
    lines = [line.split(" $ ")[0] for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("*")]
    return "\n".join(lines).replace("\n+", " ")


def comparator_instances(text):
    return {words[0]: words[1:-1] for words in (line.split() for line in text.splitlines())
            if words[-1] == "rimsar_comparator" and words[0].lower().startswith("x")}


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_the_deck_names_only_the_comparator_cell(deck):
    text = code(deck)
    assert "rimsar_preamp" not in text and "rimsar_latch" not in text
    instances = comparator_instances(text)
    print(deck.stem, sorted(instances))
    assert instances and all(len(nodes) == PORTS for nodes in instances.values())


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_the_deck_reaches_inside_the_comparator_only_at_labelled_nets(deck):
    text = code(deck)
    instances = comparator_instances(text)
    inside = re.findall(r"(?<![\w.])(x\w+)\.([\w.]+)", text, re.IGNORECASE)
    inside = [(instance, net) for instance, net in inside if instance in instances]
    print(deck.stem, sorted(set(inside)))
    assert inside
    assert {net for _, net in inside} <= LABELLED


@pytest.mark.parametrize("script", ["comp_bench.py", "comp_mismatch.py", "comp_memory.py"])
def test_the_scripts_reach_inside_the_comparator_only_at_labelled_nets(script):
    text = (ROOT / "scripts" / script).read_text()
    used = set(re.findall(r"xcmp\.(\w+)", text))
    print(script, sorted(used))
    assert used <= LABELLED
    assert "rimsar_preamp" not in text and "rimsar_latch" not in text


def test_the_comparator_has_its_own_supply_in_the_energy_deck():
    text = code(ROOT / "bench/comp_energy.sp")
    nodes = comparator_instances(text)["xcmp"]
    supply = nodes[6]
    sources = re.findall(rf"(?m)^(v\w+) {supply} 0 ", text)
    print("comparator supply", supply, sources)
    assert sources == ["vcmp"]
    others = [line for line in text.splitlines() if re.search(rf"\s{supply}(\s|$)", line)]
    assert len(others) == 2


def test_the_reference_drivers_have_their_clock_gate_idle():
    text = code(ROOT / "bench/comp_energy.sp")
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.split()[-1:] == ["rimsar_drivers"]}
    clocked, reference = lines["xdrv"], lines["xdrv_ref"]
    assert len(clocked) == len(reference)
    assert clocked[4] == "cmp_en" and clocked[32] == "clk"
    assert reference[4] == "0" and reference[32] == "0"
    assert clocked[-3] == "vdda_cg" and reference[-3] == "vdda_ref"
