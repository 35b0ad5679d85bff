# ============================================================================
# merge.py    Parallel MOS fingers of an extracted netlist as one device
# ============================================================================
#
# Magic writes each finger of a multi-finger PCell as its own device. The
# kit's MOS model is not finger-consistent (a 200 um NMOS gate driven at
# 915 MHz loses 7.4 uW as ng=20 and 2.8 uW as twenty ng=1 devices), so the
# fingers are joined back into one device with ng, as the schematic has it.
# Junction areas and perimeters add up; capacitors and all else are kept.
# Usage: merge.py EXTRACTED OUTPUT

import re
import sys

UNITS = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"can't read '{text}'")
    return float(match[1]) * UNITS[match[2].lower()]


def main():
    source, output = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and re.fullmatch(r"sg13_[hl]v_[np]mos", words[5]):
            drain, gate, source_net, bulk, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:])
            # one orientation for both ends, so a mirrored finger joins its neighbours
            if drain > source_net:
                drain, source_net = source_net, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (drain, gate, source_net, bulk, model, values["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(values)
        else:
            kept.append(line)

    body = ["* joined fingers"]
    for index, key in enumerate(order):
        drain, gate, source_net, bulk, model, length = key
        fingers = groups[key]
        total = {name: sum(number(finger[name]) for finger in fingers) for name in ("w", "ad", "as", "pd", "ps")}
        body.append(f"XM{index} {drain} {gate} {source_net} {bulk} {model} w={total['w']:.6g} l={length} "
                    f"ng={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} "
                    f"ps={total['ps']:.6g}")
    written = list(kept)
    at = next(index for index, line in enumerate(written) if line.startswith(".ends"))
    written[at:at] = body
    with open(output, "w") as merged:
        merged.write("\n".join(written) + "\n")
    count = sum(len(fingers) for fingers in groups.values())
    print(f"{output}: {count} fingers joined into {len(order)} devices")


if __name__ == "__main__":
    main()
