"""Tests of the plot view names."""

from tusqo import plots


def netlist(extracted):
    """Sign-off netlist text with the given blocks marked as extracted and the rest as schematics."""
    lines = ["* The cells of bench plots"]
    for block in plots.BLOCKS:
        if block in extracted:
            lines.append(f"* {block}, extracted by Magic")
        lines.append(f".subckt {block} a b")
        lines.append(f".ends {block}")
    return "\n".join(lines) + "\n"


def test_every_block_extracted():
    print("view of a netlist with every block extracted")
    assert plots.view_name(netlist(plots.BLOCKS)) == "every block extracted"


def test_core_alone_is_not_every_block():
    print("view of a netlist with the core alone extracted")
    assert plots.view_name(netlist(["core"])) == "extracted core"


def test_two_blocks_named_in_order():
    print("view of a netlist with th and bias extracted, listed in either order")
    assert plots.view_name(netlist(["th", "bias"])) == "extracted bias, th"
    assert plots.view_name(netlist(["bias", "th"])) == "extracted bias, th"


def test_schematic_netlist():
    print("view of a netlist with no extracted block")
    assert plots.view_name(netlist([])) == "schematic"
