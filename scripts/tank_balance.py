#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tank_balance.py  extracted capacitance of each tank side
# ----------------------------------------------------------------------
"""usage: tank_balance.py NETLIST P_NETS N_NETS LIMIT_PCT

P_NETS and N_NETS are comma-separated net lists, one for each tank side.
A side's capacitance is every extracted capacitor with exactly one end on
the side's nets. The nodes behind a side are the bottom plates of the MIM
capacitors whose top plates sit on the side, and they are summed the same
way. Exits 1 when either difference is over LIMIT_PCT."""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BalanceError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise BalanceError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def read(text):
    capacitors, plates = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        # Magic marks substrate capacitors with an inline comment
        fields = raw.split(" $")[0].split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].startswith("+"):
            raise BalanceError(f"line {number}: continuation lines are not expected")
        head = fields[0][0].lower()
        if head == "c":
            if len(fields) != 4:
                raise BalanceError(f"line {number}: capacitor without two nets and a value: {raw}")
            capacitors.append((fields[1], fields[2], farads(fields[3])))
        elif head == "x" and MIM in fields:
            if fields.index(MIM) != 3:
                raise BalanceError(f"line {number}: MIM without two plates: {raw}")
            plates.append((fields[1], fields[2]))
    if not capacitors:
        raise BalanceError("no extracted capacitor in the netlist")
    return capacitors, plates


def side_capacitance(capacitors, nets):
    return sum(value for a, b, value in capacitors if (a in nets) != (b in nets))


def difference_pct(p, n):
    if p <= 0 or n <= 0:
        raise BalanceError(f"a side without capacitance: {p:g} and {n:g} F")
    return 100.0 * (p - n) / (0.5 * (p + n))


def balance(text, p_nets, n_nets):
    capacitors, plates = read(text)
    touched = {net for a, b, _ in capacitors for net in (a, b)}
    for net in p_nets | n_nets:
        if net not in touched:
            raise BalanceError(f"net {net} has no extracted capacitance")
    figures = {}
    for name, first, second in (("", p_nets, n_nets), ("behind_", None, None)):
        if first is None:
            first = {bottom for top, bottom in plates if top in p_nets}
            second = {bottom for top, bottom in plates if top in n_nets}
            if not first or not second:
                raise BalanceError("no MIM capacitor on one of the tank sides")
        p = side_capacitance(capacitors, first)
        n = side_capacitance(capacitors, second)
        figures[f"{name}tankp_fF"] = p * 1e15
        figures[f"{name}tankn_fF"] = n * 1e15
        figures[f"{name}difference_pct"] = difference_pct(p, n)
    return figures


def nets(text):
    names = {name for name in text.split(",") if name}
    if not names:
        raise BalanceError(f"no nets in {text!r}")
    return names


def main(argv):
    if len(argv) != 5:
        raise BalanceError("usage: tank_balance.py NETLIST P_NETS N_NETS LIMIT_PCT")
    path, p_text, n_text, limit_text = argv[1:]
    try:
        limit = float(limit_text)
    except ValueError:
        raise BalanceError(f"limit is not a number: {limit_text}") from None
    with open(path) as handle:
        figures = balance(handle.read(), nets(p_text), nets(n_text))
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    over = [key for key in figures if key.endswith("pct") and abs(figures[key]) > limit]
    if over:
        print(f"tank_balance: {' and '.join(over)} over {limit:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BalanceError, OSError) as error:
        sys.exit(f"tank_balance: {error}")
