# ==============================================================================
# merge.py    Parallel fingers of the extracted core as one device each
# ==============================================================================
"""Usage: python3 -m leprect.merge EXTRACTED MERGED

Magic extracts every finger of a transistor as a device of its own, and
every dummy too, so the extracted core holds five times the transistors of
its schematic and each whole-circuit run costs as much more. Fingers of one
model and length that share gate, body and the pair of drain and source
nets are written as one device with nf fingers, their widths and junction
areas and perimeters summed (swapped where a finger's drain is the other's
source). A transistor whose four terminals are one net carries no current
and loads no net, and is left out. Every other line, the parasitic
capacitors among them, is copied as it is.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"expected name=value, found {word!r}")
        found[key.lower()] = float(value)
    return found


def merge(text):
    """(merged netlist, transistors read, devices written)."""
    out, groups, order, read = [], {}, [], 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.fullmatch(words[5]):
            read += 1
            drain, gate, source, body, model = words[1:6]
            values = parameters(words[6:])
            if not {"w", "l"} <= values.keys():
                raise ValueError(f"transistor without w or l: {line}")
            if drain == gate == source == body:
                continue
            key = (model, gate, body, tuple(sorted((drain, source))), values["l"], values.get("nf", 1.0))
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "count": 0, **{name: 0.0 for name in SUMMED}}
                order.append(key)
                out.append(key)
            group = groups[key]
            if drain != group["drain"]:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            group["count"] += values.get("nf", 1.0)
            for name in SUMMED:
                group[name] += values.get(name, 0.0)
        else:
            out.append(line)
    lines = []
    for index, item in enumerate(out):
        if isinstance(item, tuple):
            model, gate, body, _, length, _ = item
            group = groups[item]
            lines.append(f"XM{index} {group['drain']} {gate} {group['source']} {body} {model} "
                         f"w={group['w']:.6g} l={length:.6g} nf={group['count']:.6g} "
                         f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
        else:
            lines.append(item)
    return "\n".join(lines), read, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[0], file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge: no extracted netlist {source}", file=sys.stderr)
        return 1
    text, read, written = merge(source.read_text())
    if read == 0:
        print(f"merge: {source} holds no transistor", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(f"* merged by leprect/merge.py from {source.name}\n{text}")
    print(f"merge: {read} transistors read, {written} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
