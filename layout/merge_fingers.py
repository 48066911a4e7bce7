"""The drawn Gilbert core's extracted netlist with each device's fingers joined.

    python3 layout/merge_fingers.py MAGIC_SPICE SCHEMATIC OUT

Magic extracts a kit generator's multi-finger MOS as one device a finger (the core's
20 devices come out as 146), and every simulation of the IP pays for each of them.
This joins, and changes nothing else:

- MOS fingers of one model, one length and one finger width, whose gate, bulk and
  {drain, source} nets are the same (a finger's drain and source alternate along the
  row), become one device: w = the sum of the widths, nf = the count of fingers, and
  ad and pd the sums of the fingers' areas and perimeters on the drain net, as and ps
  those on the source net, so that every junction area and perimeter that Magic found
  stays on its net. The two units of a device (its a and b halves
  on the common centroid) sit on the same nets and join as well; the schematic's
  device is the same two-unit total, and kit mismatch scales with the total area.
- Resistors and the extracted capacitors stay as Magic wrote them.
- The netlist is wrapped in `.subckt` with the schematic's ports, in the schematic's
  order; an internal net whose name ngspice would misread ('#', '/') is renamed.

A line that is not a device, a capacitor, a comment or blank, a device with a missing
size, or a schematic port that the layout does not have, fails (exit 1): the netlist
is then not written.
"""
import re
import sys
from collections import OrderedDict


class ExtractionError(Exception):
    pass


MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def params(words, where):
    out = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ExtractionError(f"{where}: {word!r} is not a name=value")
        key, value = word.split("=", 1)
        try:
            out[key.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"{where}: {key} = {value!r} is not a number") from None
    return out


def read_magic(text):
    """(mos, others, nets) of a flat Magic netlist: mos as (model, d, g, s, b, params)."""
    mos, others, nets = [], [], set()
    for number, line in enumerate(text.splitlines(), 1):
        # Magic marks a capacitor to the substrate with a trailing '$ **FLOATING' comment
        words = line.split(" $ ")[0].split()
        where = f"line {number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "X":
            pos = [w for w in words[1:] if "=" not in w]
            if len(pos) < 2:
                raise ExtractionError(f"{where}: a device with no model")
            model, terminals = pos[-1], pos[:-1]
            p = params([w for w in words[1:] if "=" in w], where)
            if MOS.match(model):
                if len(terminals) != 4:
                    raise ExtractionError(f"{where}: a MOS with {len(terminals)} terminals")
                for key in ("w", "l", "ad", "as", "pd", "ps"):
                    if key not in p:
                        raise ExtractionError(f"{where}: a MOS with no {key}")
                mos.append((model, *terminals, p))
            else:
                others.append(("X", terminals, model, p))
            nets.update(terminals)
        elif head == "C":
            if len(words) != 4:
                raise ExtractionError(f"{where}: a capacitor is 'Cn a b value'")
            others.append(("C", words[1:3], words[3], {}))
            nets.update(words[1:3])
        else:
            raise ExtractionError(f"{where}: {line.strip()!r} is neither a device nor a capacitor")
    if not mos:
        raise ExtractionError("no MOS device in the netlist")
    return mos, others, nets


def join_fingers(mos):
    """One device for each set of fingers in parallel (see the module's notes)."""
    groups = OrderedDict()
    for model, d, g, s, b, p in mos:
        key = (model, round(p["l"], 6), round(p["w"], 6), g, b, frozenset((d, s)))
        groups.setdefault(key, []).append((d, s, p))
    joined = []
    for (model, l, w, g, b, _), fingers in groups.items():
        d, s = fingers[0][0], fingers[0][1]
        # each finger's ad/pd belong to its drain net and as/ps to its source net, which
        # alternate from finger to finger: sum them by net
        area, perimeter = {d: 0.0, s: 0.0}, {d: 0.0, s: 0.0}
        for fd, fs, p in fingers:
            area[fd] += p["ad"]
            perimeter[fd] += p["pd"]
            area[fs] += p["as"]
            perimeter[fs] += p["ps"]
        if d == s:  # a dummy: every terminal on one net
            total = {k: sum(f[2][k] for f in fingers) for k in ("ad", "as", "pd", "ps")}
        else:
            total = {"ad": area[d], "as": area[s], "pd": perimeter[d], "ps": perimeter[s]}
        joined.append((model, d, g, s, b, {"w": w * len(fingers), "l": l, "nf": len(fingers), **total}))
    return joined


def ports_of(schematic_text, name="gilbert_core"):
    for line in schematic_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ExtractionError(f"the schematic has no .subckt {name}")


def safe(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def write(ports, mos, others, nets, name="gilbert_core", source="Magic"):
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ExtractionError(f"ports not in the layout: {' '.join(missing)}")
    rename = {n: (n if n in ports else safe(n)) for n in nets}
    if len(set(rename.values())) != len(rename):
        raise ExtractionError("two nets fall on one name when made safe")
    fmt = lambda v: f"{v:.6g}"
    lines = [f"* {name}: generated by layout/merge_fingers.py from {source}'s flat extraction",
             "* (capacitance only) of build/layout/gilbert_core.gds; each device's fingers joined",
             f".subckt {name} {' '.join(ports)}"]
    for i, (model, d, g, s, b, p) in enumerate(sorted(mos, key=lambda m: m[:5])):
        size = " ".join(f"{k}={fmt(v)}" for k, v in p.items())
        lines.append(f"XM{i} {rename[d]} {rename[g]} {rename[s]} {rename[b]} {model} {size}")
    # Magic writes the capacitors in an order that changes from run to run: sort them
    others = sorted(others, key=lambda o: (o[0] == "C", o[1] if o[0] == "C" else []))
    for i, (kind, terminals, value, p) in enumerate(others):
        nodes = " ".join(rename[t] for t in terminals)
        if kind == "C":
            lines.append(f"C{i} {nodes} {value}")
        else:
            size = " ".join(f"{k}={fmt(v)}" for k, v in p.items())
            lines.append(f"XR{i} {nodes} {value} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            mos, others, nets = read_magic(f.read())
        with open(argv[2]) as f:
            ports = ports_of(f.read())
        text = write(ports, join_fingers(mos), others, nets)
    except (OSError, ExtractionError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as f:
        f.write(text)
    print(f"merge_fingers: {len(mos)} fingers joined into {len(join_fingers(mos))} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
