# ============================================================================
# merge_extracted.py   Merge fingers and resistor pieces of an extraction
# ============================================================================
import argparse
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
RESISTOR_MODEL = "rppd"
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
CHAINED = ("l", "rzspec", "lhead")
CARD_KEYS = ("lhead", "rzspec", "cax", "cpx")
KIT_LIBRARIES = ("resistors_mod.lib", "resistors_mod_mismatch.lib")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIXES = (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    kind: str
    nodes: list
    line: int
    text: str
    model: str = ""
    params: dict = field(default_factory=dict)
    written: dict = field(default_factory=dict)
    value: float = 0.0


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_value(value):
    if value == 0:
        return "0"
    for suffix, scale in SUFFIXES:
        if abs(value) >= scale * (1 - 1e-9):
            break
    return f"{round(value / scale, 9):.9g}{suffix}"


def value_key(value):
    return f"{value:.9g}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number, stripped])
    return [(number, line) for number, line in lines if line]


def split_parameters(tokens, number):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: cannot read parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"line {number}: '{token}' follows the parameters")
        else:
            positional.append(token)
    return positional, params


def numeric_params(params, number):
    try:
        return {key: parse_value(value) for key, value in params.items()}
    except NetlistError as error:
        raise NetlistError(f"line {number}: {error}") from None


def read_element(number, line):
    tokens = line.split()
    name = tokens[0]
    letter = name[0].lower()

    if letter in "cr":
        if len(tokens) != 4:
            raise NetlistError(f"line {number}: expected '{name} node node value'")
        try:
            value = parse_value(tokens[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        kind = "capacitor" if letter == "c" else "resistor"
        return Element(name, kind, tokens[1:3], number, line, value=value)

    if letter != "x":
        raise NetlistError(f"line {number}: cannot read element '{name}'")

    positional, params = split_parameters(tokens[1:], number)
    if len(positional) < 2:
        raise NetlistError(f"line {number}: instance without nodes or model")
    model = positional[-1]
    nodes = positional[:-1]

    if MOS_MODEL.match(model):
        if "nf" in params:
            raise NetlistError(f"line {number}: nf is not the kit's finger parameter (ng)")
        kind, node_count = "mos", 4
    elif model.lower() == RESISTOR_MODEL:
        kind, node_count = "rppd", 3
    else:
        return Element(name, "instance", nodes, number, line, model, params)

    if len(nodes) != node_count:
        raise NetlistError(f"line {number}: {model} needs {node_count} nodes, got {len(nodes)}")
    values = numeric_params(params, number)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {model} without {key}")
    return Element(name, kind, nodes, number, line, model, values, params)


def read_netlist(text):
    header = []
    subckt = None
    ports = []
    body = []
    closed = False
    ended = False

    for number, line in logical_lines(text):
        lower = line.lower()
        if ended:
            raise NetlistError(f"line {number}: text after .end")
        if line.startswith("*"):
            if subckt is None:
                header.append(line)
            else:
                body.append(Element("", "comment", [], number, line))
            continue
        if lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError(f"line {number}: a second .subckt; a flat netlist is expected")
            fields = line.split()
            if len(fields) < 3 or any("=" in port for port in fields[2:]):
                raise NetlistError(f"line {number}: cannot read '{line}'")
            subckt = line
            ports = fields[2:]
            continue
        if lower.startswith(".ends"):
            if subckt is None or closed:
                raise NetlistError(f"line {number}: .ends without its .subckt")
            closed = True
            continue
        if lower == ".end":
            ended = True
            continue
        if subckt is None or closed:
            raise NetlistError(f"line {number}: '{line}' outside the subcircuit")
        body.append(read_element(number, line))

    if subckt is None:
        raise NetlistError("no .subckt found")
    if not closed:
        raise NetlistError(".ends missing")
    return header, subckt, ports, body, ended


# ----------------------------------------------------------------------------
# Kit's rppd card
# ----------------------------------------------------------------------------
def kit_libraries():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's rppd card cannot be read")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [models / name for name in KIT_LIBRARIES]


def read_card(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    inside = False
    found = {}
    for raw in text.splitlines():
        words = raw.strip().lower().split()
        if words[:2] == [".subckt", RESISTOR_MODEL]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside:
            continue
        line = raw.strip()
        for word in (line[1:] if line.startswith("+") else line).split():
            key, _, value = word.partition("=")
            if key.lower() in CARD_KEYS:
                if key.lower() in found:
                    raise NetlistError(f"{path}: {key} given twice in the rppd card")
                try:
                    found[key.lower()] = parse_value(value)
                except NetlistError as error:
                    raise NetlistError(f"{path}: {error}") from None

    missing = [key for key in CARD_KEYS if key not in found]
    if missing:
        raise NetlistError(f"{path}: rppd card without {', '.join(missing)}")
    return found


def rppd_card(paths):
    cards = [(path, read_card(path)) for path in paths]
    if not cards:
        raise NetlistError("no library holds the rppd card")
    first_path, first = cards[0]
    for path, card in cards[1:]:
        if card != first:
            raise NetlistError(f"rppd cards of {first_path} and {path} differ")
    return first


# ----------------------------------------------------------------------------
# Shorted devices
# ----------------------------------------------------------------------------
def drop_shorted(body):
    kept = []
    dropped = 0
    for element in body:
        if element.kind in ("mos", "rppd", "capacitor", "resistor") and len(set(element.nodes)) == 1:
            dropped += 1
            continue
        kept.append(element)
    return kept, dropped


# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------
def finger_key(element):
    drain, gate, source, bulk = element.nodes
    params = element.params
    finger_width = params["w"] / params.get("ng", 1.0)
    others = tuple(sorted((key, value_key(value)) for key, value in params.items() if key not in SUMMED))
    return (element.model.lower(), tuple(sorted((drain, source))), gate, bulk,
            value_key(finger_width), others)


def merged_mos(fingers):
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        params = finger.params
        flipped = finger.nodes[0] != first.nodes[0]
        totals["w"] += params["w"]
        totals["ng"] += params.get("ng", 1.0)
        totals["as"] += params.get("ad" if flipped else "as", 0.0)
        totals["ad"] += params.get("as" if flipped else "ad", 0.0)
        totals["ps"] += params.get("pd" if flipped else "ps", 0.0)
        totals["pd"] += params.get("ps" if flipped else "pd", 0.0)

    order = list(first.params)
    if "ng" not in order:
        order.insert(order.index("l") + 1, "ng")
    for key in SUMMED:
        if key not in order:
            order.append(key)

    words = [first.name, *first.nodes, first.model]
    for key in order:
        if key == "ng":
            words.append(f"ng={round(totals['ng'])}")
        elif key in totals:
            words.append(f"{key}={format_value(totals[key])}")
        else:
            words.append(f"{key}={first.written[key]}")
    return Element(first.name, "mos", list(first.nodes), first.line, " ".join(words), first.model,
                   {**first.params, **totals})


def merge_fingers(body):
    groups = {}
    for index, element in enumerate(body):
        # The kit recomputes the junction geometry of a device written with
        # as = 0 from its own ng, so such a finger is left alone to stay exact.
        if element.kind != "mos" or element.params.get("as", 0.0) <= 1e-50:
            continue
        groups.setdefault(finger_key(element), []).append(index)

    replaced = {}
    for indices in groups.values():
        if len(indices) > 1:
            replaced[indices[0]] = merged_mos([body[index] for index in indices])
            for index in indices[1:]:
                replaced[index] = None

    merged = []
    for index, element in enumerate(body):
        element = replaced.get(index, element)
        if element is not None:
            merged.append(element)
    return merged


# ----------------------------------------------------------------------------
# Series rppd pieces
# ----------------------------------------------------------------------------
def chain_key(element):
    params = element.params
    if params.get("b", 0.0) != 0 or params.get("postsim", 0.0) != 0:
        return None
    others = tuple(sorted((key, value_key(value)) for key, value in params.items() if key not in CHAINED))
    return (element.model.lower(), element.nodes[2], others)


def inner_nodes(body, ports):
    touches = {}
    for index, element in enumerate(body):
        for terminal, node in enumerate(element.nodes):
            touches.setdefault(node, []).append((index, terminal))

    inner = {}
    for node, places in touches.items():
        if node in ports or node == "0":
            continue
        pieces = [(index, terminal) for index, terminal in places if body[index].kind != "capacitor"]
        if len(pieces) != 2:
            continue
        (first, first_end), (second, second_end) = pieces
        if first == second:
            continue
        if any(body[index].kind != "rppd" for index in (first, second)):
            continue
        if first_end > 1 or second_end > 1:
            continue
        key = chain_key(body[first])
        if key is None or key != chain_key(body[second]):
            continue
        inner[node] = (first, second)
    return inner


def other_end(element, node):
    return element.nodes[1] if element.nodes[0] == node else element.nodes[0]


def find_chains(body, inner):
    links = {}
    for node, (first, second) in inner.items():
        links.setdefault(first, []).append((node, second))
        links.setdefault(second, []).append((node, first))

    # Pieces closed in a ring have no end and stay as they are.
    chains = []
    visited = set()
    for start in sorted(links):
        if start in visited or len(links[start]) != 1:
            continue
        pieces = [start]
        nodes = []
        current = start
        while True:
            visited.add(current)
            following = [(node, piece) for node, piece in links[current] if piece not in visited]
            if not following:
                break
            node, current = following[0]
            nodes.append(node)
            pieces.append(current)
        chains.append((pieces, nodes))
    return chains


def joined_rppd(body, pieces, nodes, card):
    elements = [body[index] for index in pieces]
    first = min(elements, key=lambda element: element.line)
    width = first.params["w"]
    count = len(elements)

    start = other_end(elements[0], nodes[0])
    end = other_end(elements[-1], nodes[-1])
    length = sum(element.params["l"] for element in elements)
    rzspec = sum(element.params.get("rzspec", card["rzspec"]) for element in elements)

    # Every piece carries two contact heads of rzspec / w each, so the joined
    # device gets the pieces' whole rzspec to keep its resistance at every
    # corner and temperature. Its head length grows to keep the area and
    # perimeter capacitance to the body terminal (cax per um2, cpx per um).
    width_um = width * 1e6
    extra = 2 * card["cpx"] * width_um * (count - 1) / (card["cax"] * width_um + 2 * card["cpx"])
    lhead = sum(element.params.get("lhead", card["lhead"]) for element in elements) + extra * 1e-6

    params = dict(first.params)
    params.update(l=length, rzspec=rzspec, lhead=lhead)
    words = [first.name, start, end, first.nodes[2], first.model]
    for key, value in params.items():
        written = format_value(value) if key in CHAINED else first.written[key]
        words.append(f"{key}={written}")
    joined = Element(first.name, "rppd", [start, end, first.nodes[2]], first.line, " ".join(words),
                     first.model, params)

    positions = {}
    travelled = 0.0
    for element, node in zip(elements, nodes):
        travelled += element.params["l"]
        positions[node] = (start, end, travelled / length)
    return joined, positions


def share_capacitor(element, positions):
    # A wire capacitance on a removed node is shared between the chain's two
    # ends by its place along the resistor, as the kit lumps the body's own.
    shares = []
    for node in element.nodes:
        if node in positions:
            start, end, fraction = positions[node]
            shares.append([(start, 1 - fraction), (end, fraction)])
        else:
            shares.append([(node, 1.0)])

    pieces = []
    for first_node, first_weight in shares[0]:
        for second_node, second_weight in shares[1]:
            if first_node != second_node:
                pieces.append((first_node, second_node, element.value * first_weight * second_weight))

    shared = []
    for number, (first_node, second_node, value) in enumerate(pieces, start=1):
        name = f"{element.name}_{number}"
        text = f"{name} {first_node} {second_node} {value:.6g}"
        shared.append(Element(name, "capacitor", [first_node, second_node], element.line, text, value=value))
    return shared


def join_resistors(body, ports, load_card):
    chains = find_chains(body, inner_nodes(body, ports))
    if not chains:
        return body
    card = load_card()

    replaced = {}
    positions = {}
    for pieces, nodes in chains:
        joined, places = joined_rppd(body, pieces, nodes, card)
        positions.update(places)
        first = min(pieces, key=lambda index: body[index].line)
        for index in pieces:
            replaced[index] = joined if index == first else None

    result = []
    for index, element in enumerate(body):
        if index in replaced:
            if replaced[index] is not None:
                result.append(replaced[index])
        elif element.kind == "capacitor" and any(node in positions for node in element.nodes):
            result.extend(share_capacitor(element, positions))
        else:
            result.append(element)
    return result


# ----------------------------------------------------------------------------
# Whole netlist
# ----------------------------------------------------------------------------
def count(body, kind):
    return sum(1 for element in body if element.kind == kind)


def merge_netlist(text, command, load_card):
    header, subckt, ports, body, ended = read_netlist(text)
    mos_before = count(body, "mos")
    rppd_before = count(body, "rppd")

    body, dropped = drop_shorted(body)
    body = merge_fingers(body)
    body = join_resistors(body, set(ports), load_card)

    summary = (f"* {mos_before} MOS fingers merged into {count(body, 'mos')} devices, "
               f"{rppd_before} rppd pieces joined into {count(body, 'rppd')}, "
               f"{dropped} shorted devices dropped")
    lines = [f"* Generated by '{command}', do not edit", summary, *header, subckt]
    lines += [element.text for element in body]
    lines.append(f".ends {subckt.split()[1]}")
    if ended:
        lines.append(".end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m havcap.merge_extracted",
        description="Merge parallel fingers, join series rppd pieces and drop shorted devices.")
    parser.add_argument("source", help="flat netlist written by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    parser.add_argument("--library", action="append",
                        help="model library holding the rppd card (default: the kit's)")
    options = parser.parse_args(arguments)

    source = Path(options.source)
    target = Path(options.target)
    command = " ".join(["python3 -m havcap.merge_extracted", *map(shlex.quote, arguments)])

    def load_card():
        return rppd_card(options.library or kit_libraries())

    try:
        if source.resolve() == target.resolve():
            raise NetlistError("the output would overwrite the input")
        try:
            text = source.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {source}: {error}") from None
        merged = merge_netlist(text, command, load_card)
    except NetlistError as error:
        # A stale output must not outlive a failed merge, or the benches would
        # simulate it.
        if target.exists() and target.resolve() != source.resolve():
            target.unlink()
        print(f"merge_extracted: {source}: {error}", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(merged)
    partial.replace(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
