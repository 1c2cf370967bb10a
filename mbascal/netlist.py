"""Capacitances of the bridge DAC from a SPICE netlist, and the gain factor alpha."""

import re

from mbascal import linearity

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# MIM edge term of the kit's cmim_core model, per metre of perimeter
MIM_EDGE_F_PER_M = 40e-18 / 1e-6


def number(text):
    """Value of a SPICE number such as 4u, 24.6f or 1e-15."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and body lines of one .subckt."""
    lines = [line.lower() for line in logical_lines(text)]
    for start, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0] == ".ends":
                    return ports, lines[start + 1:end]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name} in the netlist")


def corner_capacitance(header_text):
    """MIM area capacitance (F/m2) and wiring factor of the header's cornerCAP section."""
    for line in logical_lines(header_text):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 3 and words[1].lower().endswith("cornercap.lib"):
            with open(words[1], encoding="utf-8") as handle:
                lines = [line.lower() for line in logical_lines(handle.read())]
            area = _section_param(lines, words[2].lower(), "cap_carea")
            return area / 1e-12, _section_param(lines, words[2].lower(), "cap_cpara")
    raise ValueError("the header loads no cornerCAP.lib section")


def _section_param(lines, section, name):
    inside = False
    for line in lines:
        words = line.split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section
        elif words[0] == ".endl":
            inside = False
        elif inside and words[0] == ".param" and line.split("=", 1)[0].split()[-1] == name:
            value = 1.0
            for factor in line.split("=", 1)[1].replace(" ", "").split("*"):
                value *= number(factor)
            return value
    raise ValueError(f"section {section} sets no {name}")


def capacitors(body, corner):
    """(node, node, farads) for each capacitor of a subcircuit body."""
    mim_area, wiring = corner
    result = []
    for line in body:
        words = line.split()
        if words[0].startswith("x") and "cparasitic" in words:
            params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if words.index("cparasitic") != 3 or "c" not in params:
                raise ValueError(f"cparasitic not as node node cparasitic c=value: {line}")
            result.append((words[1], words[2], number(params["c"]) * wiring))
        elif words[0].startswith("x") and "cap_cmim" in words:
            model = words.index("cap_cmim")
            if model != 3:
                raise ValueError(f"cap_cmim with other than two terminals: {line}")
            params = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
            if "m" in params and number(params["m"]) != 1:
                raise ValueError(f"cap_cmim with m: {line}")
            if "w" not in params or "l" not in params:
                raise ValueError(f"cap_cmim without w and l: {line}")
            width, length = number(params["w"]), number(params["l"])
            farads = mim_area * width * length + MIM_EDGE_F_PER_M * 2 * (width + length)
            result.append((words[1], words[2], farads))
        elif words[0].startswith("c"):
            if len(words) != 4:
                raise ValueError(f"capacitor not as name node node farads: {line}")
            result.append((words[1], words[2], number(words[3])))
        else:
            raise ValueError(f"cdac holds an element that is not a capacitor: {line}")
    return result


def bridge(netlist_text, header_text, cell="cdac"):
    """Capacitances of one side's bridge DAC, each line's weight at TOP and the step w in LSB-array codes.

    Every capacitor counts, wiring included: a line's weight solves the charge
    balance of TOP and TOPL with every other line held, so a coupling from an
    MSB line to TOPL or from an LSB line to TOP lands where it acts."""
    ports, body = subcircuit(netlist_text, cell)
    if len(ports) != 15:
        raise ValueError(f"{cell} has {len(ports)} ports, not 15")
    top, topl = ports[0], ports[1]
    msb_bottoms, lsb_bottoms = ports[2:7], ports[8:13]
    caps = capacitors(body, corner_capacitance(header_text))

    def between(a, b):
        return sum(f for n1, n2, f in caps if {n1, n2} == {a, b})

    def on(node):
        return sum(f for n1, n2, f in caps if node in (n1, n2) and n1 != n2)

    attenuation = between(top, topl)
    msb = [between(top, node) for node in msb_bottoms]
    lsb = [between(topl, node) for node in lsb_bottoms]
    if attenuation <= 0 or min(msb + lsb) <= 0:
        raise ValueError(f"{cell}: an array capacitor or Ca is missing")

    # TOP and TOPL charge balance
    total_top, total_topl = on(top), on(topl)
    determinant = total_top * total_topl - attenuation ** 2

    def weight(line):
        return (between(top, line) * total_topl + between(topl, line) * attenuation) / determinant

    weights = {line: weight(line) for line in ports[2:14]}
    step = linearity.step_w([weights[line] for line in msb_bottoms], [weights[line] for line in lsb_bottoms])
    return {"ca": attenuation, "topl": total_topl - attenuation, "top": total_top - attenuation,
            "msb": msb, "lsb": lsb, "unit": linearity.lsb_code(lsb), "weights": weights,
            "w": step, "alpha": 32 / step}
