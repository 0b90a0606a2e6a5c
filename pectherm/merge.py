# ============================================================================
# merge.py   Parallel fingers of an extracted netlist as one device
# ============================================================================
"""Reduce signoff's extracted netlist of a drawn cell for the channel benches.

Magic extracts every finger of the linearizer's arrays as its own device, about
a thousand of them, and the channel's transients then run three to four times
slower than on the schematic. Fingers that share all four nets and their size
are written back as one device of ng fingers with the summed width and
junctions, which the kit model simulates as the same gate area, with the
mismatch of the whole area. Capacitors and every other line are kept as read.

    python3 -m pectherm.merge EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"value {text!r} is not a plain number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_device(line):
    """Name, nets, model and parameters of one MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unparsed field {field!r} in: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"device without {key}: {line.strip()}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"device already has fingers or copies: {line.strip()}")
    return fields[0], fields[1:5], fields[5], params


def merge_lines(lines):
    """Lines of one netlist with parallel fingers merged, in first-seen order."""
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device

        # source and drain are alike, so order them to find every parallel finger
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        rest = tuple((key, text) for key, text in params.items() if key not in SUMMED)
        key = (drain, gate, source, bulk, model, params["w"], rest)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += value(params.get(field, "0"))

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        drain, gate, source, bulk, model, _, rest = item
        group = groups[item]
        sums = group["sums"]
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"w={sums['w']:.6g}", f"ng={group['count']}"]
        fields += [f"{key}={text}" for key, text in rest]
        fields += [f"{field}={sums[field]:.6g}" for field in ("ad", "as", "pd", "ps")]
        text.append(" ".join(fields) + "\n")
    return text


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m pectherm.merge EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(args[0]) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError("continuation lines are not handled")
        merged = merge_lines(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(args[1], "w") as handle:
        handle.write(f"* Written by 'python3 -m pectherm.merge {args[0]} {args[1]}'; do not edit.\n")
        handle.writelines(merged)
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in merged if parse_device_merged(line))
    print(f"merge: {before} devices into {after}")
    return 0


def parse_device_merged(line):
    fields = line.split()
    return len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5] in MOS_MODELS


if __name__ == "__main__":
    sys.exit(main())
