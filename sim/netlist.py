"""Reading and rewriting SPICE netlists: subcircuits, their instances and devices."""
from sim.spice import BenchError


def logical_lines(text):
    """SPICE lines with their '+' continuations joined; comments and blank lines kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    """Port names of .subckt NAME in a netlist text."""
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            return [t for t in tokens[2:] if "=" not in t]
    raise BenchError(f"no .subckt {name} in the netlist")


def subckt_body(text, name):
    """Logical lines between .subckt NAME and its .ends."""
    body, inside = [], False
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            inside = True
        elif inside and tokens[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise BenchError(f"no .subckt {name} in the netlist")


def device_nodes(line):
    """Name, nodes, model and parameters of a subcircuit instance line (X name n1 .. nk model p=v ..)."""
    tokens = line.split()
    plain = [i for i, t in enumerate(tokens) if "=" not in t]
    model_at = plain[-1]
    return tokens[0], tokens[1:model_at], tokens[model_at], tokens[model_at + 1:]


def instance_nets(line, ports):
    """Pin name (upper case) to net, for an instance of a subcircuit with these ports."""
    _, nodes, _, _ = device_nodes(line)
    if len(nodes) != len(ports):
        raise BenchError(f"{line.split()[0]} has {len(nodes)} nodes, its cell {len(ports)} ports")
    return {port.upper(): net for port, net in zip(ports, nodes)}


def cell_devices(cell_text, cell, seed):
    """Devices of a cell reached from the devices that seed() picks, through the cell's internal
    nodes only (never through a port), in the cell's own order. The order fixes the deck's
    matrix, so it must not follow the order in which the search met them."""
    ports = {p.upper() for p in subckt_ports(cell_text, cell)}
    devices = [device_nodes(line) for line in subckt_body(cell_text, cell)
               if line.split()[0][0] in "xX"]
    chosen = [d for d in devices if seed(d)]
    frontier = {n.upper() for d in chosen for n in d[1]} - ports
    seen = set(frontier)
    while frontier:
        node = frontier.pop()
        for d in devices:
            if d not in chosen and node in {n.upper() for n in d[1]}:
                chosen.append(d)
                new = {n.upper() for n in d[1]} - ports - seen
                seen |= new
                frontier |= new
    return [d for d in devices if d in chosen]


def copy_devices(devices, prefix, nets):
    """Device lines with the cell's ports mapped through nets and its internal nodes prefixed."""
    lines = []
    for name, nodes, model, parameters in devices:
        mapped = [nets.get(n.upper(), f"{prefix}_{n}") for n in nodes]
        lines.append(" ".join([f"x{prefix}_{name[1:]}", *mapped, model, *parameters]))
    return lines


def substitute(product_text, replacements):
    """The product netlist with exactly the named instance lines replaced; each must be there once."""
    found = {name: 0 for name in replacements}
    out = []
    for line in logical_lines(product_text):
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        if name in replacements:
            found[name] += 1
            out.extend(replacements[name])
        else:
            out.append(line)
    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        raise BenchError("product netlist instances not found exactly once: "
                         + ", ".join(f"{name} ({count})" for name, count in wrong.items()))
    return "\n".join(out) + "\n"
