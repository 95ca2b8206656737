#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ----------------------------------------------------------------------------
# Magic extracts every finger group of the core as a device of its own, which
# made the extracted core simulate two to three times slower than its
# schematic. Fingers that share gate, bulk, length and the same two
# diffusion nets become one device with their widths, finger counts and
# junction areas added. Capacitors and every other line are kept as they are.

import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if not match or match.group(2).lower() not in scale:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def merge(lines):
    """Lines of a flat netlist with parallel MOS fingers merged."""
    out, groups, order = [], {}, []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(m in words for m in MOS):
            out.append(line)
            continue
        model = next(m for m in MOS if m in words)
        index = words.index(model)
        if index != 5:
            raise NetlistError(f"line {number}: expected four nets before {model}")
        drain, gate, source, bulk = words[1:5]
        params = {}
        for word in words[index + 1:]:
            if "=" not in word:
                raise NetlistError(f"line {number}: unreadable parameter {word}")
            key, text = word.split("=", 1)
            params[key.lower()] = text
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"line {number}: no {key}")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source,
                           "gate": gate, "bulk": bulk, "model": model, "l": params["l"],
                           "ng": 0, "rest": {k: v for k, v in params.items()
                                             if k not in SUMMED + ("l", "ng", "m")},
                           **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        if params.get("m", "1") != "1":
            raise NetlistError(f"line {number}: m={params['m']} is not merged")
        group["ng"] += int(params.get("ng", "1"))
        group["w"] += value(params["w"])
        for own, other in (("ad", "as"), ("pd", "ps")):
            first, second = (other, own) if swapped else (own, other)
            group[own] += value(params.get(first, "0"))
            group[other] += value(params.get(second, "0"))

    written = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in group["rest"].items())
        written.append(
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {extra}".rstrip())
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    path = Path(args.source)
    if not path.is_file():
        print(f"merge_fingers: no such file: {path}", file=sys.stderr)
        return 2
    text = path.read_text(errors="replace")
    if re.search(r"^\+", text, re.MULTILINE):
        print(f"merge_fingers: {path}: continuation lines are not read", file=sys.stderr)
        return 2
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        print(f"merge_fingers: {path}: no subckt", file=sys.stderr)
        return 2
    try:
        lines = merge(text.splitlines())
    except NetlistError as error:
        print(f"merge_fingers: {path}: {error}", file=sys.stderr)
        return 2
    before = sum(1 for line in text.splitlines() if any(m in line.split() for m in MOS))
    after = sum(1 for line in lines if any(m in line.split() for m in MOS))
    Path(args.target).write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {before} MOS devices as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
