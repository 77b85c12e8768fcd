"""The clkgen bench must watch every net of the clock generator."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = {"clk", "vdd", "vss"}


def subcircuits(text):
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            cells[name]["instances"].append((keyword, nodes[:-1], nodes[-1]))
    return cells


def inner_nets(cells, name):
    ports = set(cells[name]["ports"])
    nets = []
    for _, nodes, _ in cells[name]["instances"]:
        nets += [node for node in nodes if node not in ports and node not in nets]
    return nets


def expected_nodes(text):
    cells = subcircuits(text)
    top = cells["alp_clkgen"]
    nodes = {port for port in top["ports"] if port not in INPUTS}
    nodes |= {"xclkgen." + net for net in inner_nets(cells, "alp_clkgen")}
    for instance, _, cell in top["instances"]:
        if cell in cells:
            nodes |= {f"xclkgen.{instance}.{net}" for net in inner_nets(cells, cell)}
    return nodes


def watched_nodes(deck):
    match = re.search(r"^set nodes = \((.*?)\)", deck, re.M | re.S)
    assert match, "the clkgen deck has no 'set nodes' list"
    return set(match.group(1).replace("\n+", " ").split())


def test_every_net_is_watched():
    expected = expected_nodes((ROOT / "spice" / "alp_clkgen.spice").read_text())
    watched = watched_nodes((ROOT / "benches" / "clkgen.sp").read_text())
    assert expected - watched == set(), "nets of alp_clkgen missing from the bench"
    assert watched - expected == set(), "bench watches nets that alp_clkgen does not have"


def test_a_dropped_net_is_seen():
    deck = re.sub(r"\bxclkgen\.gap1a\b", "", (ROOT / "benches" / "clkgen.sp").read_text(), count=1)
    expected = expected_nodes((ROOT / "spice" / "alp_clkgen.spice").read_text())
    assert "xclkgen.gap1a" in expected - watched_nodes(deck)


def test_a_new_gate_is_seen():
    text = (ROOT / "spice" / "alp_clkgen.spice").read_text()
    text = text.replace(".ends alp_clkgen", "Xextra p1 spare1 spare2 vdd vss alp_clk_nand2\n.ends alp_clkgen")
    missing = expected_nodes(text) - watched_nodes((ROOT / "benches" / "clkgen.sp").read_text())
    assert missing == {"xclkgen.spare1", "xclkgen.spare2", "xclkgen.xextra.mid"}
