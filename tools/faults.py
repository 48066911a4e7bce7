"""The spot-defect campaign on the Gilbert core (make faults; outside CI).

At tt, on copies of the netlist (src/ never changes). From the parsed src/gilbert_core.sp,
for every device of the core (both units a and b, and the two degeneration resistors):

- short:  1 ohm across each pair of its terminals;
- bridge: 1 kohm across each pair of its terminals;
- open:   each terminal but the body cut from its net and tied back through 1 Gohm in
          series. The 1 Gohm keeps the matrix solvable and carries no DC into a gate, so an
          open gate keeps its net's DC and loses only the signal: a floating gate's gentlest
          case;
- open_pull_vss, open_pull_vdd: each MOS gate cut as in open (the 1 Gohm kept) and its cut
          end pulled to a rail through 100 kohm (PULL_OHM): a floating gate that has drifted
          to VSS or to VDD. 100 kohm against the 1 Gohm holds the gate's DC within 0.2 mV of
          the rail, and at 2.4 GHz it is far above the gate's own 0.03-0.15 pF (0.4-2 kohm),
          so it adds no drive. The VSS pull goes to the core's port vss. The core has no
          supply port, and gilbert_cell instantiates it with fixed ports, so the VDD pull
          goes to the node vdd made global (a .global vdd card in the faulted copy): every
          deck that the campaign runs (fault_dc, bist, conv) names its supply vdd
          (Vdd vdd 0 {vdd}) and every cell of src/ takes it on a port named vdd from there,
          so the global node is the supply and changes no other connection. The dc run
          checks it: the pulled gate must sit within PULL_CHECK_V of its rail.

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
the locked limits, and runs through `signoff sim --schematic`, one ngspice thread each
(the benches under names of their own, BENCHES, so that no row judges them):

- dc:   at tt, the analog IP (bielt_analog) at its operating point, test mode off (a0 a1
        tone ten clkc at VSS, IBIAS 100 uA, LO and test pins at 0 V through 50 ohm, the IF
        pins' loads). The tester's DC test: flagged when a pin of the IP (PINS), the IF
        pins' difference (DIFF) or the supply current falls outside its window (WINDOWS). The internal-node diagnostic,
        not a test a tester can run: any node of the IP more than DC_WINDOW_V from the
        fault-free run at tt, or the supply current more than IDD_WINDOW of it.
- bist: at tt, the whole IP's self-test (benches/bist.sp with a 20 ps largest step,
        BIST_TRAN; meas.signature); caught when PASS is low at the end (pass = 0), whether
        or not DONE rose.
- conv: for each class that the signature misses (and for the fault-free and named
        classes), at tt: conversion gain (meas.conv) and the IF level, the 5 MHz tone at
        the IF pins in mV peak differential, from the -30 dBm RF of benches/conv.sp; then,
        for the misses and the fault-free class, conv at ss_hot (ESCAPE_CORNER). A miss
        whose gain there is under the conversion_gain row's minimum is an escape.

WINDOWS: the fault-free class's dc bench at the four corners (tt, ss_hot, ss_cold, ff_cold)
and at tt with 20 mismatch samples (signoff sim --samples 20, its fixed seeds 1 to 20),
in build/faults/windows/. Each pin's and the supply current's window is the good parts'
least .. greatest over those 24 runs, widened by a tester's resolution only (GUARD_V,
GUARD_MA), with no statistical guard band (see GUARD_V).

Every run's cells.spice is read back and its gilbert_core (and its .global cards) must be
the class's faulted netlist. A run that crashes, leaves a figure unread or a result
incomplete makes its class "no result", never caught or missed; the command then exits
non-zero after writing the summary. A class whose result.json matches its netlist and the
rest of the circuit and benches (CONTEXT) is not run again (the campaign can be resumed);
the windows likewise. The parents (gilbert_cell, bielt) and the benches are read from the
tree at each run, so a class or the windows whose CONTEXT changed during their runs get no
result: run the campaign on a tree that nobody edits meanwhile.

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
# The gate pulls (see the docstring): the cut gate to a rail through PULL_OHM, the open's
# 1 Gohm kept. VSS is the core's own port; the supply is reached as the global node SUPPLY.
PULL_OHM = 100e3
PULL_R = "Rpull"
SUPPLY = "vdd"
GROUND = "vss"
PULLS = {"open_pull_vss": GROUND, "open_pull_vdd": SUPPLY}
GATE = "g"
KINDS = ("short", "bridge", "open", "open_pull_vss", "open_pull_vdd", "named")
# the dc run's check that a pull reached its rail: the cut gate within this of the rail
PULL_CHECK_V = 0.01
PULL_PROBE = f"v(xan.xgc.xcore.{OPEN_NODE})"  # the cut gate in the dc deck (Xan > Xgc > Xcore)

# The named fault: the resistive short across the transconductor that costs 10 dB of
# gain and moves no DC node. csp and csn, the Gm pair's outputs, sit at one DC by
# symmetry (each side its own tail and bleed, the same currents), so a resistor between
# them carries no DC current and moves nothing; it shunts the differential RF current
# away from the quad. 99.1 ohm: `faults.py named` (core bench at tt, bisection on
# the resistance, 2026-12-25, the Gilbert cell with its Rdeg bypass and 0.52 mA in the
# quad) gave 10.02 dB of loss there (115 ohm gave 10.0 dB before the bypass). The other pairs at one DC do not serve:
# across sp-sn it parallels Rdeg and raises the gain; across rfp-rfn it loads the port,
# whose own voltage is the gain's reference; across the core's ifp-ifn it is a load
# shunt, not a short across the transconductor.
NAMED = [{"name": "named_bridge_csp_csn", "a": "csp", "b": "csn", "ohm": 99.1,
          "about": "the resistive short across the transconductor's outputs (10 dB of gain, no DC move)"}]
NAMED_TARGET_DB = 10.0

# The internal-node diagnostic (not a tester's test): any node of the IP against the
# fault-free run at tt. At tt with no mismatch the fault-free operating point repeats to
# the microvolt, so the 50 mV and 5% are a choice above the matched pairs' mismatch.
DC_WINDOW_V = 0.05  # every node of the IP
IDD_WINDOW = 0.05   # relative change of the supply current

# The tester's DC test: the IP's pins that the dc deck reaches (bielt's pins: RF, LO, IF,
# IBIAS and the test tone's; the supply's current is IDD) against windows from the good
# parts: the fault-free dc at the four corners and 20 mismatch samples at tt.
PINS = ["rfp", "rfn", "lop", "lon", "ifp", "ifn", "ibias", "tstp", "tstn"]
IDD = "idd_ma"
WINDOW_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WINDOW_SAMPLES = 20
# Guard band: none for spread. Each window is the good parts' least .. greatest, widened
# only by a tester's resolution, 1 mV on a pin and 10 uA on IDD, so that a pin that no
# good part moves (the LO and test pins at 0 V through 50 ohm) is not judged on
# microvolts. The windows hold the supply (1.62 to 1.98 V) and temperature (-40 to 125 C)
# corners, which a tester at one supply and temperature does not see; 20 samples do not
# reach the mismatch's tails, which matters only for a pin whose spread the samples set
# (the summary names the run that set each edge).
GUARD_V = 1e-3
GUARD_MA = 0.01

# The escapes: a signature miss at tt whose conversion gain at ESCAPE_CORNER is under the
# locked row GAIN_ROW's minimum.
ESCAPE_CORNER = "ss_hot"
GAIN_ROW = "conversion_gain"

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
    kind: str          # one of KINDS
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
    pull: str = ""     # the rail of a gate pull (GROUND or SUPPLY), else ""

    @property
    def digest(self):
        return hashlib.sha1((repr(self.key) + context_digest()).encode()).hexdigest()[:16]


# What a class's runs read besides its faulted core: the other cells, the parents, the
# benches, the sequencer's RTL (d_cosim), the measures, and the limits (corners, the gain
# row). A result is reused only while all of these are unchanged. Of the project's
# configuration only what the campaign copies counts (CONFIG_PARTS), so that a row's
# wording elsewhere in it does not void the campaign.
RESULT_FORMAT = "dc, bist and conv at tt; conv at ss_hot for a miss and the fault-free; pull checked"
CONTEXT = ["src/*.sp", "benches/bist.sp", "benches/conv.sp", "benches/common/*", "rtl/sequencer.sv",
           "meas/*.py", "signoff/bielt.limits.toml"]
CONFIG_BENCHES = ("bist", "conv")


def config_parts(cfg):
    """What write_class takes from the project's configuration: [library], [spice] and the
    entries of the benches that the campaign copies."""
    benches = {b.get("name"): b for b in cfg.get("bench", [])}
    missing = [name for name in CONFIG_BENCHES if name not in benches]
    if missing or "library" not in cfg:
        raise NetlistError(f"{CONFIG} has no [library] or no bench {', '.join(missing)}")
    return {"library": cfg["library"], "spice": cfg.get("spice", {}),
            "bench": {name: benches[name] for name in CONFIG_BENCHES}}


def context_digest(root=None):
    """sha1 of the files in CONTEXT (the faulted core's own file left out), of the
    configuration's parts that the campaign copies, and of the campaign's own decks."""
    root = root or ROOT
    h = hashlib.sha1((DC_DECK + "".join(BIST_TRAN) + RESULT_FORMAT).encode())
    files = sorted({path for pattern in CONTEXT for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise NetlistError(f"no file of the campaign's context under {root}")
    for path in files:
        if path.name == f"{CORE}.sp" and path.parent.name == "src":
            continue
        h.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    if (root / CONFIG).is_file():
        with open(root / CONFIG, "rb") as f:
            h.update(json.dumps(config_parts(tomllib.load(f)), sort_keys=True).encode())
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
            if t == GATE:
                for kind in PULLS:
                    faults.append(Fault(f"{dev.name}.{kind}.{t}", dev.name, kind, (t,), (n,), PULL_OHM))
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
    if FAULT_R.lower() in names or PULL_R.lower() in names or OPEN_NODE in nodes:
        raise NetlistError(f"{FAULT_R}, {PULL_R} or {OPEN_NODE} is already used in .subckt {sub.name}")
    note = f"* FAULT {fault.id} (generated by tools/faults.py): "
    had = cards = global_nodes("\n".join(sub.lines))
    if fault.kind == "open" or fault.kind in PULLS:
        k = [i for i, d in enumerate(devices) if d.name == fault.device][0]
        dev = devices[k]
        t = dev.terminals.index(fault.terminals[0])
        moved = tuple(OPEN_NODE if i == t else n for i, n in enumerate(dev.nodes))
        new = Device(dev.name, dev.kind, dev.model, moved, dev.params, dev.terminals, dev.span)
        added = [fault_resistor(OPEN_NODE, dev.nodes[t], OPEN_OHM)]
        what = f"{dev.name}'s {fault.terminals[0]} cut from {dev.nodes[t]}, {ohm_text(OPEN_OHM)} in series"
        if fault.kind in PULLS:
            rail = PULLS[fault.kind]
            if rail == SUPPLY:
                if SUPPLY in nodes:
                    raise NetlistError(f".subckt {sub.name} has a node {SUPPLY}, which the supply's global would join")
                cards += (SUPPLY,)
            elif rail not in sub.ports:
                raise NetlistError(f".subckt {sub.name} has no port {rail} for {fault.id}")
            added.append(Device(PULL_R, "r", "r", (OPEN_NODE, rail), (f"{PULL_OHM:g}",), ("p", "n")))
            what += f", pulled to {rail} through {ohm_text(PULL_OHM)}"
        devices[k] = new
        first, last = dev.span
        lines[first:last + 1] = [note + what, new.line(), *(a.line() for a in added)]
        ends = sub.ends + 2 + len(added) - (last - first + 1)
    else:
        added = [fault_resistor(*fault.nodes, fault.ohm)]
        lines[sub.ends:sub.ends] = [note + f"{ohm_text(fault.ohm)} between {fault.nodes[0]} and {fault.nodes[1]}", added[0].line()]
        ends = sub.ends + 2
    devices += added
    assert lines[ends].strip().lower().startswith(".ends")
    if SUPPLY in cards and SUPPLY not in had:
        lines[0:0] = ["* the supply's node, reached by name from the decks (generated by tools/faults.py)",
                      f".global {SUPPLY}"]
    return netlist_key(devices, cards), "\n".join(lines)


def netlist_key(devices, globals_=()):
    """A netlist's canonical form: its elements without their names, and its .global nodes."""
    key = tuple(sorted((d.signature() for d in devices), key=repr))
    return key + ((("global",) + tuple(sorted(globals_)),) if globals_ else ())


def global_nodes(text):
    """The nodes of every .global card of a netlist's text."""
    _, logical = logical_lines(text)
    return tuple(sorted({n.lower() for _, _, t in logical if t[0].lower() == ".global" for n in t[1:]}))


def text_key(text):
    """netlist_key of the core in a netlist's text (a faulted copy, or a run's cells.spice)."""
    return netlist_key(parse_subckt(text, CORE).devices, global_nodes(text))


def fault_free_key(sub):
    return netlist_key(sub.devices, global_nodes("\n".join(sub.lines)))


def describe(fault):
    if fault.kind == "open":
        return f"{fault.device}'s {fault.terminals[0]} ({fault.nodes[0]}) open: {ohm_text(OPEN_OHM)} in series"
    if fault.kind in PULLS:
        return (f"{fault.device}'s {fault.terminals[0]} ({fault.nodes[0]}) open, {ohm_text(OPEN_OHM)} in series, "
                f"pulled to {PULLS[fault.kind]} through {ohm_text(PULL_OHM)}")
    what = {"short": "short", "bridge": "bridge", "named": "named bridge"}[fault.kind]
    return f"{what}: {ohm_text(fault.ohm)} between {fault.nodes[0]} and {fault.nodes[1]}"


def class_name(fault):
    if fault.kind == "named":
        return fault.id
    if fault.kind == "open" or fault.kind in PULLS:
        return f"{fault.kind}_{fault.device}_{fault.terminals[0]}"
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
            classes[key] = FaultClass(class_name(fault), key, text, describe(fault), pull=PULLS.get(fault.kind, ""))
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
    """Counts over faults. Each row has "sig" (the signature), "tester" (the tester's DC) and
    "diag" (the internal-node diagnostic): 1 flagged, 0 missed, None no result; and "escape"
    (1, 0, or None where a miss has no gain at the escape corner).

    *_n count the faults with that test's result; either, both, sig_only, tester_only and
    neither count those with both the signature's and the tester's result."""
    def count(key):
        got = [r[key] for r in rows if r[key] is not None]
        return len(got), sum(got)

    pair = [(r["sig"], r["tester"]) for r in rows if r["sig"] is not None and r["tester"] is not None]
    misses = [r for r in rows if r["sig"] == 0]
    out = {"faults": len(rows), "pair_n": len(pair),
           "either": sum(1 for s, t in pair if s or t),
           "both": sum(1 for s, t in pair if s and t),
           "sig_only": sum(1 for s, t in pair if s and not t),
           "tester_only": sum(1 for s, t in pair if t and not s),
           "neither": sum(1 for s, t in pair if not s and not t),
           "misses": len(misses), "escapes": sum(1 for r in misses if r["escape"] == 1),
           "escape_unknown": sum(1 for r in misses if r["escape"] is None),
           "no_result": sum(1 for r in rows if r["sig"] is None or r["tester"] is None
                            or (r["sig"] == 0 and r["escape"] is None))}
    for key in ("sig", "tester", "diag"):
        out[f"{key}_n"], out[f"{key}_caught"] = count(key)
    return out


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


def quantities(pins=PINS):
    """What the tester's DC reads: each pin's voltage as the raw file names it, and IDD."""
    return [f"v({p})" for p in pins] + [IDD]


# The IF pins' differential DC, V(ifp) - V(ifn), read across the pair: a tester sees it on
# the same two pins, and it spreads less over the good parts (mismatch alone) than either
# pin (process, supply and temperature), so a fault that unbalances the two halves shows
# there first.
DIFF = "v(ifp)-v(ifn)"


def tester_values(run):
    """The run's quantities and the IF pins' difference (DIFF); fails without both IF pins."""
    for q in ("v(ifp)", "v(ifn)"):
        if q not in run or not isinstance(run[q], (int, float)) or not math.isfinite(run[q]):
            raise RunError(f"the run has no finite {q}, so no {DIFF}")
    return {**run, DIFF: run["v(ifp)"] - run["v(ifn)"]}


def make_windows(runs, pins=PINS, guard_v=GUARD_V, guard_ma=GUARD_MA):
    """{quantity: [low, high, the run of the least, the run of the greatest]} from the good
    parts' runs ({run: {quantity: value}}): their least .. greatest, widened by the guard;
    the IF pins' difference (DIFF) among them."""
    if not runs:
        raise RunError("no good part's run for the windows")
    out = {}
    for q in quantities(pins) + [DIFF]:
        values = []
        for label, run in runs.items():
            if q == DIFF:
                run = tester_values(run)
            if q not in run or not isinstance(run[q], (int, float)) or not math.isfinite(run[q]):
                raise RunError(f"the good part's run {label} has no finite {q}")
            values.append((run[q], label))
        (lo, lo_run), (hi, hi_run) = min(values), max(values)
        guard = guard_ma if q == IDD else guard_v
        out[q] = [lo - guard, hi + guard, lo_run, hi_run]
    return out


def tester_dc(windows, run):
    """(flagged, outside): the tester's DC verdict on a run at tt, and each quantity outside
    its window as (quantity, value, low, high), the farthest out first (relative to its guard)."""
    outside = []
    run = tester_values(run) if DIFF in windows else run
    for q, (lo, hi, *_) in windows.items():
        if q not in run or not math.isfinite(run[q]):
            raise RunError(f"the run has no finite {q}")
        v = run[q]
        if v < lo or v > hi:
            outside.append((q, v, lo, hi))
    outside.sort(key=lambda o: -max(o[2] - o[1], o[1] - o[3]) / (GUARD_MA if o[0] == IDD else GUARD_V))
    return int(bool(outside)), outside


def outside_text(outside, limit=3):
    def one(q, v, lo, hi):
        unit, scale = ("mA", 1.0) if q == IDD else ("mV", 1e3)
        edge = lo if v < lo else hi
        name = "ifp-ifn" if q == DIFF else q.removeprefix('v(').removesuffix(')')
        return f"{name} {(v - edge) * scale:+.4g} {unit}"

    words = [one(*o) for o in outside[:limit]]
    return ", ".join(words) + (f" and {len(outside) - limit} more" if len(outside) > limit else "")


def escape_of(caught, gain_db, limit_db):
    """1 when a fault that the signature misses (caught = 0) converts under limit_db at the
    escape corner, 0 when it does not or when the signature catches it (caught = 1)."""
    if caught not in (0, 1):
        raise RunError(f"the signature's verdict {caught!r} is neither 0 nor 1")
    if caught:
        return 0
    if not isinstance(gain_db, (int, float)) or not math.isfinite(gain_db):
        raise RunError(f"a miss without its gain at {ESCAPE_CORNER} ({gain_db!r})")
    return int(gain_db < limit_db)


def limits():
    """(the escape's gain limit, the limits' corner names) from the locked limits file."""
    with open(ROOT / LIMITS, "rb") as f:
        lim = tomllib.load(f)
    corners = [c["name"] for c in lim.get("corner", [])]
    rows = [r for r in lim.get("spec", []) if r.get("name") == GAIN_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise NetlistError(f"{LIMITS} has no single row {GAIN_ROW} with a min")
    missing = [c for c in (*WINDOW_CORNERS, ESCAPE_CORNER, CORNER) if c not in corners]
    if missing:
        raise NetlistError(f"{LIMITS} has no corner {', '.join(missing)}")
    return float(rows[0]["min"]), corners


def pull_check(fc, dc):
    """A gate pull's dc must hold the cut gate at its rail; RunError otherwise."""
    if not fc.pull:
        return
    rail_v = 0.0 if fc.pull == GROUND else dc.get(f"v({SUPPLY})")
    if PULL_PROBE not in dc or rail_v is None:
        raise RunError(f"dc: the operating point lacks {PULL_PROBE} or v({SUPPLY}), so the pull is not checked")
    if abs(dc[PULL_PROBE] - rail_v) > PULL_CHECK_V:
        raise RunError(f"dc: the pulled gate sits at {dc[PULL_PROBE]:.4f} V, not at {fc.pull} ({rail_v:.4f} V)")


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
        got = text_key(cells.read_text())
    except NetlistError as error:
        raise RunError(f"{cells}: {error}") from None
    if got != fc.key:
        raise RunError(f"{cells}: its {CORE} is not the netlist of class {fc.name}")


def sim(cfg_path, step, fc, corner, name=None):
    """Runs one step (dc, bist, conv) of a class at a corner, in the folder `name` (default
    the step); returns (run folder, seconds)."""
    folder = class_dir(fc.name)
    bench = BENCHES[step]
    name = name or step
    out = folder / name
    log = folder / f"{name}.log"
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
        raise RunError(f"{bench} at {corner}: signoff sim exited {rc}: {said[0] if said else ''} "
                       f"(see {log.relative_to(ROOT)})")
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


def run_class(fc, cfg_path, corner, always_conv, reference=False):
    """dc, bist and (for a miss) conv at tt and at ESCAPE_CORNER of one class; writes and returns its result."""
    folder = class_dir(fc.name)
    commit, dirty = git_state()
    result = {"class": fc.name, "digest": fc.digest, "corner": corner, "members": fc.members, "seconds": {},
              "commit": commit + ("+" if dirty else ""), "date": datetime.date.today().isoformat()}
    run_dir, s = sim(cfg_path, "dc", fc, corner)
    result["seconds"]["dc"] = s
    dc = read_raw(run_dir / "dc.raw")
    pull_check(fc, dc)
    (folder / "dc.json").write_text(json.dumps(dc))
    run_dir, s = sim(cfg_path, "bist", fc, corner)
    result["seconds"]["bist"] = s
    fig = read_figures(run_dir / "post.log")
    for name in ("pass", "flagged", "sig"):
        if name not in fig:
            raise RunError(f"bist: meas.signature printed no {name}")
    result["bist"] = {"pass": int(fig["pass"]), "flagged": int(fig["flagged"]), "sig": int(fig["sig"]),
                      "done": int("done_us" in fig)}
    miss = fig["pass"] == 1
    steps = [(corner, "conv")] * (always_conv or miss or reference)
    steps += [(ESCAPE_CORNER, f"conv_{ESCAPE_CORNER}")] * (miss or reference)
    for at, name in steps:
        run_dir, s = sim(cfg_path, "conv", fc, at, name)
        result["seconds"][name] = s
        fig = read_figures(run_dir / "post.log")
        if "gain_db" not in fig or "idd_ma" not in fig:
            raise RunError(f"conv at {at}: meas.conv printed no gain_db or idd_ma")
        result[name] = {"gain_db": fig["gain_db"], "idd_ma": fig["idd_ma"], "if_mv": if_level_mv(run_dir)}
    if fc.digest != result["digest"]:
        raise RunError("the circuit or the benches around the core changed during the class's runs (CONTEXT)")
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def result_problem(res, reference=False):
    """What a class's result lacks ("" when whole): the signature, the dc, and for a miss
    (and the fault-free class) the gain at tt and at ESCAPE_CORNER."""
    try:
        b = res["bist"]
        if b["pass"] not in (0, 1) or not isinstance(b["sig"], int):
            return f"a garbled signature {b}"
        if not isinstance(res.get("dc"), dict) or IDD not in res["dc"]:
            return "no operating point"
        for name in ["conv", f"conv_{ESCAPE_CORNER}"] * (b["pass"] == 1 or reference):
            g = res.get(name, {}).get("gain_db")
            if not isinstance(g, (int, float)) or not math.isfinite(g):
                return f"no gain from {name}"
    except (KeyError, TypeError, AttributeError) as error:
        return f"a garbled result ({error!r})"
    return ""


def finished(fc, reference=False):
    """The class's whole result of its present netlist and context, or None."""
    path = class_dir(fc.name) / "result.json"
    dc = class_dir(fc.name) / "dc.json"
    if not path.is_file() or not dc.is_file():
        return None
    try:
        result = json.loads(path.read_text())
        result["dc"] = json.loads(dc.read_text())
    except (json.JSONDecodeError, OSError):
        return None
    if result.get("digest") != fc.digest or result_problem(result, reference):
        return None
    return result


def run_windows(free, cfg_path, jobs):
    """The good parts' dc: the fault-free class at WINDOW_CORNERS and WINDOW_SAMPLES samples
    at tt (build/faults/windows/); returns and writes windows.json. Reused while its digest holds."""
    folder = ROOT / OUT / "windows"
    path = folder / "windows.json"
    if path.is_file():
        try:
            old = json.loads(path.read_text())
            if old.get("digest") == free.digest and old.get("format") == window_format():
                return old
        except json.JSONDecodeError:
            pass
    folder.mkdir(parents=True, exist_ok=True)
    bench = BENCHES["dc"]
    commit, dirty = git_state()
    record = {"digest": free.digest, "format": window_format(), "runs": {}, "seeds": [], "seconds": {},
              "commit": commit + ("+" if dirty else ""), "date": datetime.date.today().isoformat()}
    for part, extra in (("corners", ["--corner", ",".join(WINDOW_CORNERS)]),
                        ("samples", ["--corner", CORNER, "--samples", str(WINDOW_SAMPLES)])):
        out = folder / part
        log = folder / f"{part}.log"
        cmd = ["signoff", "sim", str(cfg_path.relative_to(ROOT)), bench, "--schematic", *extra,
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        t0 = time.time()
        with open(log, "w") as f:
            f.write("$ " + " ".join(cmd) + "\n")
            f.flush()
            rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        record["seconds"][part] = time.time() - t0
        if rc != 0:
            raise RunError(f"windows, {part}: signoff sim exited {rc} (see {log.relative_to(ROOT)})")
        spec = out / "spec" / bench
        for run_dir in sorted(spec.iterdir()) if spec.is_dir() else []:
            check_netlist(run_dir, free)
            raw = read_raw(run_dir / "dc.raw")
            record["runs"][run_dir.name] = {q: raw.get(q, float("nan")) for q in quantities()}
    check_window_runs(record)
    if free.digest != record["digest"]:
        raise RunError("the circuit or the benches around the core changed during the window runs (CONTEXT)")
    path.write_text(json.dumps(record, indent=1))
    return record


def window_format():
    return f"{','.join(WINDOW_CORNERS)} and {WINDOW_SAMPLES} samples at {CORNER}; {','.join(quantities())}"


def check_window_runs(record):
    """The window runs must be every corner and every sample, the samples differing; sets
    record["seeds"] (signoff names a sample's run by its seed: tt_sample_SEED)."""
    runs = record.get("runs", {})
    corners = [c for c in WINDOW_CORNERS if c in runs]
    samples = {label: int(m.group(1)) for label in runs if (m := re.fullmatch(rf"{CORNER}_sample_(\d+)", label))}
    if len(corners) != len(WINDOW_CORNERS) or len(samples) != WINDOW_SAMPLES or len(runs) != len(corners) + len(samples):
        raise RunError(f"the window runs are {', '.join(sorted(runs)) or 'none'}: not the {len(WINDOW_CORNERS)} "
                       f"corners and {WINDOW_SAMPLES} samples")
    if len({runs[label][IDD] for label in samples}) < 2:
        raise RunError("every mismatch sample gave the same IDD: mismatch did not act")
    record["seeds"] = sorted(samples.values())
    return record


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

    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        return "unknown (not a git work tree)", False
    return commit, bool(git("status", "--porcelain", "--untracked-files=no"))


def fault_rows(faults, classes, results, ref_dc, windows, limit_db):
    """One row per fault with its class's figures (None where there is no result)."""
    by_name = {c.name: c for c in classes}
    rows = []
    for f in faults:
        fc = by_name[f.klass]
        res = results.get(fc.name)
        row = {"fault": f.id, "kind": f.kind, "device": f.device, "terminals": "-".join(f.terminals),
               "nodes": "-".join(f.nodes), "ohm": f"{f.ohm:g}", "class": fc.name, "class_size": len(fc.members),
               "status": res["status"] if res else "not run", "sig": None, "tester": None, "diag": None,
               "escape": None, "SIG": "", "done": "", "tester_outside": "", "diag_move_mv": "", "diag_node": "",
               "idd_change_pct": "", "gain_db": "", "if_mv": "", f"gain_{ESCAPE_CORNER}_db": "",
               "why": res.get("why", "") if res else ""}
        if res and res["status"] == "done":
            try:
                b = res["bist"]
                sig = 1 - b["pass"]
                tester, outside = tester_dc(windows, res["dc"])
                flag, move, node, didd = dc_compare(ref_dc, res["dc"])
                ss = res.get(f"conv_{ESCAPE_CORNER}", {}).get("gain_db")
                row.update(sig=sig, SIG=sig_bits(b["sig"]), done=b["done"], tester=tester,
                           tester_outside=outside_text(outside), diag=flag, diag_move_mv=float(f"{move * 1e3:.4g}"),
                           diag_node=node, idd_change_pct=float(f"{didd * 100:.4g}"),
                           escape=escape_of(sig, ss, limit_db))
                if "conv" in res:
                    row.update(gain_db=round(res["conv"]["gain_db"], 3), if_mv=round(res["conv"]["if_mv"], 3))
                if ss is not None:
                    row[f"gain_{ESCAPE_CORNER}_db"] = round(ss, 3)
            except RunError as error:
                row.update(status="no result", sig=None, tester=None, diag=None, escape=None, why=str(error))
        rows.append(row)
    return rows


COLUMNS = ["fault", "kind", "device", "terminals", "nodes", "ohm", "class", "class_size", "status", "sig_flagged",
           "SIG", "done", "tester_dc_flagged", "tester_dc_outside", "either_flagged", f"gain_{ESCAPE_CORNER}_db",
           "escape", "gain_db", "if_mv", "diag_dc_flagged", "diag_move_mv", "diag_node", "idd_change_pct", "why"]


def write_table(path, rows, stamp):
    with open(path, "w", newline="") as f:
        f.write(f"# generated by tools/faults.py (make faults): one row per fault; {stamp}\n")
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for r in rows:
            both = r["sig"] is not None and r["tester"] is not None
            cells = dict(r, sig_flagged=flag_text(r["sig"]), tester_dc_flagged=flag_text(r["tester"]),
                         tester_dc_outside=r["tester_outside"], diag_dc_flagged=flag_text(r["diag"]),
                         either_flagged=int(bool(r["sig"] or r["tester"])) if both else "",
                         escape=flag_text(r["escape"]))
            w.writerow([cells[c] for c in COLUMNS])


def flag_text(flag):
    return "" if flag is None else flag


def cov_line(label, caught, n):
    return f"| {label} | {caught} | {n} | {pct_text(caught, n)} |"


def quantity_text(q, value):
    return f"{value:.4f} mA" if q == IDD else f"{value * 1e3:.2f} mV"


def write_summary(path, faults, classes, excluded, results, rows, stamp, corner, windows, limit_db):
    free = results.get(FREE, {})
    ss = f"conv_{ESCAPE_CORNER}"
    lines = [f"Generated by tools/faults.py (make faults): the spot-defect campaign on {CORE}, the faults at "
             f"{corner}. {stamp}.", ""]
    made = sorted({(r.get("commit", "?"), r.get("date", "?")) for r in results.values() if r.get("status") == "done"})
    lines += ["Made by these runs: the classes' at " + ", ".join(
        f"commit {c} on {d}" if c != "?" else "a commit not recorded" for c, d in made)
        + f"; the windows' at commit {windows.get('commit', '?')} on {windows.get('date', '?')} (a + marks a work tree "
        f"with uncommitted changes); the circuit and benches as digest {free.get('digest', '?')} of the fault-free "
        "class (tools/faults.py, CONTEXT).", ""]
    kinds = {k: sum(1 for f in faults if f.kind == k) for k in KINDS}
    reasons = {}
    for n, why in excluded:
        reasons.setdefault(why, []).append(n)
    lines += [f"Faults: {len(faults)} ({kinds['short']} shorts of {ohm_text(SHORT_OHM)}, {kinds['bridge']} bridges of "
              f"{ohm_text(BRIDGE_OHM)}, {kinds['open']} opens of {ohm_text(OPEN_OHM)} in series, "
              f"{kinds['open_pull_vss'] + kinds['open_pull_vdd']} gate opens pulled to a rail (the 1 Gohm open and "
              f"{ohm_text(PULL_OHM)} to VSS, {kinds['open_pull_vss']}, or to VDD, {kinds['open_pull_vdd']}), "
              f"{kinds['named']} named) in {len(classes)} classes of identical faulted netlists, from src/{CORE}.sp. "
              "Left out: " + "; ".join(f"{' '.join(ns)} ({why})" for why, ns in reasons.items()) + ".", ""]
    run = [c for c in classes if results.get(c.name, {}).get("status") == "done"]
    bad = [c for c in classes if results.get(c.name, {}).get("status") == "no result"]
    notrun = [c for c in classes if c.name not in results]
    lines += [f"Classes run: {len(run)} of {len(classes)} ({sum(len(c.members) for c in run)} faults); "
              f"no result: {len(bad)}; not run yet: {len(notrun)}"
              + (" (a partial campaign: the coverages below are over the faults run)" if notrun else "") + ".", ""]
    if free.get("status") == "done":
        lines += [f"Fault-free: SIG {sig_bits(free['bist']['sig'])}, PASS {free['bist']['pass']}; conversion gain "
                  f"{free['conv']['gain_db']:.2f} dB at {corner} and {free[ss]['gain_db']:.2f} dB at {ESCAPE_CORNER}; "
                  f"IF {free['conv']['if_mv']:.2f} mV peak differential at {corner}; IDD (test mode off, operating "
                  f"point) {free['dc'][IDD]:.3f} mA.", ""]
    all_rows, rows = rows, [r for r in rows if r["status"] != "not run"]
    cov = coverage(rows)
    lines += [f"The tests. Signature: the self-test (bist) at {corner}, flagged when PASS is low at its end. Tester "
              f"DC: the analog IP's operating point at {corner} with the test mode off, flagged when a pin "
              f"({', '.join(PINS)}), the IF pins' difference ifp-ifn or IDD falls outside its window, the good "
              f"parts' least .. greatest over the "
              f"fault-free dc at {', '.join(WINDOW_CORNERS)} and {len(windows['seeds'])} mismatch samples at "
              f"{CORNER} (signoff sim --samples {WINDOW_SAMPLES}, seeds {windows['seeds'][0]} to "
              f"{windows['seeds'][-1]}), widened by a tester's resolution only ({GUARD_V * 1e3:g} mV, "
              f"{GUARD_MA * 1e3:g} uA), with no statistical guard band. Escape: a fault that the signature misses "
              f"and that converts under the {GAIN_ROW} row's {limit_db:g} dB at {ESCAPE_CORNER} (conv there). The "
              f"internal-node diagnostic is no tester's test: any node of the IP more than {DC_WINDOW_V * 1e3:g} mV "
              f"from the fault-free run at {corner}, internal nodes included, or IDD more than "
              f"{IDD_WINDOW * 100:g}% from it, with no allowance for a good part's spread.", "",
              "| test | flagged | of | coverage |", "|---|---|---|---|",
              cov_line("self-test signature (PASS low)", cov["sig_caught"], cov["sig_n"]),
              cov_line("tester DC (a pin or IDD outside its window)", cov["tester_caught"], cov["tester_n"]),
              cov_line("either of the two", cov["either"], cov["pair_n"]),
              cov_line("signature, not tester DC", cov["sig_only"], cov["pair_n"]),
              cov_line("tester DC, not signature", cov["tester_only"], cov["pair_n"]),
              cov_line("neither", cov["neither"], cov["pair_n"]),
              cov_line(f"escapes: signature misses under {limit_db:g} dB at {ESCAPE_CORNER}", cov["escapes"],
                       cov["misses"]),
              cov_line(f"diagnostic, not a tester's: any node {DC_WINDOW_V * 1e3:g} mV or IDD "
                       f"{IDD_WINDOW * 100:g}%", cov["diag_caught"], cov["diag_n"]), ""]
    lines += ["| kind | faults run | signature | tester DC | either | escapes |", "|---|---|---|---|---|---|"]
    for k in KINDS:
        c = coverage([r for r in rows if r["kind"] == k])
        lines.append(f"| {k} | {c['faults']} | {c['sig_caught']} ({pct_text(c['sig_caught'], c['sig_n'])}) | "
                     f"{c['tester_caught']} ({pct_text(c['tester_caught'], c['tester_n'])}) | "
                     f"{c['either']} ({pct_text(c['either'], c['pair_n'])}) | {c['escapes']} of {c['misses']} |")
    aim = pct(cov["sig_caught"], cov["sig_n"])
    lines += ["", f"Aim: 80% of the faults flagged by the signature (an aim, not a gate); "
              f"{pct_text(cov['sig_caught'], cov['sig_n'])} here" + (" (met)" if aim >= 80 else " (not met)")
              + f"; by the signature or the tester DC, {pct_text(cov['either'], cov['pair_n'])}.", ""]
    lines += [f"The tester DC's windows (build/faults/windows: the fault-free dc, {len(windows['runs'])} runs), "
              "each edge with the run that set it, before the guard:", "",
              "| quantity | fault-free at tt | least | run | greatest | run |", "|---|---|---|---|---|---|"]
    for q, (lo, hi, lo_run, hi_run) in windows["windows"].items():
        guard = GUARD_MA if q == IDD else GUARD_V
        ref = free.get("dc", {}).get(q)
        lines.append(f"| {q} | {quantity_text(q, ref) if ref is not None else '-'} | {quantity_text(q, lo + guard)} | "
                     f"{lo_run} | {quantity_text(q, hi - guard)} | {hi_run} |")
    lines.append("")
    for item in NAMED:
        r = next((r for r in rows if r["fault"] == item["name"]), None)
        if r and r["status"] == "done" and free.get("status") == "done":
            lines += [f"Named case, {item['about']}: {ohm_text(item['ohm'])} between {item['a']} and {item['b']}: "
                      f"conversion gain {r['gain_db']} dB ({r['gain_db'] - free['conv']['gain_db']:+.2f} dB from "
                      f"the fault-free) at {corner}; tester DC flagged {r['tester']}; diagnostic's largest move "
                      f"{r['diag_move_mv']} mV ({r['diag_node']}), IDD {r['idd_change_pct']:+}%; signature SIG "
                      f"{r['SIG']}, " + ("flagged." if r["sig"] else "missed."), ""]
    misses = [r for r in rows if r["sig"] == 0]
    escapes = [r for r in misses if r["escape"] == 1]
    lines += [f"Escapes ({len(escapes)}): faults that the signature misses at {corner} and that convert under "
              f"{limit_db:g} dB at {ESCAPE_CORNER}:", "",
              f"| fault | class | SIG | tester DC | gain at {corner} (dB) | gain at {ESCAPE_CORNER} (dB) |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {r['fault']} | {r['class']} | {r['SIG']} | {r['tester']} | {r['gain_db']} | "
              f"{r[f'gain_{ESCAPE_CORNER}_db']} |" for r in escapes] or ["| none | | | | | |"]
    lines += ["", f"Misses ({len(misses)}): every fault that the signature does not flag; conversion gain from conv "
              f"at -30 dBm RF at {corner} and at {ESCAPE_CORNER}, IF level at {corner} (the 5 MHz tone at the IF "
              "pins, mV peak differential); the tester DC's quantities outside their windows, by how far:", "",
              f"| fault | class | SIG | tester DC | outside | escape | gain {corner} (dB) | gain {ESCAPE_CORNER} (dB) "
              "| IF (mV pk diff) | diagnostic move (mV, node) |", "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {r['fault']} | {r['class']} | {r['SIG']} | {r['tester']} | {r['tester_outside'] or '-'} | "
              f"{r['escape']} | {r['gain_db']} | {r[f'gain_{ESCAPE_CORNER}_db']} | {r['if_mv']} | "
              f"{r['diag_move_mv']} ({r['diag_node']}) |" for r in misses] or ["| none | | | | | | | | | |"]
    lines.append("")
    nores = [r for r in rows if r["status"] == "no result"]
    if nores:
        lines += ["No result (a crashed, unread or incomplete run; neither flagged nor missed):", ""]
        lines += [f"- {c} ({sum(1 for r in nores if r['class'] == c)} faults): "
                  f"{next(r['why'] for r in nores if r['class'] == c)}" for c in dict.fromkeys(r["class"] for r in nores)]
        lines.append("")
    if notrun:
        lines += [f"Not run yet: {', '.join(c.name for c in notrun)}.", ""]
    lines += ["Classes:", "", f"| class | faults | members | SIG | tester DC | gain {corner} (dB) | "
              f"gain {ESCAPE_CORNER} (dB) |", "|---|---|---|---|---|---|---|"]
    for c in classes:
        r = next(r for r in all_rows if r["class"] == c.name)
        lines.append(f"| {c.name} | {len(c.members)} | {' '.join(c.members)} | {r['SIG'] or r['status']} | "
                     f"{flag_text(r['tester'])} | {r['gain_db']} | {r[f'gain_{ESCAPE_CORNER}_db']} |")
    est = cpu_estimate(results, len(classes), windows)
    if est:
        lines += ["", est]
    path.write_text("\n".join(lines) + "\n")


def cpu_estimate(results, n_classes, windows=None):
    """A sentence: the one-thread run time so far and the whole campaign's, from the finished classes."""
    done = [r for r in results.values() if r.get("status") == "done"]
    if not done:
        return ""
    steps = ("dc", "bist", "conv", f"conv_{ESCAPE_CORNER}")
    per = {b: [r["seconds"][b] for r in done if b in r["seconds"]] for b in steps}
    mean = {b: sum(v) / len(v) for b, v in per.items() if v}
    total = sum(sum(r["seconds"].values()) for r in done)
    win = sum((windows or {}).get("seconds", {}).values())
    # every class and the fault-free run dc and bist; conv at both corners runs for the misses:
    # none beyond the fault-free and named (the least) or every class (the most)
    base = (n_classes + 1) * (mean.get("dc", 0) + mean.get("bist", 0))
    conv = mean.get("conv", 0) + mean.get(f"conv_{ESCAPE_CORNER}", 0)
    least = base + 2 * conv
    most = base + (n_classes + 1) * conv
    return (f"Run time so far: {total / 3600:.2f} h of one-thread runs over {len(done)} classes, and the windows' "
            f"{win / 60:.1f} min wall-clock (dc {mean.get('dc', 0):.0f} s, bist {mean.get('bist', 0) / 60:.1f} min, "
            f"conv {mean.get('conv', 0) / 60:.1f} min at {CORNER} and "
            f"{mean.get(f'conv_{ESCAPE_CORNER}', 0) / 60:.1f} min at {ESCAPE_CORNER}, a run). All {n_classes} "
            f"classes and the fault-free one: {least / 3600:.1f} to {most / 3600:.1f} h of CPU (conv at both corners "
            f"for no miss, or for every class), the windows besides.")


def load_results(classes, free_class):
    results = {}
    for fc in [free_class, *classes]:
        reference = fc is free_class
        res = finished(fc, reference)
        folder = class_dir(fc.name)
        if res is not None:
            res["status"] = "done"
            results[fc.name] = res
            continue
        try:
            if (folder / "error.txt").is_file():
                err = json.loads((folder / "error.txt").read_text())
                if err.get("digest") == fc.digest:
                    results[fc.name] = {"status": "no result", "why": err["why"]}
                    continue
            if (folder / "result.json").is_file():
                old = json.loads((folder / "result.json").read_text())
                if old.get("digest") == fc.digest:
                    dc = folder / "dc.json"
                    old["dc"] = json.loads(dc.read_text()) if dc.is_file() else None
                    why = result_problem(old, reference) or "unreadable"
                    results[fc.name] = {"status": "no result", "why": f"an incomplete result: {why}"}
        except (json.JSONDecodeError, OSError, KeyError) as error:
            results[fc.name] = {"status": "no result", "why": f"a garbled result file ({error})"}
    return results


def load_windows(free):
    """The windows of the present fault-free class (windows.json, whole), or RunError."""
    path = ROOT / OUT / "windows" / "windows.json"
    if not path.is_file():
        raise RunError(f"no {path.relative_to(ROOT)}: the tester DC's windows were not run")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path.relative_to(ROOT)}: garbled ({error})") from None
    if record.get("digest") != free.digest or record.get("format") != window_format():
        raise RunError(f"{path.relative_to(ROOT)} is of another circuit or form: run the campaign again")
    check_window_runs(record)
    record["windows"] = make_windows(record["runs"])
    return record


def stamp_of(corner):
    commit, dirty = git_state()
    return (f"Written at commit {commit}{'+' if dirty else ''} on {datetime.date.today().isoformat()}; the runs "
            f"through signoff sim --schematic, one ngspice thread a run")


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
    kinds = {k: sum(1 for f in faults if f.kind == k) for k in KINDS}
    print(f"faults = {len(faults)}")
    print(f"classes = {len(classes)}")
    print("by kind: " + ", ".join(f"{k} {n}" for k, n in kinds.items()))
    print(f"devices = {len(sub.devices) - len([e for e in excluded if '.' not in e[0]])} of {len(sub.devices)}")
    try:
        windows = load_windows(free)
    except RunError:
        windows = None
    est = cpu_estimate(load_results(classes, free), len(classes), windows)
    print(est or "run time: no class finished yet")
    return 0


def cmd_run(args):
    cfg, sub, faults, classes, excluded, free = load()
    limits()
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
    print(f"faults: {len(faults)} faults in {len(classes)} classes; this run: the windows, then {len(queue)} classes "
          f"(the fault-free and named ones, {len(rest)} more), {args.jobs} at a time", flush=True)
    try:
        free_cfg = write_class(free, cfg, corner)
        validate(free_cfg)
        w = run_windows(free, free_cfg, args.jobs)
        print(f"windows: {len(w['runs'])} good parts' dc runs (corners {', '.join(WINDOW_CORNERS)}; seeds "
              f"{w['seeds'][0]} to {w['seeds'][-1]} at {CORNER})", flush=True)
    except (RunError, NetlistError, OSError) as error:
        print(f"faults: the windows have no result: {error}", file=sys.stderr)
        return 1
    lock = threading.Lock()

    def job(fc):
        reference = fc is free
        if finished(fc, reference) is not None:
            return fc, "finished before", None
        err = class_dir(fc.name) / "error.txt"
        if err.exists():
            err.unlink()
        try:
            path = write_class(fc, cfg, corner)
            validate(path)
            res = run_class(fc, path, corner, always_conv=reference or fc in named, reference=reference)
            return fc, "done", res
        except (RunError, NetlistError, OSError) as error:
            err.parent.mkdir(parents=True, exist_ok=True)
            err.write_text(json.dumps({"digest": fc.digest, "why": str(error)}))
            return fc, "no result", str(error)

    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for fut in as_completed([pool.submit(job, fc) for fc in queue]):
            fc, status, res = fut.result()
            with lock:
                if status == "done":
                    b = res["bist"]
                    extra = "".join(f", gain {res[k]['gain_db']:.2f} dB at {at}"
                                    for k, at in (("conv", corner), (f"conv_{ESCAPE_CORNER}", ESCAPE_CORNER)) if k in res)
                    print(f"{fc.name}: SIG {sig_bits(b['sig'])} PASS {b['pass']}{extra} "
                          f"({sum(res['seconds'].values()) / 60:.1f} min)", flush=True)
                elif status == "no result":
                    failed.append(fc.name)
                    print(f"{fc.name}: NO RESULT: {res}", flush=True)
                else:
                    print(f"{fc.name}: {status}", flush=True)
    return write_record(faults, classes, excluded, free, corner) or (1 if failed else 0)


def write_record(faults, classes, excluded, free, corner):
    """summary.md and table.csv from the results on disk; 1 when a class or the windows have no result."""
    limit_db, _ = limits()
    results = load_results(classes, free)
    if results.get(FREE, {}).get("status") != "done":
        print("faults: the fault-free class has no result; no table", file=sys.stderr)
        return 1
    if results[FREE]["bist"]["pass"] != 1:
        print("faults: the fault-free self-test does not pass; no table", file=sys.stderr)
        return 1
    try:
        windows = load_windows(free)
        flag, outside = tester_dc(windows["windows"], results[FREE]["dc"])
    except RunError as error:
        print(f"faults: {error}; no table", file=sys.stderr)
        return 1
    if flag:
        print(f"faults: the fault-free part at {corner} is outside its own windows ({outside_text(outside)}); no table",
              file=sys.stderr)
        return 1
    stamp = stamp_of(corner)
    rows = fault_rows(faults, classes, results, results[FREE]["dc"], windows["windows"], limit_db)
    write_table(ROOT / OUT / "table.csv", rows, stamp)
    write_summary(ROOT / OUT / "summary.md", faults, classes, excluded, results, rows, stamp, corner, windows, limit_db)
    cov = coverage([r for r in rows if r["status"] != "not run"])
    print(f"signature: {cov['sig_caught']} of {cov['sig_n']} faults ({pct_text(cov['sig_caught'], cov['sig_n'])}); "
          f"tester DC: {cov['tester_caught']} of {cov['tester_n']} ({pct_text(cov['tester_caught'], cov['tester_n'])}); "
          f"either: {cov['either']} of {cov['pair_n']} ({pct_text(cov['either'], cov['pair_n'])}); escapes at "
          f"{ESCAPE_CORNER}: {cov['escapes']} of {cov['misses']} misses; diagnostic: {cov['diag_caught']} of "
          f"{cov['diag_n']}; no result: {cov['no_result']}; written {OUT}/summary.md and {OUT}/table.csv")
    nores = sorted({r["class"] for r in rows if r["status"] == "no result"})
    if nores:
        print(f"faults: NO RESULT for {', '.join(nores)}", file=sys.stderr)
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
