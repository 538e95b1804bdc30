#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    Parallel MOS fingers of an extraction as one device
# ==============================================================================

import re
import sys

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVES   = ("cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh")
SUMMED = ("w", "as", "ad", "ps", "pd")


def value(text):
    """A SPICE number with an optional scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def parameters(words, where):
    params = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"{where}: expected name=value, found {word!r}")
        name, text = word.split("=", 1)
        params[name.lower()] = text
    return params


def logical_lines(text):
    """Lines with their '+' continuations joined, numbered from 1."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def merge(text, multiplier=False):
    """The netlist with parallel fingers merged.

    By default each group becomes one device of the schematic's form, with w
    and the junction sizes summed and ng counted. PSP gives such a device less
    gate-drain fringe capacitance than the same fingers drawn apart, so with
    multiplier set the group is written instead as one finger's w with m set
    to the finger count, which simulates exactly as the fingers do.

    Returns the text and the MOS counts: read, written, and dropped as dummies
    with all four terminals on one net.
    """
    out = []
    groups = {}
    read = dropped = 0

    for number, line in logical_lines(text):
        where = f"line {number}"
        if not line or line.startswith("*"):
            out.append(line)
            continue
        head = line.split()[0].lower()
        if head in (".subckt", ".ends", ".end"):
            out.append(line)
            continue
        words = line.split()
        if head.startswith(("c", "r")):
            if len(words) != 4:
                raise ValueError(f"{where}: needs two nodes and a value: {line!r}")
            value(words[3])
            out.append(line)
            continue
        if not head.startswith("x"):
            raise ValueError(f"{where}: cannot read {line!r}")

        models = [index for index, word in enumerate(words) if "=" not in word][1:]
        model = words[models[-1]] if models else ""
        if model.lower() in PASSIVES and len(models) == 3:
            out.append(line)
            continue
        if model.lower() not in MOS_MODELS:
            raise ValueError(f"{where}: cannot read {line!r}")
        read += 1
        if len(models) != 5 or models[-1] != 5:
            raise ValueError(f"{where}: a MOS needs drain, gate, source and bulk: {line!r}")

        drain, gate, source, bulk = words[1:5]
        params = parameters(words[6:], where)
        for name in ("w", "l") + SUMMED:
            if name not in params:
                raise ValueError(f"{where}: {model} without {name}")
        if value(params.get("m", "1")) != 1:
            raise ValueError(f"{where}: multiplier m is not handled: {line!r}")
        if drain == gate == source == bulk:
            dropped += 1
            continue

        length = value(params["l"])
        extra = tuple(sorted((name, text) for name, text in params.items()
                             if name not in SUMMED + ("l", "ng", "m")))
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(length * 1e12), extra)
        fingers = int(round(value(params.get("ng", "1"))))
        if multiplier:
            if fingers != 1:
                raise ValueError(f"{where}: a multiplier merge needs single fingers: {line!r}")
            key += (round(value(params["w"]) * 1e12),)
        sizes = {name: value(params[name]) for name in SUMMED}
        if key not in groups:
            groups[key] = {"name": words[0], "model": model, "drain": drain, "gate": gate, "source": source,
                           "bulk": bulk, "l": params["l"], "extra": extra, "ng": 0,
                           **{name: 0.0 for name in SUMMED}}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
            sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
        group["ng"] += fingers
        for name in SUMMED:
            group[name] += sizes[name]

    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            extra = "".join(f" {name}={text}" for name, text in group["extra"])
            share = group["ng"] if multiplier else 1
            count = f"ng=1 m={group['ng']}" if multiplier else f"ng={group['ng']}"
            lines.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                         f"{group['model']} w={group['w'] / share * 1e6:.6g}u l={group['l']} {count} "
                         f"as={group['as'] / share * 1e12:.6g}p ad={group['ad'] / share * 1e12:.6g}p "
                         f"ps={group['ps'] / share * 1e6:.6g}u pd={group['pd'] / share * 1e6:.6g}u{extra}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", read, len(groups), dropped


def main(argv):
    multiplier = "--multiplier" in argv
    argv = [word for word in argv if word != "--multiplier"]
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py [--multiplier] EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as source:
        text = source.read()
    merged, read, written, dropped = merge(text, multiplier)
    with open(argv[2], "w") as target:
        target.write(merged)
    print(f"merge_fingers: {read} MOS devices in, {written} out, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
