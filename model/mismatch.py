"""Random threshold offsets for a bench's copy of a netlist (the kit has no mismatch models)."""
import math
import re

import numpy as np


class MismatchError(ValueError):
    pass


def fins(tokens, line):
    """nfin x nf x m of a device's tokens."""
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    if "delvtrand" in params:
        raise MismatchError(f"device already has delvtrand: {line}")
    if "nfin" not in params:
        raise MismatchError(f"device without nfin: {line}")
    count = 1
    for key in ("nfin", "nf", "m"):
        text = params.get(key, "1")
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"{key}={text} is not a number: {line}") from None
        if not math.isfinite(value) or value < 1 or value != int(value):
            raise MismatchError(f"{key}={text} is not a whole count: {line}")
        count *= int(value)
    return count


def split_comment(line):
    """The line without an inline comment, and the comment with its leading space."""
    match = re.search(r"\s[;$]", line)
    if match:
        return line[:match.start()], line[match.start():]
    return line, ""


def logical_lines(lines):
    """Indices of each statement's physical lines, joining '+' continuations."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def rename_last(lines, group, old, new):
    """Replace the last whole-token old in a statement's lines by new."""
    pattern = rf"(?<=\s){re.escape(old)}(?=\s|$)"
    for index in reversed(group):
        body, comment = split_comment(lines[index])
        found = list(re.finditer(pattern, body))
        if found:
            end = found[-1]
            lines[index] = body[:end.start()] + new + body[end.end():] + comment
            return


def with_mismatch(netlist, vt_sigma_fin, seed, suffix=None):
    """A copy of netlist text with delvtrand on every N device, drawn in netlist order.

    Each device of n fins (nfin x nf x m) gets N(0, vt_sigma_fin / sqrt(n)) from
    numpy's default_rng(seed). With a suffix, every subcircuit defined in the text (and every
    instance of it there) is renamed name + suffix, so the copy can sit beside the original.
    """
    if not vt_sigma_fin > 0:
        raise MismatchError(f"vt_sigma_fin must be positive, not {vt_sigma_fin}")
    generator = np.random.default_rng(seed)
    lines = netlist.splitlines()
    defined = set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise MismatchError(f"subcircuit without a name: {line}")
            defined.add(tokens[1])
    if suffix is not None and not defined:
        raise MismatchError("nothing to rename: no subcircuit in the netlist")

    out = list(lines)
    for group in logical_lines(lines):
        first = lines[group[0]]
        statement = " ".join(split_comment(lines[i].lstrip("+"))[0] for i in group)
        tokens = statement.split()
        if not tokens or first.startswith("*"):
            continue
        kind = tokens[0][0].upper()

        # offset on every device
        if kind == "N":
            if len(tokens) < 6 or any("=" in t for t in tokens[:6]):
                raise MismatchError(f"garbled device line: {first}")
            sigma = vt_sigma_fin / math.sqrt(fins(tokens, first))
            last = group[-1]
            body, comment = split_comment(out[last])
            out[last] = f"{body} delvtrand={generator.normal(0.0, sigma):.6g}{comment}"

        # renamed subcircuits
        elif suffix is not None and tokens[0].lower() in (".subckt", ".ends"):
            if len(tokens) > 1:
                out[group[0]] = re.sub(rf"(^\s*\S+\s+){re.escape(tokens[1])}(?=\s|$)",
                                       rf"\g<1>{tokens[1]}{suffix}", first, count=1)
        elif suffix is not None and kind == "X":
            names = [t for t in tokens[1:] if "=" not in t]
            if names and names[-1] in defined:
                rename_last(out, group, names[-1], names[-1] + suffix)
    return "\n".join(out) + "\n"
