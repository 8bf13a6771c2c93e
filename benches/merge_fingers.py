"""Merges the fingers of each transistor in Magic's extraction of a drawn cell, and grounds its
smallest coupling capacitors.

python3 benches/merge_fingers.py IN.spice OUT.spice

Magic writes every finger of a multi-finger PCell as its own transistor, so the drawn amplifier
has about 750 of them against 45 in its schematic, and the whole-macro transients slow down
several times. Fingers in parallel (the same model, length, gate, bulk and the same pair of
source and drain nets, in either order) become one transistor with ng fingers and the sum of
their widths and junction areas and perimeters. Every other line, each wiring capacitor among
them, is copied unchanged. A transistor line that cannot be read stops the script with an error.

About half of the extraction's capacitors couple two signal nets by less than 0.5 fF (26 fF in
all in the amplifier, against 60 fF Miller and 3.8 pF integrating capacitors). Each adds entries
to the circuit matrix and its fill-in: a 1.5 us whole-macro transient at typ took 84 s with them
and 44 s with each one replaced by its value to avss at both of its nets, with the same number of
time points. So every coupling capacitor under COUPLING_LIMIT that does not touch avss becomes
one capacitor to avss a net, summed over the net, so each net keeps its total capacitance.
"""
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")
COUPLING_LIMIT = 0.5e-15
GROUND = "avss"


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def merge(lines):
    """The lines with the fingers of each transistor merged into the first one's place."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MODELS):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise ValueError(f"not a parameter: {word} in {line.strip()}")
            params[key] = value
        if "w" not in params or "l" not in params:
            raise ValueError(f"no w or l: {line.strip()}")
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "name": name, "ng": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0),
                           "other": {k: v for k, v in params.items() if k not in SUMMED + ("ng", "l")}}
            out.append(key)
        group = groups[key]
        group["ng"] += int(params.get("ng", "1"))
        for item in SUMMED:
            group["sums"][item] += number(params.get(item, "0"))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, length = item[0], item[1]
        sums = group["sums"]
        fields = [group["name"], *group["nets"], model, f"w={sums['w'] * 1e6:.6g}u", f"l={length}",
                  f"ng={group['ng']}", f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                  f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in group["other"].items()]
        text.append(" ".join(fields) + "\n")
    return text


def ground_small_couplings(lines, limit=COUPLING_LIMIT, ground=GROUND):
    """The lines with each coupling capacitor under limit moved to ground at both of its nets."""
    out, to_ground, ports = [], {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
            if ground not in ports:
                raise ValueError(f"no {ground} port: {line.strip()}")
        elif words and words[0].lower() == ".ends":
            out += [f"Cground_{net} {net} {ground} {value:.6g}\n" for net, value in to_ground.items()]
            to_ground, ports = {}, None
        elif words and words[0][0] in "Cc":
            if len(words) != 4:
                raise ValueError(f"not a capacitor of two nets and a value: {line.strip()}")
            value = number(words[3])
            if ports is None:
                raise ValueError(f"capacitor outside a subcircuit: {line.strip()}")
            if value < limit and ground not in words[1:3]:
                for net in words[1:3]:
                    to_ground[net] = to_ground.get(net, 0.0) + value
                continue
        out.append(line)
    if to_ground:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not read")
    with open(target, "w") as handle:
        handle.write(f"* generated by benches/merge_fingers.py from {source}: parallel fingers merged,"
                     f" coupling capacitors under {COUPLING_LIMIT * 1e15:g} fF grounded\n")
        handle.writelines(ground_small_couplings(merge(lines)))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}")
        sys.exit(1)
