#!/usr/bin/env python3
"""Writes the nodeset lists of the loop and rejection benches from the nets of the cells."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("benches/loop.sp", "benches/loop_release.sp", "benches/psrr.sp")
GROUND = {"0", "gnd"}
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "s": 4, "d": 2}
LINE_WIDTH = 100

# GENERATED BLOCKS
# Each pattern matches one whole block of the deck, continuation lines included.
PARAM_BLOCK = re.compile(r"^\.param ns1=.*?(?=^(?!\+))", re.M | re.S)
NODESET_BLOCK = re.compile(r"^\.nodeset v\(.*?(?=^(?!\+))", re.M | re.S)
NETS_BLOCK = re.compile(r"^set nets = \( (?!\$nets).*?(?=^(?!set nets = \( \$nets))", re.M | re.S)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and control sections dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            control = True
        if control:
            control = not stripped.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits of the given netlists as {name: (ports, cards)}, and the top-level cards."""
    subcircuits, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = (tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f".ends without .subckt: {line}")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif not keyword.startswith("."):
                (top if current is None else current[2]).append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def card_nodes(tokens, subcircuits):
    """The nets of one card and, for an instance of a known subcircuit, its name."""
    name = tokens[0].lower()
    if name[0] == "x":
        words = [t.lower() for t in tokens[1:] if "=" not in t]
        if not words:
            raise NetlistError(f"instance without a subcircuit: {' '.join(tokens)}")
        target = words[-1]
        return words[:-1], target if target in subcircuits else None
    if name[0] in ELEMENT_NODES:
        return [t.lower() for t in tokens[1:1 + ELEMENT_NODES[name[0]]]], None
    return [t.lower() for t in tokens[1:3]], None


def nets(cards, subcircuits, prefix="", mapping=None):
    """Every net below cards in order of first use, named as ngspice names it after flattening."""
    mapping = mapping or {}
    found = []

    def add(name):
        if name not in GROUND and name not in found:
            found.append(name)

    for tokens in cards:
        nodes, target = card_nodes(tokens, subcircuits)
        names = [node if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
        for name in names:
            add(name)
        if target is not None:
            ports, inner = subcircuits[target]
            if len(ports) != len(names):
                raise NetlistError(f"{tokens[0]} has {len(names)} nodes for the {len(ports)} ports of {target}")
            child = prefix + tokens[0].lower() + "."
            for name in nets(inner, subcircuits, child, dict(zip(ports, names))):
                add(name)
    return found


def wrap(first, items, continuation, closing=""):
    lines, line = [], first
    for item in items:
        if len(line) + len(item) + 1 > LINE_WIDTH and line not in (first, continuation):
            lines.append(line.rstrip())
            line = continuation
        line += item + " "
    lines.append((line.rstrip() + closing))
    return "\n".join(lines) + "\n"


def blocks(names):
    parameters = wrap(".param ", [f"ns{i}=0" for i in range(1, len(names) + 1)], "+")
    nodesets = wrap(".nodeset ", [f"v({name})={{ns{i}}}" for i, name in enumerate(names, 1)], "+")
    groups, group = [], []
    for name in names:
        group.append(name)
        if len(" ".join(group)) > 70:
            groups.append(group)
            group = []
    if group:
        groups.append(group)
    net_lines = [f"set nets = ( {' '.join(groups[0])} )"]
    net_lines += [f"set nets = ( $nets {' '.join(group)} )" for group in groups[1:]]
    return parameters, nodesets, "\n".join(net_lines) + "\n"


def rewrite(deck_text, cell_texts):
    title, _, body = deck_text.partition("\n")
    subcircuits, top = parse(cell_texts + [body])
    names = nets(top, subcircuits)
    parameters, nodesets, net_lines = blocks(names)
    text = deck_text
    for pattern, block in ((PARAM_BLOCK, parameters), (NODESET_BLOCK, nodesets), (NETS_BLOCK, net_lines)):
        if len(pattern.findall(text)) != 1:
            raise NetlistError(f"the deck has no single block for {pattern.pattern[:20]}")
        text = pattern.sub(lambda _: block, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a deck's lists differ from the cells")
    arguments = parser.parse_args(argv)
    cell_texts = [path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))]
    stale = []
    try:
        for deck in DECKS:
            path = ROOT / deck
            text = path.read_text()
            new = rewrite(text, cell_texts)
            if new != text:
                stale.append(deck)
                if not arguments.check:
                    path.write_text(new)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.check and stale:
        print(f"error: stale nodeset lists in {', '.join(stale)}; run scripts/nodesets.py", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
