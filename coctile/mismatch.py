import ast
import math
import operator
import re
import zlib

import numpy as np

# the specification's threshold offset of a one-fin device, in volts
SIGMA_ONE_FIN = 15e-3

SUBCKT = re.compile(r"(?i)^\.subckt\s+(\S+)(.*)$")
ENDS = re.compile(r"(?i)^\.ends\b")
PARAMETER = re.compile(r"(?i)^(\w+)\s*=\s*(\{[^}]*\}|\S+)$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class MismatchError(ValueError):
    pass


def sigma(fins):
    """Threshold sigma of a device of the given fin count."""
    if isinstance(fins, bool) or not isinstance(fins, (int, float)) or not math.isfinite(fins) or fins <= 0 \
            or fins != int(fins):
        raise MismatchError(f"a fin count must be a whole number above zero, not {fins!r}")
    return SIGMA_ONE_FIN / math.sqrt(fins)


def generator(seed, cell):
    """The generator of one cell: NumPy's default_rng seeded with [seed, CRC-32 of the cell's lower-case name], so
    that a cell's draws do not depend on the other cells or on their device counts."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"a seed must be a whole number of zero or more, not {seed!r}")
    if not isinstance(cell, str) or not cell.strip():
        raise MismatchError(f"a cell must have a name, not {cell!r}")
    return np.random.default_rng([seed, zlib.crc32(cell.strip().lower().encode())])


def draw(seed, cell, fins):
    """One normal threshold draw per device of the cell, in the order given, from the cell's generator."""
    sigmas = [sigma(count) for count in fins]
    source = generator(seed, cell)
    return [float(source.normal(0.0, value)) for value in sigmas]


def set_parameter(line, name, value):
    """A device line with name=value, replacing the parameter if the line holds it; a $ comment stays last."""
    body, mark, comment = line.partition("$")
    words = body.split()
    if len(words) < 2:
        raise MismatchError(f"not a device line: {line!r}")
    setting = f"{name}={value}"
    found = [index for index, word in enumerate(words) if word.lower().startswith(name.lower() + "=")]
    if len(found) > 1:
        raise MismatchError(f"{name} is set twice on {line!r}")
    if found:
        words[found[0]] = setting
    else:
        words.append(setting)
    return " ".join(words) + (f" {mark}{comment}" if mark else "")


def evaluate(text, names):
    """A number, or a {...} expression of + - * / over the given parameter values."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise MismatchError(f"cannot read the expression {text!r}") from error

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise MismatchError(f"{node.id} is not a parameter of the subcircuit")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise MismatchError(f"cannot evaluate {text!r}")

    return value(tree.body)


def subcircuits(text):
    """{name: (header line, [body lines])} of every subcircuit, continuation lines joined. A netlist may repeat a
    subcircuit word for word, as the sign-off's netlist repeats the leaf cells under each cell that holds them;
    a repeat that differs is refused."""
    found, current, repeat = {}, None, None
    for line in _joined(text):
        match = SUBCKT.match(line.strip())
        if match:
            if current is not None:
                raise MismatchError(f"subcircuit {current} has no .ends before {match[1]}")
            current = match[1].lower()
            repeat = (line, []) if current in found else None
            if repeat is None:
                found[current] = (line, [])
        elif ENDS.match(line.strip()):
            if current is None:
                raise MismatchError(f"{line.strip()!r} closes no subcircuit")
            if repeat is not None and repeat != found[current]:
                raise MismatchError(f"subcircuit {current} is defined twice, and differently")
            current, repeat = None, None
        elif current is not None:
            (found[current] if repeat is None else repeat)[1].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return found


def defaults(header):
    """Parameter defaults of a .subckt line."""
    return {match[1].lower(): match[2] for match in (PARAMETER.match(word) for word in header.split()[2:]) if match}


def instance_parameters(words):
    return {match[1].lower(): match[2] for match in (PARAMETER.match(word) for word in words) if match}


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mismatched(text, cells, seed, shifts=None):
    """The netlist text with a seeded delvtrand on every device of the named cells, and the list of
    (device path, fins, delvtrand); with shifts, a function of the list of (path, fins) gives the offsets
    in place of the draw.

    Each cell draws from its own generator (generator(seed, cell)), its devices in the order of its subcircuits. A
    subcircuit that a cell instantiates gets its own copy for each instance, so that each copy draws its own devices;
    delvtrand set on a shared definition would give every instance the same offset."""
    found = subcircuits(text)
    missing = [cell for cell in cells if cell.lower() not in found]
    if missing:
        raise MismatchError(f"the netlist holds no subcircuit {', '.join(missing)}")
    plan, copies = [], []

    def emit(name, path, values, rename=None):
        header, body = found[name]
        known = {key: evaluate(value, values) for key, value in defaults(header).items()}
        known.update(values)
        out = [header if rename is None else SUBCKT.sub(lambda m: f".subckt {rename}{m[2]}", header.strip())]
        for line in body:
            words = line.split("$")[0].split()
            kind = line.strip()[:1].upper()
            if kind == "N":
                fins = [word for word in words if word.lower().startswith("nfin=")]
                if len(fins) != 1:
                    raise MismatchError(f"device {words[0]} in {name} has {len(fins)} nfin settings")
                plan.append((f"{path}.{words[0].lower()}", evaluate(fins[0].split("=", 1)[1], known)))
                line = set_parameter(line, "delvtrand", f"@{len(plan) - 1}@")
            elif kind == "X":
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                if child in found:
                    given = {key: evaluate(value, known) for key, value in instance_parameters(words[1:]).items()}
                    copy = f"{child}__{path.replace('.', '_')}_{words[0].lower()}"
                    copies.append(emit(child, f"{path}.{words[0].lower()}", given, copy))
                    line = re.sub(rf"(?i)(\s){re.escape(child)}(\s|$)", rf"\g<1>{copy}\g<2>", line, count=1)
            out.append(line)
        out.append(f".ends {rename or name}")
        return "\n".join(out)

    written, spans = {}, []
    for cell in cells:
        first = len(plan)
        written[cell.lower()] = emit(cell.lower(), cell.lower(), {})
        spans.append((cell.lower(), first, len(plan)))
    result, inside = [], False
    for line in _joined(text):
        match = SUBCKT.match(line.strip())
        if match and match[1].lower() in written:
            result.append(written[match[1].lower()])
            inside = True
        elif inside:
            inside = not ENDS.match(line.strip())
        else:
            result.append(line)
    if shifts is None:
        shifts = [shift for cell, first, last in spans
                  for shift in draw(seed, cell, [count for _, count in plan[first:last]])]
    else:
        shifts = list(shifts(plan))
    if len(shifts) != len(plan):
        raise MismatchError(f"{len(shifts)} offsets for {len(plan)} devices")
    seeded = re.sub(r"@(\d+)@", lambda m: f"{shifts[int(m[1])]:.6e}", "\n".join(result + copies) + "\n")
    return seeded, [(path, count, shift) for (path, count), shift in zip(plan, shifts)]


def worst(values):
    """(key, value) of the largest magnitude among {key: value}; a value that is not a finite number fails."""
    if not values:
        raise MismatchError("no value to take the worst of")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"{key} has the value {value!r}, not a finite number")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def three_sigma(values):
    """|mean| + 3 sigma of the values, sigma the sample's (n - 1); at least three values."""
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or len(array) < 3 or not np.all(np.isfinite(array)):
        raise MismatchError("3 sigma needs at least three finite values")
    return float(abs(array.mean()) + 3 * array.std(ddof=1))


def static_phase_error(up, down, up_width, down_width):
    """Lock offset t_fb - t_ref of the pump and detector, positive when the feedback edge is late.

    In lock the charge of the UP pulse equals that of the DN pulse. The model's detector (coctile.loopmodel.Loop)
    starts each pulse at its own input edge and ends both a reset pulse after the later one, so an offset
    lengthens the pulse of the earlier edge alone: feedback late by t gives up * (up_width + t) = down *
    down_width, feedback early gives up * up_width = down * (down_width - t). The widths are those of the two
    pulses with coincident inputs, so a detector skew enters as their difference."""
    for name, value in (("up", up), ("down", down), ("up_width", up_width), ("down_width", down_width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{name} must be a positive finite number, not {value!r}")
    excess = up * up_width - down * down_width
    return -excess / up if excess < 0 else -excess / down


def with_offset(offset, copies, nominal):
    """Each seeded copy's lock offset moved onto the loop's own: offset + (copy - nominal), {seed: value}."""
    for name, value in (("offset", offset), ("nominal", nominal), *((f"seed {seed}", value)
                                                                     for seed, value in copies.items())):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"{name} has the value {value!r}, not a finite number")
    if not copies:
        raise MismatchError("no seeded copy to move onto the loop's offset")
    return {seed: offset + value - nominal for seed, value in copies.items()}
