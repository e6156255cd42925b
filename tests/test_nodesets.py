import pytest
from script_module import load_script

nodesets, SCRIPT = load_script("nodesets")

CELLS = """.subckt inner A B
r1 A MID 1k
xm MID B VSS VSS sg13_hv_nmos w=1u l=1u
.ends inner
.subckt outer IN OUT
xa IN NODE inner
xb NODE OUT inner
c1 OUT 0 1p
.ends outer
"""

DECK = """Title line of a bench
.include ../cells/ldo.sp
vsup vin 0 1.8
xdut vin vout outer
.param ns1=0 ns2=0
.nodeset v(old)={ns1} v(older)={ns2}
.control
set nets = ( old older )
tran 1n 1u
.endc
.end
"""


def test_nets_follow_the_hierarchy_as_ngspice_names_them():
    subcircuits, top = nodesets.parse([CELLS, DECK.partition("\n")[2]])
    assert nodesets.nets(top, subcircuits) == [
        "vin", "vout", "xdut.node", "xdut.xa.mid", "xdut.xa.vss", "xdut.xb.mid", "xdut.xb.vss"]


def test_rewrite_replaces_every_list_and_leaves_the_rest():
    text = nodesets.rewrite(DECK, [CELLS])
    assert ".nodeset v(vin)={ns1} v(vout)={ns2} v(xdut.node)={ns3}" in text
    assert ".param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0\n" in text
    assert "set nets = ( vin vout xdut.node xdut.xa.mid xdut.xa.vss xdut.xb.mid xdut.xb.vss )\n" in text
    assert "old" not in text
    assert text.startswith("Title line of a bench\n") and "tran 1n 1u" in text


def test_long_lists_continue_on_plus_lines_and_repeated_set_lines():
    names = [f"xdut.net{i}" for i in range(40)]
    parameters, nodeset, net_lines = nodesets.blocks(names)
    assert all(len(line) <= nodesets.LINE_WIDTH for line in (parameters + nodeset).splitlines())
    assert parameters.count("\n+") >= 2 and nodeset.count("\n+") >= 5
    assert net_lines.splitlines()[1].startswith("set nets = ( $nets ")
    rebuilt = " ".join(line.split("( ", 1)[1].rstrip(" )").replace("$nets ", "") for line in net_lines.splitlines())
    assert rebuilt.split() == names


def test_an_instance_with_the_wrong_node_count_fails():
    with pytest.raises(nodesets.NetlistError, match="has 1 nodes for the 2 ports of outer"):
        nodesets.rewrite(DECK.replace("xdut vin vout outer", "xdut vin outer"), [CELLS])


def test_a_deck_without_its_nodeset_block_fails():
    with pytest.raises(nodesets.NetlistError, match="no single block"):
        nodesets.rewrite(DECK.replace(".nodeset v(old)={ns1} v(older)={ns2}\n", ""), [CELLS])


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(nodesets.NetlistError, match="has no .ends"):
        nodesets.parse([CELLS.replace(".ends outer\n", "")])


def test_the_benches_follow_the_cells():
    assert nodesets.main(["--check"]) == 0
