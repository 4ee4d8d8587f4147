#!/usr/bin/env python3
# ----------------------------------------------------------------------
# merge_fingers.py  extracted netlist with fingers as one device
# ----------------------------------------------------------------------
"""usage: merge_fingers.py EXTRACTED SCHEMATIC CELL OUTPUT"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def clean_net(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def schematic_ports(text, cell):
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return fields[2:]
    raise NetlistError(f"no .subckt {cell} in the schematic")


def parse_mos(fields):
    model_at = next((k for k, field in enumerate(fields) if MOS.fullmatch(field)), None)
    if model_at != 5:
        raise NetlistError(f"MOS line without four terminals: {' '.join(fields)}")
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value: {field}")
        params[key.lower()] = number(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"MOS line without {key}: {' '.join(fields)}")
    count = params.pop("m", 1.0) * params.pop("mult", 1.0)
    if count != 1.0:
        raise NetlistError(f"multiplied finger, which this merge does not expect: {' '.join(fields)}")
    return fields[1:5], fields[5], params


def parse_passive(fields):
    """Terminals, model and sizes of a MIM capacitor or a poly resistor. A
    MIM's plates are kept in order, because its top plate comes first."""
    model_at = next(k for k, field in enumerate(fields) if PASSIVE.fullmatch(field))
    if model_at < 3:
        raise NetlistError(f"passive device without two terminals: {' '.join(fields)}")
    sizes = []
    for field in fields[model_at + 1:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value: {field}")
        if key.lower() in ("m", "mult"):
            raise NetlistError(f"multiplied unit, which this merge does not expect: {' '.join(fields)}")
        sizes.append((key.lower(), round(number(value), 4)))
    nets = fields[1:model_at]
    model = fields[model_at]
    ends = tuple(nets[:2]) if "cap_mim" in model.lower() else frozenset(nets[:2])
    key = (model.lower(), ends, tuple(nets[2:]), tuple(sorted(sizes)))
    return nets, model, fields[model_at + 1:], key


def merge(extracted, ports):
    """Fingers on the same gate, body, length and drain-source pair become one
    device with the summed width and junctions and the finger count as nf,
    as the schematic writes them. Magic writes each finger apart, which costs
    ngspice about twice the schematic's time. Equal MIM or resistor units in
    parallel become one instance with their count as m."""
    groups, order, others, fingers = {}, [], [], 0
    units, unit_order = {}, []
    for line in logical_lines(extracted):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("."):
            continue
        if head.startswith("x") and any(MOS.fullmatch(field) for field in fields):
            (drain, gate, source, body), model, params = parse_mos(fields)
            fingers += 1
            key = (model.lower(), gate, body, frozenset((drain, source)), round(params["l"], 4))
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "model": model, "l": params["l"],
                               "nf": 0, **{name: 0.0 for name in SUMMED}}
                order.append(key)
            group = groups[key]
            if drain != group["drain"]:
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            group["nf"] += 1
            for name in SUMMED:
                group[name] += params[name]
        elif head.startswith("x") and any(PASSIVE.fullmatch(field) for field in fields):
            nets, model, sizes, key = parse_passive(fields)
            if key not in units:
                units[key] = {"line": [fields[0], *map(clean_net, nets), model, *sizes], "count": 0}
                unit_order.append(key)
            units[key]["count"] += 1
        elif head[0] in "xc":
            others.append(fields)
        else:
            raise NetlistError(f"element that this merge does not know: {line}")
    if not fingers:
        raise NetlistError("no MOS device in the extraction")

    body = []
    for index, key in enumerate(order):
        group = groups[key]
        nets = [clean_net(net) for net in (group["drain"], key[1], group["source"], key[2])]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in ("w", "l", "ad", "as", "pd", "ps"))
        body.append(f"XM{index} {' '.join(nets)} {group['model']} {sizes} nf={group['nf']}")
    for key in unit_order:
        unit = units[key]
        count = f" m={unit['count']}" if unit["count"] > 1 else ""
        body.append(" ".join(unit["line"]) + count)
    for fields in others:
        value_at = 3 if fields[0][0].lower() == "c" else None
        nets = []
        for k, field in enumerate(fields[1:], 1):
            if "=" in field or k == value_at or field.lower().startswith("sky130_fd_pr__"):
                break
            nets.append(k)
        body.append(" ".join(clean_net(f) if k in nets else f for k, f in enumerate(fields)))
    names = {clean_net(port) for port in ports}
    used = {field for line in body for field in line.split()[1:]}
    missing = sorted(names - used)
    if missing:
        raise NetlistError(f"ports with no net in the extraction: {' '.join(missing)}")
    passives = sum(unit["count"] for unit in units.values())
    return body, (fingers, len(order)), (passives, len(units))


def main(argv):
    if len(argv) != 5:
        raise NetlistError("usage: merge_fingers.py EXTRACTED SCHEMATIC CELL OUTPUT")
    extracted_path, schematic_path, cell, output = argv[1:]
    with open(extracted_path) as handle:
        extracted = handle.read()
    with open(schematic_path) as handle:
        ports = schematic_ports(handle.read(), cell)
    body, (fingers, devices), (passives, instances) = merge(extracted, ports)
    with open(output, "w") as handle:
        handle.write(f"* {cell}: written by scripts/merge_fingers.py from Magic's flat extraction\n")
        handle.write(f"* {fingers} MOS fingers merged into {devices} devices, "
                     f"{passives} MIM and resistor units into {instances} instances\n")
        handle.write(f".subckt {cell} {' '.join(clean_net(port) for port in ports)}\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {cell}\n")
    print(f"{cell}: {fingers} MOS fingers merged into {devices} devices, "
          f"{passives} MIM and resistor units into {instances} instances")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
