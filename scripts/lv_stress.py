#!/usr/bin/env python3

import argparse
import os
import sys
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT = "ihp-sg13g2"

# Subcircuits defined by the kit's model libraries, taken as leaves.
KIT_DEVICES = frozenset(
    """
    bondpad cap_cmim cap_rfcmim cparasitic dantenna ddnwpsub diodevdd_2kv
    diodevdd_4kv diodevss_2kv diodevss_4kv dpantenna dpwdnw isolbox nmoscl_2
    nmoscl_4 npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t
    ntap1 pnpmpa ptap1 rhigh rparasitic rppd rsil schottky_nbl1 sg13_hv_nmos
    sg13_hv_pmos sg13_hv_svaricap sg13_lv_nmos sg13_lv_pmos
    """.split()
)

TERMINALS = ("d", "g", "s", "b")
PAIRS = [(i, j) for i in range(4) for j in range(i + 1, 4)]
GROUND = "0"
GROUND_NAMES = ("0", "gnd")

IGNORED_DIRECTIVES = frozenset(
    """
    .ac .csparam .dc .disto .four .func .ic .meas .measure .model .noise
    .nodeset .op .option .options .param .plot .print .probe .pss .pz .save
    .sens .sp .temp .tf .title .tran .width
    """.split()
)


class StressError(Exception):
    pass


class Card:
    def __init__(self, tokens, where):
        self.tokens = tokens
        self.where = where


class Instance:
    def __init__(self, name, nodes, target, where):
        self.name = name
        self.nodes = nodes
        self.target = target
        self.where = where


class Subcircuit:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.instances = []


class Device:
    def __init__(self, path, model, nodes, where):
        self.path = path
        self.model = model
        self.nodes = nodes
        self.where = where


# NETLIST TEXT

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    cut = line.find(";")
    if cut >= 0:
        line = line[:cut]
    for position, char in enumerate(line):
        if char == "$" and (position == 0 or line[position - 1].isspace()):
            following = line[position + 1:position + 2]
            if following == "" or following.isspace():
                return line[:position]
    return line


def tokenize(text, where):
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        start = position
        depth = 0
        quote = None
        while position < len(text):
            char = text[position]
            if quote:
                if char == quote:
                    quote = None
            elif char in "'\"":
                quote = char
            elif char in "{(":
                depth += 1
            elif char in "})":
                depth -= 1
                if depth < 0:
                    raise StressError(f"{where}: unbalanced '{char}'")
            elif char.isspace() and depth == 0:
                break
            position += 1
        if quote or depth:
            raise StressError(f"{where}: unbalanced quote or bracket")
        tokens.append(text[start:position])

    # join "w = 1u" into "w=1u"
    merged = []
    for token in tokens:
        if merged and (token.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += token
        else:
            merged.append(token)
    return merged


def logical_lines(path, is_top):
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        if is_top and number == 1:
            continue  # title line
        where = f"{path.name}:{number}"
        line = strip_comment(raw).strip()
        if not line:
            continue
        word = line.split()[0].lower()
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            break
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{where}: continuation line with nothing to continue")
            lines[-1][0] += " " + line[1:]
            continue
        lines.append([line, where])
    if in_control:
        raise StressError(f"{path.name}: .control without .endc")
    return lines


def kit_paths():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    return [
        root / "libs.tech" / "ngspice" / "models",
        root / "libs.ref" / "sg13g2_stdcell" / "spice",
        root / "libs.ref" / "sg13g2_io" / "spice",
    ]


def is_kit_model(path_text):
    return "libs.tech" in Path(path_text).parts


def resolve_include(name, including, run_dir):
    path = Path(name)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [run_dir / path, including.parent / path]
        candidates += [folder / path for folder in kit_paths()]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    return None


def read_cards(path, run_dir, is_top=True, open_files=()):
    cards = []
    for line, where in logical_lines(path, is_top):
        tokens = tokenize(line, where)
        word = tokens[0].lower()
        if word in (".include", ".inc"):
            if len(tokens) != 2:
                raise StressError(f"{where}: .include needs exactly one file name")
            name = tokens[1].strip("'\"")
            if is_kit_model(name):
                continue
            found = resolve_include(name, path, run_dir)
            if found is None:
                raise StressError(f"{where}: included file {name} not found")
            if is_kit_model(str(found)):
                continue
            if found.resolve() in open_files:
                raise StressError(f"{where}: {name} includes itself")
            cards += read_cards(found, run_dir, False, open_files + (path.resolve(),))
        elif word == ".lib":
            if len(tokens) < 3:
                raise StressError(f"{where}: library sections are not read, only kit .lib calls")
        else:
            cards.append(Card(tokens, where))
    return cards


# CIRCUIT

def split_instance(card):
    tokens = card.tokens
    head = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        head.append(token.lower())
    if not head:
        raise StressError(f"{card.where}: instance {tokens[0]} names no subcircuit")
    return Instance(tokens[0].lower(), head[:-1], head[-1], card.where)


def build_circuit(cards):
    subcircuits = {}
    top = []
    global_nodes = set()
    current = None
    for card in cards:
        tokens = card.tokens
        word = tokens[0].lower()
        if word.startswith("."):
            if word == ".subckt":
                if current is not None:
                    raise StressError(f"{card.where}: .subckt inside {current.name}, which has no "
                                      f".ends (nested definitions are not supported)")
                if len(tokens) < 2:
                    raise StressError(f"{card.where}: .subckt without a name")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token.lower() == "params:":
                        break
                    ports.append(token.lower())
                current = Subcircuit(tokens[1].lower(), ports, card.where)
            elif word == ".ends":
                if current is None:
                    raise StressError(f"{card.where}: .ends without .subckt")
                if current.name in subcircuits:
                    # ngspice keeps the first definition and ignores the later one
                    first = subcircuits[current.name].where
                    print(f"warning: {card.where}: subcircuit {current.name} already defined at "
                          f"{first}, the first definition is used", file=sys.stderr)
                else:
                    subcircuits[current.name] = current
                current = None
            elif word == ".global":
                global_nodes.update(token.lower() for token in tokens[1:])
            elif word in (".if", ".elseif", ".else", ".endif"):
                raise StressError(f"{card.where}: conditional netlists (.if) are not supported")
            elif word not in IGNORED_DIRECTIVES:
                raise StressError(f"{card.where}: unknown directive {tokens[0]}")
            continue

        if not word[0].isalpha():
            raise StressError(f"{card.where}: cannot parse line starting with {tokens[0]!r}")
        if word[0] == "x":
            instance = split_instance(card)
            (current.instances if current is not None else top).append(instance)
        elif len(tokens) < 3:
            raise StressError(f"{card.where}: element {tokens[0]} has too few fields")
    if current is not None:
        raise StressError(f"{current.where}: .subckt {current.name} has no .ends")
    return subcircuits, top, global_nodes


def find_devices(subcircuits, top, global_nodes):
    devices = []

    def resolve(node, prefix, ports):
        if node in GROUND_NAMES:
            return GROUND
        if node in global_nodes:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def walk(instances, prefix, ports, stack):
        for instance in instances:
            nodes = [resolve(node, prefix, ports) for node in instance.nodes]
            path = prefix + instance.name
            if instance.target in LV_MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{instance.where}: {instance.name} needs four terminals")
                devices.append(Device(path, instance.target, nodes, instance.where))
            elif instance.target in KIT_DEVICES:
                continue
            elif instance.target in subcircuits:
                child = subcircuits[instance.target]
                if child.name in stack:
                    raise StressError(f"{instance.where}: subcircuit {child.name} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise StressError(
                        f"{instance.where}: {instance.name} has {len(nodes)} nodes, "
                        f"{child.name} has {len(child.ports)} ports")
                walk(child.instances, path + ".", dict(zip(child.ports, nodes)), stack + (child.name,))
            else:
                raise StressError(f"{instance.where}: subcircuit {instance.target} is not defined")

    walk(top, "", {}, ())
    return devices


def read_netlist(run_dir, deck):
    path = run_dir / deck
    if not path.is_file():
        raise StressError(f"deck {path} not found")
    cards = read_cards(path, run_dir)
    return find_devices(*build_circuit(cards))


# RAW FILE

class Plot:
    def __init__(self, name, variables, values):
        self.name = name
        self.variables = variables
        self.values = values


def parse_number(token, where, complex_values):
    text = token.split(",")[0] if complex_values else token
    try:
        value = float(text)
    except ValueError:
        raise StressError(f"{where}: {token!r} is not a number") from None
    if not np.isfinite(value):
        raise StressError(f"{where}: value {token!r}")
    return value


class Lines:
    def __init__(self, handle, name):
        self.handle = handle
        self.name = name
        self.number = 0

    def next(self):
        line = self.handle.readline()
        if not line:
            return None
        self.number += 1
        return line.rstrip("\r\n")

    def where(self):
        return f"{self.name}:{self.number}"


def read_plot(lines, first):
    # header
    header = {}
    line = first
    while True:
        if line is None:
            raise StressError(f"{lines.name}: header without a variable list")
        key, colon, value = line.partition(":")
        if not colon:
            raise StressError(f"{lines.where()}: expected a header line, got {line.strip()!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise StressError(f"{lines.where()}: {key} before the variable list")
        header[key] = value.strip()
        line = lines.next()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        name = header["plotname"]
    except (KeyError, ValueError):
        raise StressError(f"{lines.where()}: plot header lacks its name or sizes") from None
    if count < 1 or points < 0:
        raise StressError(f"{lines.where()}: bad plot sizes")
    complex_values = "complex" in header.get("flags", "").lower()

    # variables
    variables = []
    for number in range(count):
        line = lines.next()
        fields = line.split() if line is not None else []
        if len(fields) < 3 or fields[0] != str(number):
            raise StressError(f"{lines.where()}: bad variable line")
        variables.append((fields[1].lower(), fields[2].lower()))

    # values
    line = lines.next()
    marker = line.strip().lower() if line is not None else ""
    if marker.startswith("binary"):
        raise StressError(f"{lines.name}: binary raw file, the deck must set filetype=ascii")
    if marker != "values:":
        raise StressError(f"{lines.where()}: expected Values:")
    values = np.empty((points, count))
    pending = []
    for point in range(points):
        row = pending
        while len(row) < count + 1:
            line = lines.next()
            if line is None:
                raise StressError(f"{lines.name}: plot '{name}' ends at point {point} "
                                  f"of {points}")
            row += line.split()
        row, pending = row[:count + 1], row[count + 1:]
        if row[0] != str(point):
            raise StressError(f"{lines.where()}: point {point} numbered {row[0]!r}")
        try:
            values[point] = [float(token) for token in row[1:]]
        except ValueError:
            values[point] = [parse_number(token, lines.where(), complex_values) for token in row[1:]]
        if not np.all(np.isfinite(values[point])):
            raise StressError(f"{lines.where()}: point {point} holds a value that is not finite")
    if pending:
        raise StressError(f"{lines.where()}: more values than plot '{name}' declares")
    return Plot(name, variables, values)


def read_raw(path):
    plots = []
    try:
        with open(path, encoding="latin-1") as handle:
            lines = Lines(handle, path.name)
            while True:
                line = lines.next()
                if line is None:
                    break
                if line.strip():
                    plots.append(read_plot(lines, line))
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    if not plots:
        raise StressError(f"{path.name}: no plot")
    return plots


def transient_plots(plots, path):
    found = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if not found:
        raise StressError(f"{path.name}: no transient plot")
    for plot in found:
        if plot.variables[0][1] != "time":
            raise StressError(f"{path.name}: transient plot does not start with time")
        if len(plot.values) < 1:
            raise StressError(f"{path.name}: transient plot has no points")
        if np.any(np.diff(plot.values[:, 0]) < 0):
            raise StressError(f"{path.name}: time runs backwards")
    return found


def node_columns(plot):
    columns = {}
    for column, (name, kind) in enumerate(plot.variables):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns.setdefault(name, column)
    return columns


# MEASUREMENT

class Worst:
    def __init__(self):
        self.value = -1.0
        self.device = None
        self.pair = None
        self.time = None


def device_worst(device, plot, columns):
    waves = []
    for node in device.nodes:
        if node == GROUND:
            waves.append(np.zeros(len(plot.values)))
        else:
            waves.append(plot.values[:, columns[node]])
    best = (-1.0, None, None)
    for first, second in PAIRS:
        stress = np.abs(waves[first] - waves[second])
        point = int(np.argmax(stress))
        if stress[point] > best[0]:
            best = (float(stress[point]), (first, second), float(plot.values[point, 0]))
    return best


def measure(run_dir, raw_name="stress.raw", deck="run.sp"):
    run_dir = Path(run_dir)
    devices = read_netlist(run_dir, deck)
    if not devices:
        raise StressError("no sg13_lv device found in the netlist, nothing was measured")

    raw_path = run_dir / raw_name
    if not raw_path.is_file():
        raise StressError(f"raw file {raw_path} not found")
    plots = transient_plots(read_raw(raw_path), raw_path)

    needed = sorted({node for device in devices for node in device.nodes if node != GROUND})
    worst = Worst()
    per_device = {device.path: 0.0 for device in devices}
    for plot in plots:
        columns = node_columns(plot)
        missing = [node for node in needed if node not in columns]
        if missing:
            shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
            raise StressError(f"{raw_path.name}: plot '{plot.name}' lacks {len(missing)} "
                              f"lv device nodes: {shown}")
        for device in devices:
            value, pair, time = device_worst(device, plot, columns)
            per_device[device.path] = max(per_device[device.path], value)
            if value > worst.value:
                worst.value, worst.device, worst.pair, worst.time = value, device, pair, time
    return worst, devices, per_device


def describe(worst, count):
    device = worst.device
    first, second = worst.pair
    return (f"worst lv device {device.path} ({device.model}, {device.where}): "
            f"{TERMINALS[first]} to {TERMINALS[second]} "
            f"({device.nodes[first]} and {device.nodes[second]}), "
            f"{worst.value:.4f} V at {worst.time:.4g} s, {count} lv devices checked")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Highest terminal-pair voltage of the sg13_lv devices in a stress run.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--raw", default="stress.raw", help="ASCII raw file in the folder")
    parser.add_argument("--deck", default="run.sp", help="top deck in the folder")
    parser.add_argument("--list", action="store_true", help="also list every lv device")
    options = parser.parse_args(argv)

    if not options.folder:
        print("lv_stress: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        worst, devices, per_device = measure(options.folder, options.raw, options.deck)
    except StressError as error:
        print(f"lv_stress: {error}", file=sys.stderr)
        return 1

    print(f"lv_max_v = {worst.value:.6f}")
    print(describe(worst, len(devices)))
    if options.list:
        for device in devices:
            print(f"  {device.path} {device.model} {per_device[device.path]:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
