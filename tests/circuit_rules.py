"""House rules for the hand-written subcircuits in circuits/."""
import re
from pathlib import Path

FIN_AREA = 27e-9 * 34e-9
FIN_PERIMETER = 122e-9
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")}
ALLOWED = set("NRCX")
SUPPLIES = ["vdd", "vss"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits as {name: {"ports": [...], "elements": [(line, tokens)]}} and stray lines."""
    subckts, current, stray = {}, None, []
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current:
                raise ValueError(f"nested .subckt: {line}")
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t]
            subckts[current] = {"ports": ports, "elements": []}
        elif head == ".ends":
            if not current:
                raise ValueError(f".ends without .subckt: {line}")
            current = None
        elif current:
            subckts[current]["elements"].append((line, tokens))
        else:
            stray.append(line)
    if current:
        raise ValueError(f"{current} has no .ends")
    return subckts, stray


def nodes_of(tokens):
    kind = tokens[0][0].upper()
    if kind == "N":
        return tokens[1:5]
    if kind in "RC":
        return tokens[1:3]
    if kind == "X":
        plain = [t for t in tokens[1:] if "=" not in t]
        return plain[:-1]
    return []


def params_of(tokens):
    out = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            out[key.lower()] = value
    return out


def check_device(line, tokens):
    errors = []
    if len(tokens) < 6 or tokens[5].lower() not in MODELS:
        return [f"device without a kit model: {line}"]
    params = params_of(tokens)
    for key in ("l", "nfin", "asej", "adej", "psej", "pdej"):
        if key not in params:
            errors.append(f"device lacks {key}: {line}")
    if errors:
        return errors
    try:
        fins = number(params["nfin"]) * number(params.get("nf", "1"))
        for key, expected in (("asej", fins * FIN_AREA), ("adej", fins * FIN_AREA),
                              ("psej", fins * FIN_PERIMETER), ("pdej", fins * FIN_PERIMETER)):
            if abs(number(params[key]) - expected) > 0.01 * expected:
                errors.append(f"{key} is not {expected:.4g} for {fins:g} fins: {line}")
        if abs(number(params["l"]) - 21e-9) > 1e-12:
            errors.append(f"gate length is not 21n: {line}")
    except ValueError as problem:
        errors.append(f"{problem}: {line}")
    return errors


def check_text(text, block):
    """Every broken rule of one file, as text."""
    try:
        subckts, stray = parse(text)
    except ValueError as problem:
        return [str(problem)]
    errors = [f"line outside a subcircuit: {line}" for line in stray]
    if block not in subckts:
        errors.append(f"no subcircuit named {block}")
    for name, body in subckts.items():
        if name != block and not name.startswith(block + "_"):
            errors.append(f"subcircuit {name} is not named after its file {block}")
        if body["ports"][-2:] != SUPPLIES:
            errors.append(f"{name}: ports do not end in vdd vss")
        wire_caps = {}
        nets = set()
        names = [tokens[0].lower() for _, tokens in body["elements"]]
        for duplicate in sorted({n for n in names if names.count(n) > 1}):
            errors.append(f"{name}: instance name {duplicate} is used twice")
        for line, tokens in body["elements"]:
            kind = tokens[0][0].upper()
            if tokens[0].startswith("."):
                errors.append(f"{name}: control line in a subcircuit: {line}")
                continue
            if kind not in ALLOWED:
                errors.append(f"{name}: element {tokens[0]} is not a kit device, R, C or subcircuit")
                continue
            nets.update(n.lower() for n in nodes_of(tokens))
            if kind == "N":
                errors += [f"{name}: {e}" for e in check_device(line, tokens)]
            elif kind == "R":
                if len(tokens) < 4 or "rscale" not in tokens[3]:
                    errors.append(f"{name}: resistor not scaled by rscale: {line}")
            elif kind == "C":
                value = tokens[3] if len(tokens) > 3 else ""
                if value == "{cwire}":
                    if tokens[2].lower() != "vss":
                        errors.append(f"{name}: wire load not to vss: {line}")
                    wire_caps[tokens[1].lower()] = wire_caps.get(tokens[1].lower(), 0) + 1
                elif "cscale" not in value:
                    errors.append(f"{name}: capacitor not scaled by cscale: {line}")
        ports = {p.lower() for p in body["ports"]}
        for net in sorted(nets - ports - {"0"}):
            count = wire_caps.get(net, 0)
            if count != 1:
                errors.append(f"{name}: local net {net} carries {count} wire loads, not one")
        for net in sorted(set(wire_caps) & ports):
            errors.append(f"{name}: port {net} carries a wire load, which belongs to the parent")
        if "0" in nets:
            errors.append(f"{name}: uses node 0 instead of vss")
    return errors


def check_file(path):
    path = Path(path)
    return check_text(path.read_text(), path.stem)
