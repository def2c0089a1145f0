import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_lines(text, name):
    """Element lines of subcircuit name in a SPICE text, continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    body, inside, found = [], False, False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return body


def holds_extracted(path, name):
    """True when subcircuit name in the netlist at path carries wiring capacitors, as an extraction does."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return holds_extracted_text(path.read_text(errors="replace"), name)


def holds_extracted_text(text, name):
    """As holds_extracted, on the netlist's text.

    The schematics draw every capacitor as a kit cap_cmim instance, so a plain C element inside the
    subcircuit can only come from extracted wiring.
    """
    body = subckt_lines(text, name)
    if not body:
        raise NetlistError(f"subcircuit {name} is empty")
    return any(re.match(r"c\S*\s", line, re.IGNORECASE) for line in body)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MERGED_MODELS = MOS_MODELS + ("cap_cmim",)


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1.5u, 79.8f, 2meg); anything else raises ValueError."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def instance(line):
    """(name, nets, model, {parameter: text}) of an X line."""
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(nets) < 2 or words[1:len(nets) + 1] != nets:
        raise NetlistError(f"cannot read instance {line!r}")
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value:
            raise NetlistError(f"cannot read parameter {param!r} of {line!r}")
        values[key.lower()] = value
    return words[0], nets[:-1], nets[-1], values


def merge_parallel(text):
    """The netlist with parallel fingers of kit MOS devices and cap_cmim units joined into one instance each.

    Fingers are parallel when their model, gate, bulk, length and width agree and their drain and source
    are the same two nets in either order. The joined MOS device takes m = the count of fingers and the
    mean junction areas and perimeters, so its junctions add up to theirs. Capacitors join on the same
    plates in the same order and the same size. Everything else passes unchanged.
    """
    out, groups, order = [], {}, []
    joined = []
    for line in text.splitlines():
        if line.strip().startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        stripped = line.strip()
        if not stripped.lower().startswith("x"):
            out.append(line)
            continue
        name, nets, model, values = instance(stripped)
        if model not in MERGED_MODELS:
            out.append(line)
            continue
        multiple = spice_number(values.pop("m", "1"))
        if multiple != int(multiple) or multiple < 1:
            raise NetlistError(f"{name} has m = {multiple}, which is no whole count")
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"{name} is a {model} with {len(nets)} terminals")
            drain, gate, source, bulk = nets
            if source < drain:
                drain, source = source, drain
                for first, second in (("ad", "as"), ("pd", "ps")):
                    if first in values or second in values:
                        values[first], values[second] = values.get(second, "0"), values.get(first, "0")
            nets = [drain, gate, source, bulk]
            summed = ("ad", "as", "pd", "ps")
        else:
            summed = ()
        fixed = tuple(sorted((key, spice_number(value)) for key, value in values.items() if key not in summed))
        key = (model, tuple(nets), fixed)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += int(multiple)
        for parameter in summed:
            if parameter in values:
                group["sums"][parameter] = group["sums"].get(parameter, 0.0) + multiple * spice_number(values[parameter])

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, nets, fixed = item
        group = groups[item]
        params = [f"{key}={value:.9g}" for key, value in fixed]
        params += [f"{key}={value / group['count']:.9g}" for key, value in sorted(group["sums"].items())]
        params.append(f"m={group['count']}")
        lines.append(" ".join([group["name"], *nets, model, *params]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="join the parallel fingers of an extracted netlist for simulation")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    if not args.extracted.is_file():
        raise NetlistError(f"{args.extracted} is missing")
    text = args.extracted.read_text(errors="replace")
    merged = merge_parallel(text)
    args.out.write_text(merged)
    print(f"{args.out}: {count_instances(merged)} instances from {count_instances(text)}")


def count_instances(text):
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("x"))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, ValueError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
