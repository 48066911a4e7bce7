"""The spot-defect campaign on the Gilbert core (make faults; outside CI).

At tt, on copies of the netlist (src/ never changes). From the parsed src/gilbert_core.sp,
for every device of the core (both units a and b, and the two degeneration resistors):

- short:  1 ohm across each pair of its terminals;
- bridge: 1 kohm across each pair of its terminals;
- open:   each terminal but the body cut from its net and tied back through 1 Gohm in
          series. The 1 Gohm keeps the matrix solvable and carries no DC into a gate, so an
          open gate keeps its net's DC and loses only the signal (1 Gohm with a gate's 0.03
          to 0.15 pF is 30 to 150 us, against a 2 us run that starts from the operating
          point): the optimistic end of a floating gate; a gate pulled to a rail is not
          modelled.

The body (the 4th terminal of a MOS, the 3rd of res_high_po) is the p-substrate, tied to
VSS by taps all over the core: a short or bridge to it (a junction or an oxide pinhole to
the substrate) is a fault like any other, but it has no open (a device cannot be cut from
the substrate it is built in). Devices whose terminals are all on one net (the dummies, all
on VSS) are left out: no short, bridge or open on them changes the circuit. Terminal pairs
on one net would be left out for the same reason (the core has none). One named fault is
added: NAMED, a resistor between the Gm pair's outputs csp and csn (see there).

Faults whose faulted netlists are the same circuit (the same elements on the same nodes
with the same values, instance names aside) form a class, simulated once and counted for
every member: a short across X-Y is one circuit whichever device's terminals it was put
on, and the units a and b are identical devices on identical nodes.

For each class, in build/faults/CLASS/: copies of the library cells (only gilbert_core
changed), a signoff configuration that points [library] schematic at them and includes
the locked limits, and three runs through `signoff sim --schematic` at tt, one ngspice
thread each (the benches under names of their own, BENCHES, so that no row judges them):

- dc:   the analog IP (bielt_analog) at its operating point, test mode off (a0 a1 tone ten
        clkc at VSS, IBIAS 100 uA, LO pins at 0 V through 50 ohm, the IF pins' loads);
        flagged when any node of the IP moves by more than DC_WINDOW_V from the fault-free
        run or the supply current by more than IDD_WINDOW of it. A second, tester-like
        column uses the IP's pins and the supply current only.
- bist: the whole IP's self-test (benches/bist.sp with a 20 ps largest step, BIST_TRAN;
        meas.signature); caught when PASS is
        low at the end (pass = 0), whether or not DONE rose.
- conv: for each class that the signature misses (and for the fault-free and named
        classes): conversion gain (meas.conv) and the IF level, the 5 MHz tone at the IF
        pins in mV peak differential, from the -30 dBm RF of benches/conv.sp.

Every run's cells.spice is read back and its gilbert_core must be the class's faulted
netlist. A run that crashes or leaves a figure unread makes its class "no result", never
caught or missed; the command then exits non-zero after writing the summary. A class
whose result.json matches its netlist and the rest of the circuit and benches (CONTEXT)
is not run again (the campaign can be resumed).

    python tools/faults.py list                 every fault with its class, and the counts
    python tools/faults.py run [-j 4] [--limit N] [--only CLASS,...]
    python tools/faults.py summary              summary.md and table.csv from the results so far
    python tools/faults.py named                the named bridge's resistance for a 10 dB
                                                loss (core bench, bisection)
"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CONFIG = "signoff/bielt.toml"
LIMITS = "signoff/bielt.limits.toml"
CORE = "gilbert_core"
CORNER = "tt"  # the campaign is at typical: no mismatch, so units a and b stay identical
OUT = Path("build/faults")

SHORT_OHM = 1.0
BRIDGE_OHM = 1e3
OPEN_OHM = 1e9
OPEN_NODE = "flt_open"
FAULT_R = "Rflt"

# The named fault: the resistive short across the transconductor that costs 10 dB of
# gain and moves no DC node. csp and csn, the Gm pair's outputs, sit at one DC by
# symmetry (each side its own tail and bleed, the same currents), so a resistor between
# them carries no DC current and moves nothing; it shunts the differential RF current
# away from the quad. 115 ohm: `faults.py named` (core bench at tt, bisection on
# the resistance) gave 10.0 dB of loss there. The other pairs at one DC do not serve:
# across sp-sn it parallels Rdeg and raises the gain; across rfp-rfn it loads the port,
# whose own voltage is the gain's reference; across the core's ifp-ifn it is a load
# shunt, not a short across the transconductor.
NAMED = [{"name": "named_bridge_csp_csn", "a": "csp", "b": "csn", "ohm": 115.0,
          "about": "the resistive short across the transconductor's outputs (10 dB of gain, no DC move)"}]
NAMED_TARGET_DB = 10.0

# The DC test's windows, against the fault-free run at the same corner. At tt with no
# mismatch the fault-free operating point repeats to the microvolt, so any window is a
# choice: 50 mV and 5% sit above the mismatch of the matched pairs (a few mV at the IF
# nodes) and far inside what a production DC test must allow across process, supply and
# temperature (the IF pins' DC alone spans 0.35 to 0.90 V over the corners and crossings,
# datasheet, IF output common mode). With every internal node read, the DC column is an
# upper bound of what a DC test could catch; the pins' column is closer to a tester's.
DC_WINDOW_V = 0.05  # every node of the IP
IDD_WINDOW = 0.05   # relative change of the supply current
# The IP's pins (bielt_analog's ports at the top of the dc deck) for the tester-like DC column
PINS = ["rfp", "rfn", "lop", "lon", "ifp", "ifn", "ibias", "tstp", "tstn", "verdict"]

# Terminal names of each device model; the body is "b".
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8_hvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__res_high_po": ("r0", "r1", "b"),
    "sky130_fd_pr__res_xhigh_po": ("r0", "r1", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
}
BODY = "b"

# The benches under their own names: signoff sim exits 1 when a row of the limits file
# misses (signature_pass on bist, the gain rows on conv), which a caught fault does on
# purpose; under these names no row judges them, so a non-zero exit is a failed run.
BENCHES = {"dc": "fault_dc", "bist": "fault_bist", "conv": "fault_conv"}

# The campaign's bist: benches/bist.sp with the transient's largest step 20 ps instead of
# 10 ps, so that the 85 classes fit in about 2 hours on 7 cores (a bist run 11 min at
# 10 ps, about 7.5 min at 20 ps, tt). At tt the two steps gave the same signature
# (01110, PASS) and the comparator's input (out - thr) at every decision within 0.35 mV
# of each other over 0.7-2.05 us (a run of each, signoff sim, the drawn core extracted),
# against 1.9-43 mV of margin; the rows' bist keeps 10 ps.
BIST_TRAN = ("tran 10p 2.05u 1.9u 10p", "tran 10p 2.05u 1.9u 20p")


def bist_deck():
    """The campaign's copy of benches/bist.sp (see BIST_TRAN); fails if the line moved."""
    text = (ROOT / "benches" / "bist.sp").read_text()
    if text.count(BIST_TRAN[0] + "\n") != 1:
        raise NetlistError(f"benches/bist.sp has no single line '{BIST_TRAN[0]}'")
    head = ("* generated by tools/faults.py from benches/bist.sp: the campaign's bist, its largest "
            "step 20 ps (BIST_TRAN)\n")
    return head + text.replace(BIST_TRAN[0] + "\n", BIST_TRAN[1] + "\n")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """A netlist that the campaign cannot read."""


class RunError(Exception):
    """A run that crashed or left a figure unread."""


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise NetlistError(f"{text!r} is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


# ---- the netlist ------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str          # "x" (a kit subcircuit), "m", "r" or "c"
    model: str         # the kit model, or "r"/"c" for an ideal element
    nodes: tuple
    params: tuple      # "key=value" tokens (x, m) or the value (r, c)
    terminals: tuple
    span: tuple = (0, 0)  # first and last physical line in the file

    def signature(self):
        """What the element is, without its instance name."""
        if self.kind in "rc":
            return (self.kind, tuple(sorted(self.nodes)), spice_number(self.params[0]))
        return (self.model, self.nodes, tuple(sorted(self.params)))

    def line(self, nodes=None):
        return " ".join([self.name, *(nodes or self.nodes), *([] if self.kind in "rc" else [self.model]), *self.params])


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list
    lines: list        # the file's physical lines
    ends: int          # index of the .ends line


def logical_lines(text):
    """(first, last physical line, tokens) of each element or dot line; comments dropped."""
    out = []
    lines = text.split("\n")
    for i, raw in enumerate(lines):
        body = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not out:
                raise NetlistError(f"line {i + 1}: a continuation with nothing before it")
            first, _, tokens = out[-1]
            out[-1] = (first, i, tokens + body[1:].split())
            continue
        out.append((i, i, body.split()))
    return lines, out


def parse_subckt(text, name=CORE):
    """The subcircuit `name` of a netlist's text, every element read; NetlistError otherwise."""
    lines, logical = logical_lines(text)
    start = [k for k, (_, _, t) in enumerate(logical) if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower()]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} definitions of .subckt {name}")
    k0 = start[0]
    ports = tuple(p.lower() for p in logical[k0][2][2:] if "=" not in p)
    devices, ends = [], None
    for first, last, tokens in logical[k0 + 1:]:
        head = tokens[0].lower()
        if head.startswith(".ends"):
            if len(tokens) > 1 and tokens[1].lower() != name.lower():
                raise NetlistError(f"line {first + 1}: .ends {tokens[1]} closes .subckt {name}")
            ends = first
            break
        if head.startswith("."):
            raise NetlistError(f"line {first + 1}: {tokens[0]} inside .subckt {name}")
        devices.append(parse_element(tokens, first, last))
    if ends is None:
        raise NetlistError(f".subckt {name} has no .ends")
    if not devices:
        raise NetlistError(f".subckt {name} has no device")
    names = [d.name.lower() for d in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f".subckt {name}: an instance name is used twice")
    return Subckt(name.lower(), ports, devices, lines, ends)


def parse_element(tokens, first, last):
    where = f"line {first + 1}"
    name, letter = tokens[0], tokens[0][0].lower()
    low = [t.lower() for t in tokens]
    if letter in "rc":
        if len(tokens) < 4 or "=" in tokens[3]:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        spice_number(tokens[3])
        if len(tokens) > 4:
            raise NetlistError(f"{where}: {name}: only an ideal R or C with a value is read")
        return Device(name, letter, letter, tuple(low[1:3]), (tokens[3],), ("p", "n"), (first, last))
    if letter in "xm":
        models = [i for i, t in enumerate(low) if t in TERMINALS]
        if not models:
            raise NetlistError(f"{where}: {name} has no known model ({', '.join(sorted(TERMINALS))})")
        i = models[0]
        model, nodes, params = low[i], tuple(low[1:i]), tuple(low[i + 1:])
        terms = TERMINALS[model]
        if len(nodes) != len(terms):
            raise NetlistError(f"{where}: {name} has {len(nodes)} nodes, {model} has {len(terms)} terminals")
        if any("=" not in p for p in params) or any("=" in n for n in nodes):
            raise NetlistError(f"{where}: {name}: its parameters are not all key=value")
        return Device(name, letter, model, nodes, params, terms, (first, last))
    raise NetlistError(f"{where}: {name}: only X, M, R and C elements are read")


# ---- faults and classes -------------------------------------------------------------

@dataclass
class Fault:
    id: str            # DEVICE.KIND.TERMINALS
    device: str
    kind: str          # short, bridge, open, named
    terminals: tuple
    nodes: tuple
    ohm: float
    klass: str = ""


@dataclass
class FaultClass:
    name: str
    key: tuple
    text: str          # the faulted copy of the core's file
    about: str
    members: list = field(default_factory=list)

    @property
    def digest(self):
        return hashlib.sha1((repr(self.key) + context_digest()).encode()).hexdigest()[:16]


# What a class's runs read besides its faulted core: the other cells, the parents, the
# benches and the sequencer. A result is reused only while all of these are unchanged.
CONTEXT = ["src/*.sp", "benches/bist.sp", "benches/conv.sp", "benches/common/*", "rtl/*.sv",
           "meas/*.py", "signoff/bielt.toml", "signoff/bielt.limits.toml"]


def context_digest(root=None):
    """sha1 of the files in CONTEXT (the faulted core's own file left out) and of the
    campaign's own decks."""
    root = root or ROOT
    h = hashlib.sha1((DC_DECK + "".join(BIST_TRAN)).encode())
    files = sorted({path for pattern in CONTEXT for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise NetlistError(f"no file of the campaign's context under {root}")
    for path in files:
        if path.name == f"{CORE}.sp" and path.parent.name == "src":
            continue
        h.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return h.hexdigest()


def enumerate_faults(sub, named=()):
    """(faults, excluded): every fault of the campaign, and the left-out devices with a reason."""
    faults, excluded = [], []
    for dev in sub.devices:
        if len(set(dev.nodes)) == 1:
            excluded.append((dev.name, f"every terminal on {dev.nodes[0]}: no fault on it changes the circuit"))
            continue
        terms = list(zip(dev.terminals, dev.nodes))
        for i in range(len(terms)):
            for j in range(i + 1, len(terms)):
                (ta, na), (tb, nb) = terms[i], terms[j]
                if na == nb:
                    excluded.append((f"{dev.name}.{ta}-{tb}", f"both on {na}: a short there changes nothing"))
                    continue
                for kind, ohm in (("short", SHORT_OHM), ("bridge", BRIDGE_OHM)):
                    faults.append(Fault(f"{dev.name}.{kind}.{ta}-{tb}", dev.name, kind, (ta, tb), (na, nb), ohm))
        for t, n in terms:
            if t != BODY:
                faults.append(Fault(f"{dev.name}.open.{t}", dev.name, "open", (t,), (n,), OPEN_OHM))
    nets = {n for d in sub.devices for n in d.nodes} | set(sub.ports)
    for item in named:
        if not {item["a"], item["b"]} <= nets or item["a"] == item["b"]:
            raise NetlistError(f"the named fault {item['name']} is not across two nets of .subckt {sub.name}")
        faults.append(Fault(item["name"], "", "named", (), (item["a"], item["b"]), item["ohm"]))
    return faults, excluded


def fault_resistor(a, b, ohm):
    return Device(FAULT_R, "r", "r", (a, b), (f"{ohm:g}",), ("p", "n"))


def faulted(sub, fault):
    """(key, text): the faulted core's canonical form and its file's text."""
    devices = list(sub.devices)
    lines = list(sub.lines)
    names = {d.name.lower() for d in devices}
    nodes = {n for d in devices for n in d.nodes} | set(sub.ports)
    if FAULT_R.lower() in names or OPEN_NODE in nodes:
        raise NetlistError(f"{FAULT_R} or {OPEN_NODE} is already used in .subckt {sub.name}")
    note = f"* FAULT {fault.id} (generated by tools/faults.py): "
    if fault.kind == "open":
        k = [i for i, d in enumerate(devices) if d.name == fault.device][0]
        dev = devices[k]
        t = dev.terminals.index(fault.terminals[0])
        moved = tuple(OPEN_NODE if i == t else n for i, n in enumerate(dev.nodes))
        new = Device(dev.name, dev.kind, dev.model, moved, dev.params, dev.terminals, dev.span)
        added = fault_resistor(OPEN_NODE, dev.nodes[t], OPEN_OHM)
        devices[k] = new
        first, last = dev.span
        lines[first:last + 1] = [note + f"{dev.name}'s {fault.terminals[0]} cut from {dev.nodes[t]}, {ohm_text(OPEN_OHM)} in series",
                                 new.line(), added.line()]
        ends = sub.ends + 3 - (last - first + 1)
    else:
        added = fault_resistor(*fault.nodes, fault.ohm)
        lines[sub.ends:sub.ends] = [note + f"{ohm_text(fault.ohm)} between {fault.nodes[0]} and {fault.nodes[1]}", added.line()]
        ends = sub.ends + 2
    devices.append(added)
    assert lines[ends].strip().lower().startswith(".ends")
    key = tuple(sorted((d.signature() for d in devices), key=repr))
    return key, "\n".join(lines)


def fault_free_key(sub):
    return tuple(sorted((d.signature() for d in sub.devices), key=repr))


def describe(fault):
    if fault.kind == "open":
        return f"{fault.device}'s {fault.terminals[0]} ({fault.nodes[0]}) open: {ohm_text(OPEN_OHM)} in series"
    what = {"short": "short", "bridge": "bridge", "named": "named bridge"}[fault.kind]
    return f"{what}: {ohm_text(fault.ohm)} between {fault.nodes[0]} and {fault.nodes[1]}"


def class_name(fault):
    if fault.kind == "named":
        return fault.id
    if fault.kind == "open":
        return f"open_{fault.device}_{fault.terminals[0]}"
    a, b = sorted(fault.nodes)
    return f"{fault.kind}_{a}_{b}"


def collapse(sub, faults):
    """The classes, in the order of their first member; each fault's klass is set."""
    clean = fault_free_key(sub)
    classes = {}
    for fault in faults:
        key, text = faulted(sub, fault)
        if key == clean:
            raise NetlistError(f"{fault.id} leaves the circuit unchanged")
        if key not in classes:
            classes[key] = FaultClass(class_name(fault), key, text, describe(fault))
        classes[key].members.append(fault.id)
        fault.klass = classes[key].name
    names = [c.name for c in classes.values()]
    if len(set(names)) != len(names):
        raise NetlistError("two classes have one name")
    return list(classes.values())


def campaign(core_text, named=NAMED):
    """(sub, faults, classes, excluded) of a core netlist's text."""
    sub = parse_subckt(core_text, CORE)
    faults, excluded = enumerate_faults(sub, named)
    classes = collapse(sub, faults)
    return sub, faults, classes, excluded


# ---- coverage -------------------------------------------------------------------------

def coverage(rows):
    """Counts over faults. Each row has "sig" and "dc": 1 caught, 0 missed, None no result.

    sig_n/dc_n count the faults with that test's result; the cross counts (both, sig_only,
    dc_only, neither) count those with both results."""
    sig = [r["sig"] for r in rows if r["sig"] is not None]
    dc = [r["dc"] for r in rows if r["dc"] is not None]
    pair = [(r["sig"], r["dc"]) for r in rows if r["sig"] is not None and r["dc"] is not None]
    return {
        "faults": len(rows),
        "sig_n": len(sig), "sig_caught": sum(sig),
        "dc_n": len(dc), "dc_caught": sum(dc),
        "both": sum(1 for s, d in pair if s and d),
        "sig_only": sum(1 for s, d in pair if s and not d),
        "dc_only": sum(1 for s, d in pair if d and not s),
        "neither": sum(1 for s, d in pair if not s and not d),
        "no_result": sum(1 for r in rows if r["sig"] is None or r["dc"] is None),
    }


def pct(caught, n):
    return 100.0 * caught / n if n else float("nan")


def pct_text(caught, n):
    return f"{pct(caught, n):.1f}%" if n else "-"


def ohm_text(ohm):
    for scale, unit in ((1e9, "Gohm"), (1e6, "Mohm"), (1e3, "kohm")):
        if ohm >= scale:
            return f"{ohm / scale:g} {unit}"
    return f"{ohm:g} ohm"


def dc_compare(ref, run, window=DC_WINDOW_V, idd_window=IDD_WINDOW, pins=None):
    """(flagged, largest move in V, its node, relative IDD change) of a run against the fault-free one.

    ref and run map node names (as the raw file names them, v(...)) to volts and "idd_ma" to
    the supply current; with pins, only those top-level nodes are compared."""
    nodes = [k for k in ref if k.startswith("v(") and "#" not in k]
    if pins is not None:
        nodes = [f"v({p})" for p in pins]
    missing = [k for k in nodes if k not in run or k not in ref]
    if missing:
        raise RunError(f"the operating point lacks {', '.join(missing[:5])}")
    move, node = 0.0, ""
    for k in nodes:
        d = abs(run[k] - ref[k])
        if d > move:
            move, node = d, k[2:-1]
    didd = (run["idd_ma"] - ref["idd_ma"]) / ref["idd_ma"]
    return int(move > window or abs(didd) > idd_window), move, node, didd


# ---- files of a class ----------------------------------------------------------------

def project_config():
    with open(ROOT / CONFIG, "rb") as f:
        return tomllib.load(f)


def toml_value(v):
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    raise TypeError(v)


DC_DECK = """\
* dc: the analog IP's operating point with the test mode off (generated by tools/faults.py)
* bielt_analog with its controls a0 a1 tone ten clkc at VSS (the sequencer's idle state),
* IBIAS 100 uA through 50 ohm, the LO and test pins at 0 V through 50 ohm, RF pins open,
* the IF pins' 2 pF each and 10 kohm between. Writes every node and the supply current to
* dc.raw (ascii) and prints idd_ma.
.include src/bielt.sp
Vdd vdd 0 {vdd}
Ibias 0 ibs DC 100u
Ribs ibs ibias 50
Rlop lop 0 50
Rlon lon 0 50
Rtstp tstp 0 50
Rtstn tstn 0 50
Cifp ifp 0 2p
Cifn ifn 0 2p
Rifl ifp ifn 10k
Xan rfp rfn lop lon ifp ifn ibias tstp tstn 0 0 0 0 0 verdict vdd 0 bielt_analog
.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
set filetype=ascii
write dc.raw all
.endc
"""


def class_dir(name):
    return ROOT / OUT / name


def write_class(fc, cfg, corner):
    """The copies of the library and the configuration of a class; returns the configuration's path."""
    folder = class_dir(fc.name)
    src = folder / "src"
    src.mkdir(parents=True, exist_ok=True)
    lib = cfg["library"]
    pattern = lib["schematic"]
    for cell in lib["cells"]:
        origin = pattern.replace("{cell}", cell)
        if cell == CORE:
            head = f"* generated by tools/faults.py from {origin}: class {fc.name} ({fc.about})\n"
            text = head + fc.text
        else:
            text = f"* copied by tools/faults.py from {origin}, unchanged\n" + (ROOT / origin).read_text()
        (src / f"{cell}.sp").write_text(text)
    benches = {b["name"]: b for b in cfg["bench"]}
    out = [f"# generated by tools/faults.py: class {fc.name} ({fc.about}); {CORE} from build/faults/{fc.name}/src",
           f"include = {toml_value(LIMITS)}", "", "[library]",
           f"cells = {toml_value(lib['cells'])}",
           f"schematic = {toml_value(str(OUT / fc.name / 'src' / '{cell}.sp'))}", ""]
    if "spice" in cfg:
        out.append("[spice]")
        out += [f"{k} = {toml_value(v)}" for k, v in cfg["spice"].items()]
        out.append("")
    entries = [{"name": BENCHES["dc"], "deck": str(OUT / "dc.sp")},
               dict(benches["bist"], name=BENCHES["bist"], deck=str(OUT / "bist.sp"),
                    minutes=max(60, benches["bist"].get("minutes", 0))),
               dict(benches["conv"], name=BENCHES["conv"])]
    for b in entries:
        out.append("[[bench]]")
        out += [f"{k} = {toml_value(v)}" for k, v in b.items()]
        out.append("")
    path = folder / "faults.toml"
    path.write_text("\n".join(out))
    return path


# ---- runs ----------------------------------------------------------------------------

def read_figures(path):
    if not path.is_file():
        raise RunError(f"no {path}")
    out = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def read_raw(path):
    """Names and values of an ascii ngspice raw file of one point (an operating point)."""
    if not path.is_file():
        raise RunError(f"no {path}")
    lines = path.read_text().splitlines()
    try:
        n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        v0 = lines.index("Variables:")
        names = [lines[v0 + 1 + i].split()[1].lower() for i in range(n)]
        x0 = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
        words = " ".join(lines[x0 + 1:]).split()
        values = [float(w) for w in words[1:1 + n]]
    except (StopIteration, ValueError, IndexError) as error:
        raise RunError(f"{path}: unreadable ({error})") from None
    if len(values) != n or not all(math.isfinite(v) for v in values):
        raise RunError(f"{path}: {len(values)} finite values of {n}")
    return dict(zip(names, values))


def check_netlist(run_dir, fc):
    """The run's gilbert_core must be the class's faulted netlist."""
    cells = run_dir / "cells.spice"
    if not cells.is_file():
        raise RunError(f"no {cells}")
    try:
        got = fault_free_key(parse_subckt(cells.read_text(), CORE))
    except NetlistError as error:
        raise RunError(f"{cells}: {error}") from None
    if got != fc.key:
        raise RunError(f"{cells}: its {CORE} is not the netlist of class {fc.name}")


def sim(cfg_path, step, fc, corner):
    """Runs one step (dc, bist, conv) of a class; returns (run folder, seconds)."""
    folder = class_dir(fc.name)
    bench = BENCHES[step]
    out = folder / step
    log = folder / f"{step}.log"
    cmd = ["signoff", "sim", str(cfg_path.relative_to(ROOT)), bench, "--schematic", "--corner", corner,
           "-j", "1", "--out", str(out.relative_to(ROOT))]
    t0 = time.time()
    with open(log, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n")
        f.flush()
        rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    seconds = time.time() - t0
    run_dir = out / "spec" / bench / corner
    if rc != 0:
        said = [l.strip() for l in log.read_text().splitlines() if l.startswith(f"{bench} {corner}:")]
        raise RunError(f"{bench}: signoff sim exited {rc}: {said[0] if said else ''} (see {log.relative_to(ROOT)})")
    check_netlist(run_dir, fc)
    return run_dir, seconds


def if_level_mv(run_dir):
    from meas.conv import F_IF, WINDOW
    from meas.spectrum import MeasureError, column, read_record, tone

    try:
        record = read_record(run_dir / "conv.txt")
        return abs(tone(column(record, "time"), column(record, "vif"), F_IF, *WINDOW)) * 1e3
    except MeasureError as error:
        raise RunError(f"conv: {error}") from None


def run_class(fc, cfg_path, corner, always_conv):
    """dc, bist and (for a miss) conv of one class; writes and returns its result."""
    folder = class_dir(fc.name)
    commit, dirty = git_state()
    result = {"class": fc.name, "digest": fc.digest, "corner": corner, "members": fc.members, "seconds": {},
              "commit": commit + ("+" if dirty else ""), "date": datetime.date.today().isoformat()}
    run_dir, s = sim(cfg_path, "dc", fc, corner)
    result["seconds"]["dc"] = s
    (folder / "dc.json").write_text(json.dumps(read_raw(run_dir / "dc.raw")))
    run_dir, s = sim(cfg_path, "bist", fc, corner)
    result["seconds"]["bist"] = s
    fig = read_figures(run_dir / "post.log")
    for name in ("pass", "flagged", "sig"):
        if name not in fig:
            raise RunError(f"bist: meas.signature printed no {name}")
    result["bist"] = {"pass": int(fig["pass"]), "flagged": int(fig["flagged"]), "sig": int(fig["sig"]),
                      "done": int("done_us" in fig)}
    if always_conv or fig["pass"] == 1:
        run_dir, s = sim(cfg_path, "conv", fc, corner)
        result["seconds"]["conv"] = s
        fig = read_figures(run_dir / "post.log")
        if "gain_db" not in fig or "idd_ma" not in fig:
            raise RunError("conv: meas.conv printed no gain_db or idd_ma")
        result["conv"] = {"gain_db": fig["gain_db"], "idd_ma": fig["idd_ma"], "if_mv": if_level_mv(run_dir)}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def finished(fc):
    path = class_dir(fc.name) / "result.json"
    if not path.is_file() or not (class_dir(fc.name) / "dc.json").is_file():
        return None
    result = json.loads(path.read_text())
    return result if result.get("digest") == fc.digest else None


def validate(cfg_path):
    p = subprocess.run(["signoff", "validate", str(cfg_path.relative_to(ROOT))], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RunError(f"signoff validate {cfg_path}: {p.stdout.strip()} {p.stderr.strip()}")


# ---- the record -------------------------------------------------------------------------

FREE = "fault_free"


def sig_bits(sig):
    return format(int(sig), "05b")


def git_state():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain", "--untracked-files=no"))


def fault_rows(faults, classes, results, ref_dc):
    """One row per fault with its class's figures (None where there is no result)."""
    by_name = {c.name: c for c in classes}
    rows = []
    for f in faults:
        fc = by_name[f.klass]
        res = results.get(fc.name)
        row = {"fault": f.id, "kind": f.kind, "device": f.device, "terminals": "-".join(f.terminals),
               "nodes": "-".join(f.nodes), "ohm": f"{f.ohm:g}", "class": fc.name, "class_size": len(fc.members),
               "status": res["status"] if res else "not run", "sig": None, "dc": None, "dc_pins": None,
               "SIG": "", "done": "", "dc_move_mv": "", "dc_node": "", "idd_change_pct": "",
               "gain_db": "", "if_mv": "", "why": res.get("why", "") if res else ""}
        if res and res["status"] == "done":
            b = res["bist"]
            row.update(sig=1 - b["pass"], SIG=sig_bits(b["sig"]), done=b["done"])
            flag, move, node, didd = dc_compare(ref_dc, res["dc"])
            row.update(dc=flag, dc_move_mv=float(f"{move * 1e3:.4g}"), dc_node=node,
                       idd_change_pct=float(f"{didd * 100:.4g}"))
            row["dc_pins"] = dc_compare(ref_dc, res["dc"], pins=PINS)[0]
            if "conv" in res:
                row.update(gain_db=round(res["conv"]["gain_db"], 3), if_mv=round(res["conv"]["if_mv"], 3))
        rows.append(row)
    return rows


COLUMNS = ["fault", "kind", "device", "terminals", "nodes", "ohm", "class", "class_size", "status", "sig_flagged",
           "SIG", "done", "dc_flagged", "dc_pins_flagged", "dc_move_mv", "dc_node", "idd_change_pct", "gain_db",
           "if_mv", "why"]


def write_table(path, rows, stamp):
    with open(path, "w", newline="") as f:
        f.write(f"# generated by tools/faults.py (make faults): one row per fault; {stamp}\n")
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for r in rows:
            cells = dict(r, sig_flagged="" if r["sig"] is None else r["sig"],
                         dc_flagged="" if r["dc"] is None else r["dc"],
                         dc_pins_flagged="" if r["dc_pins"] is None else r["dc_pins"])
            w.writerow([cells[c] for c in COLUMNS])


def cov_line(label, caught, n):
    return f"| {label} | {caught} | {n} | {pct_text(caught, n)} |"


def write_summary(path, faults, classes, excluded, results, rows, stamp, corner):
    free = results.get(FREE, {})
    lines = [f"Generated by tools/faults.py (make faults): the spot-defect campaign on {CORE} at {corner}. {stamp}.", ""]
    made = sorted({(r.get("commit", "?"), r.get("date", "?")) for r in results.values() if r.get("status") == "done"})
    lines += ["Runs made at: " + ", ".join(f"commit {c} on {d}" if c != "?" else "a commit not recorded" for c, d in made)
              + " (a + marks uncommitted changes in the work tree).", ""]
    kinds = {k: sum(1 for f in faults if f.kind == k) for k in ("short", "bridge", "open", "named")}
    reasons = {}
    for n, why in excluded:
        reasons.setdefault(why, []).append(n)
    lines += [f"Faults: {len(faults)} ({kinds['short']} shorts of {ohm_text(SHORT_OHM)}, {kinds['bridge']} bridges of "
              f"{ohm_text(BRIDGE_OHM)}, {kinds['open']} opens of {ohm_text(OPEN_OHM)} in series, {kinds['named']} named) "
              f"in {len(classes)} classes of identical faulted netlists, from src/{CORE}.sp. Left out: "
              + "; ".join(f"{' '.join(ns)} ({why})" for why, ns in reasons.items()) + ".", ""]
    run = [c for c in classes if results.get(c.name, {}).get("status") == "done"]
    bad = [c for c in classes if results.get(c.name, {}).get("status") == "no result"]
    notrun = [c for c in classes if c.name not in results]
    lines += [f"Classes run: {len(run)} of {len(classes)} ({sum(len(c.members) for c in run)} faults); "
              f"no result: {len(bad)}; not run yet: {len(notrun)}"
              + (" (a partial campaign: the coverages below are over the faults run)" if notrun else "") + ".", ""]
    if free.get("status") == "done":
        lines += [f"Fault-free: SIG {sig_bits(free['bist']['sig'])}, PASS {free['bist']['pass']}, conversion gain "
                  f"{free['conv']['gain_db']:.2f} dB, IF {free['conv']['if_mv']:.2f} mV peak differential, IDD "
                  f"(test mode off, operating point) {free['dc']['idd_ma']:.3f} mA.", ""]
    all_rows, rows = rows, [r for r in rows if r["status"] != "not run"]
    cov = coverage(rows)
    lines += [f"Caught by the self-test: PASS low at the end of bist. DC: the analog IP's operating point with the "
              f"test mode off, flagged when a node of the IP moves more than {DC_WINDOW_V * 1e3:g} mV from the "
              f"fault-free run or the supply current more than {IDD_WINDOW * 100:g}%; the pins' column compares "
              f"only the IP's pins ({', '.join(PINS)}) and the supply current, as a tester would. At {corner} "
              f"with no mismatch the fault-free point repeats to the microvolt; the windows sit above the matched "
              f"pairs' mismatch (a few mV) and far inside what a production test must allow over the corners (the "
              f"IF pins' DC spans 0.35 to 0.90 V there), so the DC columns are an upper bound of a DC test's reach.", "",
              "| test | caught | of | coverage |", "|---|---|---|---|",
              cov_line("self-test signature (PASS low)", cov["sig_caught"], cov["sig_n"]),
              cov_line(f"DC, every node ({DC_WINDOW_V * 1e3:g} mV) or IDD ({IDD_WINDOW * 100:g}%)", cov["dc_caught"], cov["dc_n"]),
              cov_line("DC, the pins or IDD", sum(r["dc_pins"] or 0 for r in rows), sum(r["dc_pins"] is not None for r in rows)),
              cov_line("signature and DC", cov["both"], cov["sig_n"]),
              cov_line("signature, not DC", cov["sig_only"], cov["sig_n"]),
              cov_line("DC, not signature", cov["dc_only"], cov["sig_n"]),
              cov_line("neither", cov["neither"], cov["sig_n"]), ""]
    lines += ["| kind | faults run | signature | DC |", "|---|---|---|---|"]
    for k in ("short", "bridge", "open", "named"):
        c = coverage([r for r in rows if r["kind"] == k])
        lines.append(f"| {k} | {c['sig_n']} | {c['sig_caught']} ({pct_text(c['sig_caught'], c['sig_n'])}) | "
                     f"{c['dc_caught']} ({pct_text(c['dc_caught'], c['dc_n'])}) |")
    aim = pct(cov["sig_caught"], cov["sig_n"])
    lines += ["", f"Aim: 80% of the faults caught by the signature (an aim, not a gate); "
              f"{pct_text(cov['sig_caught'], cov['sig_n'])} here" + (" (met)" if aim >= 80 else " (not met)") + ".", ""]
    for item in NAMED:
        r = next((r for r in rows if r["fault"] == item["name"]), None)
        if r and r["status"] == "done" and free.get("status") == "done":
            lines += [f"Named case, {item['about']}: {ohm_text(item['ohm'])} between {item['a']} and {item['b']}: "
                      f"conversion gain {r['gain_db']} dB ({r['gain_db'] - free['conv']['gain_db']:+.2f} dB from "
                      f"the fault-free), largest DC move {r['dc_move_mv']} mV ({r['dc_node']}), IDD "
                      f"{r['idd_change_pct']:+}%, DC flagged {r['dc']}; signature SIG {r['SIG']}, "
                      + ("caught." if r["sig"] else "missed."), ""]
    misses = [r for r in rows if r["sig"] == 0]
    lines += ["Misses (every fault that the signature does not flag; conversion gain and IF level from conv at "
              "-30 dBm RF: the 5 MHz tone at the IF pins, mV peak differential):", "",
              "| fault | class | SIG | DC flagged | DC move (mV, node) | gain (dB) | IF (mV pk diff) |",
              "|---|---|---|---|---|---|---|"]
    lines += [f"| {r['fault']} | {r['class']} | {r['SIG']} | {r['dc']} | {r['dc_move_mv']} ({r['dc_node']}) | "
              f"{r['gain_db']} | {r['if_mv']} |" for r in misses] or ["| none | | | | | | |"]
    lines.append("")
    if bad:
        lines += ["No result (a crashed or unread run; neither caught nor missed):", ""]
        lines += [f"- {c.name} ({len(c.members)} faults): {results[c.name]['why']}" for c in bad]
        lines.append("")
    if notrun:
        lines += [f"Not run yet: {', '.join(c.name for c in notrun)}.", ""]
    lines += ["Classes:", "", "| class | faults | members | SIG | DC move (mV) | IDD change | gain (dB) |",
              "|---|---|---|---|---|---|---|"]
    for c in classes:
        r = next(r for r in all_rows if r["class"] == c.name)
        lines.append(f"| {c.name} | {len(c.members)} | {' '.join(c.members)} | {r['SIG'] or r['status']} | "
                     f"{r['dc_move_mv']} | {r['idd_change_pct']}{'%' if r['idd_change_pct'] != '' else ''} | {r['gain_db']} |")
    est = cpu_estimate(results, len(classes))
    if est:
        lines += ["", est]
    path.write_text("\n".join(lines) + "\n")


def cpu_estimate(results, n_classes):
    """A sentence: the one-thread run time so far and that of every class, from the finished ones."""
    done = [r for r in results.values() if r.get("status") == "done"]
    if not done:
        return ""
    per = {b: [r["seconds"][b] for r in done if b in r["seconds"]] for b in ("dc", "bist", "conv")}
    mean = {b: sum(v) / len(v) for b, v in per.items() if v}
    total = sum(sum(r["seconds"].values()) for r in done)
    # every class runs dc and bist; conv runs for the misses, here counted for all (an upper bound)
    whole = (n_classes + 1) * sum(mean.values())
    return (f"Run time so far: {total / 3600:.2f} h of one-thread runs over {len(done)} classes (dc "
            f"{mean.get('dc', 0):.0f} s, bist {mean.get('bist', 0) / 60:.1f} min, conv {mean.get('conv', 0) / 60:.1f} min "
            f"a run). All {n_classes} classes and the fault-free one: at most {whole / 3600:.1f} h of CPU "
            f"(conv counted for every class), {whole / 3600 / 4:.1f} h at 4 jobs.")


def load_results(classes, free_class):
    results = {}
    for fc in [free_class, *classes]:
        res = finished(fc)
        folder = class_dir(fc.name)
        if res is not None:
            res["status"] = "done"
            res["dc"] = json.loads((folder / "dc.json").read_text())
            results[fc.name] = res
        elif (folder / "error.txt").is_file():
            err = json.loads((folder / "error.txt").read_text())
            if err.get("digest") == fc.digest:
                results[fc.name] = {"status": "no result", "why": err["why"]}
    return results


def stamp_of(corner):
    commit, dirty = git_state()
    return (f"Written at commit {commit}{'+' if dirty else ''} on {datetime.date.today().isoformat()}; the runs at "
            f"{corner} through signoff sim --schematic, one ngspice thread a run")


# ---- commands -------------------------------------------------------------------------

def load():
    cfg = project_config()
    core_file = ROOT / cfg["library"]["schematic"].replace("{cell}", CORE)
    sub, faults, classes, excluded = campaign(core_file.read_text())
    free = FaultClass(FREE, fault_free_key(sub), "\n".join(sub.lines), "no fault", [FREE])
    return cfg, sub, faults, classes, excluded, free


def cmd_list(args):
    _, sub, faults, classes, excluded, free = load()
    for f in faults:
        print(f"{f.id:28s} {f.klass}")
    for name, why in excluded:
        print(f"left out: {name}: {why}")
    kinds = {k: sum(1 for f in faults if f.kind == k) for k in ("short", "bridge", "open", "named")}
    print(f"faults = {len(faults)}")
    print(f"classes = {len(classes)}")
    print("by kind: " + ", ".join(f"{k} {n}" for k, n in kinds.items()))
    print(f"devices = {len(sub.devices) - len([e for e in excluded if '.' not in e[0]])} of {len(sub.devices)}")
    est = cpu_estimate(load_results(classes, free), len(classes))
    print(est or "run time: no class finished yet")
    return 0


def cmd_run(args):
    cfg, sub, faults, classes, excluded, free = load()
    corner = CORNER
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "dc.sp").write_text(DC_DECK)
    (ROOT / OUT / "bist.sp").write_text(bist_deck())
    named = [c for c in classes if c.name.startswith("named_")]
    rest = [c for c in classes if c not in named]
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {c.name for c in classes}
        if unknown:
            print(f"faults: no class {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        rest = [c for c in rest if c.name in wanted]
    if args.limit is not None:
        rest = rest[:args.limit]
    queue = [free, *named, *rest]
    print(f"faults: {len(faults)} faults in {len(classes)} classes; this run: {len(queue)} classes "
          f"(the fault-free and named ones, {len(rest)} more), {args.jobs} at a time", flush=True)
    lock = threading.Lock()

    def job(fc):
        if finished(fc) is not None:
            return fc, "finished before", None
        err = class_dir(fc.name) / "error.txt"
        if err.exists():
            err.unlink()
        try:
            path = write_class(fc, cfg, corner)
            validate(path)
            res = run_class(fc, path, corner, always_conv=fc is free or fc in named)
            return fc, "done", res
        except (RunError, NetlistError, OSError) as error:
            err.write_text(json.dumps({"digest": fc.digest, "why": str(error)}))
            return fc, "no result", str(error)

    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for fut in as_completed([pool.submit(job, fc) for fc in queue]):
            fc, status, res = fut.result()
            with lock:
                if status == "done":
                    b = res["bist"]
                    extra = f", gain {res['conv']['gain_db']:.2f} dB" if "conv" in res else ""
                    print(f"{fc.name}: SIG {sig_bits(b['sig'])} PASS {b['pass']}{extra} "
                          f"({sum(res['seconds'].values()) / 60:.1f} min)", flush=True)
                elif status == "no result":
                    failed.append(fc.name)
                    print(f"{fc.name}: NO RESULT: {res}", flush=True)
                else:
                    print(f"{fc.name}: {status}", flush=True)
    return write_record(faults, classes, excluded, free, corner) or (1 if failed else 0)


def write_record(faults, classes, excluded, free, corner):
    """summary.md and table.csv from the results on disk; 1 when a class has no result."""
    results = load_results(classes, free)
    if results.get(FREE, {}).get("status") != "done":
        print("faults: the fault-free class has no result; no table", file=sys.stderr)
        return 1
    if results[FREE]["bist"]["pass"] != 1:
        print("faults: the fault-free self-test does not pass; no table", file=sys.stderr)
        return 1
    stamp = stamp_of(corner)
    rows = fault_rows(faults, classes, results, results[FREE]["dc"])
    write_table(ROOT / OUT / "table.csv", rows, stamp)
    write_summary(ROOT / OUT / "summary.md", faults, classes, excluded, results, rows, stamp, corner)
    cov = coverage([r for r in rows if r["status"] != "not run"])
    print(f"signature: {cov['sig_caught']} of {cov['sig_n']} faults ({pct(cov['sig_caught'], cov['sig_n']):.1f}%); "
          f"DC: {cov['dc_caught']} of {cov['dc_n']} ({pct(cov['dc_caught'], cov['dc_n']):.1f}%); "
          f"no result: {cov['no_result']}; written {OUT}/summary.md and {OUT}/table.csv")
    nores = [name for name, r in results.items() if r["status"] == "no result"]
    if nores:
        print(f"faults: NO RESULT for {', '.join(sorted(nores))}", file=sys.stderr)
        return 1
    return 0


def cmd_summary(args):
    _, _, faults, classes, excluded, free = load()
    return write_record(faults, classes, excluded, free, CORNER)


def cmd_named(args):
    """Bisection on the named bridge's resistance for a NAMED_TARGET_DB loss, on the core bench."""
    cfg, sub, *_ = load()
    item = NAMED[0]
    base = OUT / "named_search"
    core = {"name": "core", "deck": "benches/core.sp", "post": "build/py/bin/python -m meas.conv"}

    def gain(ohm):
        name = "fault_free" if ohm is None else f"r{ohm:.4g}"
        if ohm is None:
            fc = FaultClass(name, fault_free_key(sub), "\n".join(sub.lines), "no fault")
        else:
            f = Fault("search", "", "named", (), (item["a"], item["b"]), ohm)
            key, text = faulted(sub, f)
            fc = FaultClass(name, key, text, describe(f))
        folder = ROOT / base / name
        src = folder / "src"
        src.mkdir(parents=True, exist_ok=True)
        for cell in cfg["library"]["cells"]:
            origin = cfg["library"]["schematic"].replace("{cell}", cell)
            body = fc.text if cell == CORE else (ROOT / origin).read_text()
            (src / f"{cell}.sp").write_text(f"* generated by tools/faults.py from {origin} ({fc.about})\n" + body)
        toml = [f"# generated by tools/faults.py (named): {fc.about}", f"include = {toml_value(LIMITS)}", "[library]",
                f"cells = {toml_value(cfg['library']['cells'])}",
                f"schematic = {toml_value(str(base / name / 'src' / '{cell}.sp'))}", "[spice]"]
        toml += [f"{k} = {toml_value(v)}" for k, v in cfg.get("spice", {}).items()]
        toml += ["[[bench]]"] + [f"{k} = {toml_value(v)}" for k, v in core.items()]
        (folder / "faults.toml").write_text("\n".join(toml) + "\n")
        cmd = ["signoff", "sim", str(base / name / "faults.toml"), "core", "--schematic", "--corner", CORNER,
               "-j", "1", "--out", str(base / name / "run")]
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        run_dir = folder / "run" / "spec" / "core" / CORNER
        if p.returncode != 0:
            raise RunError(f"core: signoff sim exited {p.returncode}: {p.stdout[-500:]}")
        check_netlist(run_dir, fc)
        fig = read_figures(run_dir / "post.log")
        if "gain_db" not in fig:
            raise RunError("core: no gain_db")
        return fig["gain_db"]

    g0 = gain(None)
    print(f"fault-free: gain {g0:.3f} dB")
    lo, hi = math.log(10.0), math.log(10e3)
    for _ in range(12):
        mid = (lo + hi) / 2
        r = round(math.exp(mid), 1)
        loss = g0 - gain(r)
        print(f"{r:g} ohm: loss {loss:.3f} dB")
        if abs(loss - NAMED_TARGET_DB) < 0.05:
            break
        lo, hi = (mid, hi) if loss > NAMED_TARGET_DB else (lo, mid)
    print(f"named_ohm = {r:g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("list")
    run = sub.add_parser("run")
    run.add_argument("-j", "--jobs", type=int, default=4)
    run.add_argument("--limit", type=int, default=None, help="at most this many classes beyond the fault-free and named")
    run.add_argument("--only", default="", help="these classes (commas), beyond the fault-free and named")
    sub.add_parser("summary")
    sub.add_parser("named")
    args = parser.parse_args(argv)
    try:
        return {"list": cmd_list, "run": cmd_run, "summary": cmd_summary, "named": cmd_named}[args.command](args)
    except (NetlistError, RunError) as error:
        print(f"faults: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
