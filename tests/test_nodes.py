# ============================================================================
# test_nodes.py             Counter seed nodes against the netlists
# ============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

from filca import deck, nodes

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"


def drawn_nets():
    """Nets of the drawn front as its script flattens the schematic, which are the extracted netlist's names."""
    spec = importlib.util.spec_from_file_location("draw_counter_front", ROOT / "layout" / "draw_counter_front.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    cells = script.read_subckts([SPICE / f for f in ("filca_tff.spice", "filca_dff.spice", "filca_counter_front.spice")])
    return {device[t] for device in script.flatten(cells, script.CELL) for t in "dgs"}


def nets(path, cell):
    """Ports and nets named on the device and instance lines of one subcircuit."""
    text = Path(path).read_text().lower().replace("\n+", " ")
    body = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.M | re.S).group(1)
    found = set()
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xmc":
            found.update(w for w in words[1:] if "=" not in w)
    return found


def local(name, level):
    assert name.startswith(level + "."), name
    return name[len(level) + 1:]


@pytest.mark.parametrize("bit", nodes.BITS)
def test_seed_nodes_are_counter_nets(bit):
    node = nodes.flip_flop(bit)
    if bit in nodes.FRONT_BITS:
        inner = nets(SPICE / "filca_counter_front.spice", "filca_counter_front")
        level = "xcount.xfront"
    else:
        inner = nets(SPICE / "filca_counter.spice", "filca_counter")
        level = "xcount"
    assert local(node["master"], level) in inner
    assert local(node["master_bar"], level) in inner
    ports = Path(SPICE / "filca_counter.spice").read_text().split("\n")[3].split()[2:]
    assert node["q"] in ports and node["qb"] in ports


@pytest.mark.parametrize("bit", nodes.FRONT_BITS)
def test_seed_nodes_survive_extraction(bit):
    inner = drawn_nets()
    node = nodes.flip_flop(bit)
    assert local(node["master"], "xcount.xfront") in inner
    assert local(node["master_bar"], "xcount.xfront") in inner


def test_seed_line():
    line = nodes.seed(6, 1, 0, 1.8)
    assert line == ".ic v(xcount.xfront.g6_master)=1.8 v(xcount.xfront.g6_master_bar)=0.0 v(g6)=0.0 v(gb6)=1.8"
    with pytest.raises(ValueError):
        nodes.flip_flop(8)


def test_missing_seed_is_found():
    log = ("Warning : IC on non-existent node - xcount.xfront.xg0.q, ignored\n"
           "   Please check line .ic v(xcount.xfront.xg0.q)=0\n"
           "Warning : IC on non-existent node - xcount.xg2.qb, ignored\n")
    assert deck.missing_seeds(log) == ["xcount.xfront.xg0.q", "xcount.xg2.qb"]
    assert deck.missing_seeds("Circuit: Filca start-up case\n") == []


def test_outputs_follow_the_top_instance():
    node = nodes.flip_flop(6, top="xdut.")
    assert node["q"] == "xdut.g6" and node["qb"] == "xdut.gb6"
    assert node["master"] == "xdut.xcount.xfront.g6_master"
    assert nodes.flip_flop(3, top="xdut.")["master_bar"] == "xdut.xcount.g3_master_bar"
    line = nodes.seed(2, 1, 0, 1.8, top="xdut.")
    assert "v(xdut.g2)=0" in line and "v(xdut.gb2)=1.8" in line
