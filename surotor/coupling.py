from surotor.netlist import NetlistError, spice_number, subckt_lines

RING_NODES = ["o0p", "o1p", "o2p", "o3p", "o0n", "o1n", "o2n", "o3n"]
INJECTORS = ("injp", "injn")


def couplings(text, name="ring_core"):
    """Wiring capacitance (farads) between every pair of nets in subcircuit name, keyed by the sorted pair.

    Capacitors between the same two nets add up, in either order. A capacitor line that cannot be read
    raises NetlistError, and so does a subcircuit without any, which is no extraction.
    """
    found = {}
    for line in subckt_lines(text, name):
        if line[0].lower() != "c":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"cannot read capacitor {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise NetlistError(f"cannot read the value of {line!r}") from None
        if value < 0:
            raise NetlistError(f"negative capacitor {line!r}")
        first, second = words[1], words[2]
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise NetlistError(f"subcircuit {name} holds no wiring capacitor")
    return found


def injector_coupling(found, nodes=RING_NODES):
    """{node: (to injp, to injn)} in farads; a node that couples to neither line raises NetlistError."""
    result = {}
    for node in nodes:
        pair = tuple(found.get(tuple(sorted((node, line))), 0.0) for line in INJECTORS)
        if not any(pair):
            raise NetlistError(f"{node} couples to neither injector line")
        result[node] = pair
    return result


def worst_imbalance(result):
    """(node, |injp - injn|) of the node with the largest difference; the first such node on a tie."""
    node = max(result, key=lambda key: abs(result[key][0] - result[key][1]))
    return node, abs(result[node][0] - result[node][1])


def report(text, name="ring_core"):
    """The bench's printed lines for the netlist's text."""
    result = injector_coupling(couplings(text, name))
    lines = []
    for node, (to_injp, to_injn) in result.items():
        lines.append(f"{node}_injp_ff = {to_injp * 1e15:.4f}")
        lines.append(f"{node}_injn_ff = {to_injn * 1e15:.4f}")
    node, imbalance = worst_imbalance(result)
    lines.append(f"worst node {node}")
    lines.append(f"inj_imbalance_ff = {imbalance * 1e15:.4f}")
    return lines

