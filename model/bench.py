"""model: the behavioural model fitted at signoff's corner and checked against the transistors.

Run by signoff as a command bench (python -m model.bench) in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, temperature, vdd) and SIGNOFF_NETLIST (the cells:
gilbert_core extracted, tail_mirror and if_buffer). Its ngspice runs, each in a folder of
$SIGNOFF_DIR, two at a time:

  fit_k/        circuit k, core.sp's with the RF source at 0 V and the real LO running, and
                three small floating currents: 50 uA at 2.45 GHz into csp and out of csn,
                10 uA at 25 and at 75 MHz into ifcp and out of ifcn. The 25 and 75 MHz
                voltages across the quad's drains give the load as the IF sees it, the quad
                switching: rl, c_if (model.fit.load); the 25 MHz at the IF pins over the drains,
                a_sf; the 50 MHz IF of the csp current, k_sw (model.fit.share), and v_sw from it
                for the LO at the model's pins (model.fit.v_sw_for); the IF pins' mean, v_if_cm
  fit_g/        circuit g, the Gm pair: the core with its quad off, its tails and VRF from a
                tail_mirror, its drains held at circuit k's csp and csn; a DC sweep of the
                differential gate voltage gives a1, a2, a3 (model.fit.transfer), and an AC point
                at 2.405 GHz the slope at the RF, to which the polynomial is scaled
  fit_c/        circuit c, the quad and the loads: core.sp's circuit with its RF source at 0 V,
                the LO running, and floating two-tone currents at 2.408 and 2.412 GHz into csp and
                out of csn, each a1 times the port's peak at -30 dBm (then -20 dBm), in pairs with
                f1 inverted: the IM3 at the IF pins gives c3, the IF's odd term (model.fit.cubic)
  sample{s}/    the mixer path (core.sp's circuit) with the kit's mismatch on, ngspice's seed s
                (SEEDS), under the iip2 bench's pair (-25 dBm a tone): its IIP2 and the IF pins'
                differential DC; the sample of least IIP2 gives iip2_dbm and v_if_os
  transistors/  the mixer path under conv's stimulus (conv.txt)
  transistor_tones/  the mixer path under the iip3 bench's pair (-30 dBm a tone)
  model/        the model (bielt_mixer.osdi) in place of the mixer path in core.sp's circuit,
                under conv's tone (conv.txt)
  model_tones/  the model under the iip3 bench's pair and the iip2 bench's

Prints gain_db (transistors), model_gain_db, gain_error_db = |difference|; iip3_ip_dbm
(transistors), iip3_model_dbm, iip3_error_db = |difference|; iip2_model_dbm and iip2_error_db,
|the model's IIP2 - the worst sample's|; the fitted parameters, each sample's IIP2, and cpu_s.
Exits 1 when a run fails or a figure is missing; writes nothing outside $SIGNOFF_DIR and reads
no other bench's results. With --sweep FILE it runs the fit and the model's pairs from -40 to
-10 dBm a tone (make model-sweep); with --two-tone FILE, the fit and the pairs of the mixer path
and of the model from -40 to -10 dBm in 5 dB steps (make two-tone); either writes a CSV to FILE.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import conv, twotone
from meas.spectrum import MeasureError, column, print_figures, read_record, tone
from model import fit

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "benches/core.sp"
CELL = ROOT / "src/gilbert_cell.sp"
OSDI = ROOT / "build/model/bielt_mixer.osdi"
VA = ROOT / "model/bielt_mixer.va"

# conv's LO as the model's pins see it (they draw no current): +-0.3 V differential, 50 ps edges
LO_LINE = "Vlop lops 0 PULSE(-0.15 0.15 0 50p 50p {0.5/2.4e9-50p} {1/2.4e9})"
LO = {"amplitude": 0.3, "period": 1 / 2.4e9, "edge": 50e-12}
MIXER = {"rf_port", "tail_mirror", "gilbert_cell", "if_buffer"}  # the subcircuits that the model replaces
PORTS = {"rfp", "rfn", "lop", "lon", "ifp", "ifn", "0"}  # core.sp's nodes that the model takes
SWEEP = 0.15  # V, the Gm pair's differential sweep, +-
STEP = 0.005
F_RF = 2.405e9  # conv's RF, where a1 is taken
F_INJ, F_LO = 2.45e9, 2.4e9  # commutation: injected at csp/csn, IF 50 MHz
I_INJ = 50e-6  # A peak of the floating source: i_rf = 100 uA, as -30 dBm gives (~0.13 mA)
F_LOAD = (25e6, 75e6)  # the IF load's probe tones, on either side of the commutation's 50 MHz
I_LOAD = 10e-6  # A peak each: ~20 mV at the quad's drains, as conv's IF there
COMM = (30e-9, 70e-9)  # after 5 time constants of the LO couplers' 5 kohm; whole periods of all
TONES = (2.408e9, 2.412e9)  # the iip3 and iip2 benches' tones, the second pair member with f1 inverted
TWO_TONE = {"iip3": -30.0, "iip2": -25.0}  # dBm available a tone, as the iip3 and iip2 benches
# circuit c's pairs, each tone's current what a1 makes of this at the port: c3 from the first (the
# iip3 bench's level); the second's IF swing is the top of the range that the sweeps call fitted
STAGE_DBM = (-30.0, -20.0)
# The mismatch set: ngspice's seeds for the kit's mismatch models (its switch MC_MM_SWITCH on), as
# signoff draws a row's samples 1, 2, ... Six runs of the mixer path's pair (about 10 s each) keep
# the bench within its CPU budget at four corners; the worst of six is near the 86th percentile
# of IIP2 over mismatch, where the iip2 row's worst of 20 is near the 95th.
SEEDS = (1, 2, 3, 4, 5, 6)
SWEEP_DBM = np.arange(-40.0, -9.9, 2.5)  # make model-sweep: the model alone
RECORD_DBM = np.arange(-40.0, -9.9, 5.0)  # make two-tone: the transistors and the model
PARALLEL = 2  # ngspice at a time

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|singular matrix|can't find|could not find|unknown", re.I | re.M)


# ---- netlists -------------------------------------------------------------------------

def netlist_lines(path):
    """A deck's element and dot lines, without comments, includes, .end and its control block."""
    lines, control = [], False
    for raw in path.read_text().split("\n")[1:]:  # the first line is the title
        line = re.split(r"\s;", raw)[0].strip()
        low = line.lower()
        if low.startswith(".control"):
            control = True
        if control or not line or line[0] == "*" or low.startswith((".inc", ".lib")) or low == ".end":
            control = control and not low.startswith(".endc")
            continue
        if line[0] == "+":
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def nodes(line):
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind in "rcvil":
        return words[1:3]
    if kind == "x":
        return words[1:-1]
    if kind == ".":
        return []
    raise MeasureError(f"{CORE.name}: the element {words[0]} is of a kind that the model bench does not copy")


def copy(lines, tag, values=None):
    """core.sp's circuit again, its instances and nodes suffixed with tag; values replace the
    value of the named sources (by name, case-insensitive)."""
    values = {name.lower(): value for name, value in (values or {}).items()}
    out = []
    for line in lines:
        if line[0] == ".":
            continue
        words = line.split()
        name, ends = words[0], nodes(line)
        renamed = [node if node == "0" else node + tag for node in ends]
        rest = words[1 + len(ends):]
        if name.lower() in values:
            rest = [values.pop(name.lower())]
        out.append(" ".join([name + tag, *renamed, *rest]))
    if values:
        raise MeasureError(f"{CORE.name} has no source {', '.join(values)}")
    return out


def cell_text():
    """gilbert_cell as src/ has it, less its include of the core (SIGNOFF_NETLIST holds the core)."""
    return "\n".join(line for line in CELL.read_text().split("\n") if not line.strip().lower().startswith(".inc"))


def bypass_lines(tag):
    """gilbert_cell's elements joined to the Gm pair's sources alone (sp to sn: the MIM that
    bypasses Rdeg at the RF), renamed with tag for circuit g, where the core and its tails
    stand without the cell; fails if the cell has none."""
    out = []
    for line in netlist_lines(CELL):
        if line[0] != "." and sorted(nodes(line)) == ["sn", "sp"]:
            words = line.split()
            out.append(" ".join([words[0] + tag, "sp" + tag, "sn" + tag, *words[3:]]))
    if not out:
        raise MeasureError(f"{CELL.name} has no element between sp and sn")
    return out


def header(env, head=None):
    """signoff's header (or a mismatch sample's, head), the cells, and gilbert_cell."""
    return f".include {head or env['header']}\n.include {env['netlist']}\n{cell_text()}\n"


def transistor_deck(env):
    """benches/core.sp as it stands, its includes of the cells replaced by signoff's."""
    text = CORE.read_text().split("\n")
    body = [line for line in text[1:] if not line.strip().lower().startswith(".inc")]
    return "\n".join([text[0] + " (model bench: the transistors)", header(env), *body])


def comm_deck(env, lines):
    """Circuit k: core.sp's circuit, RF source at 0 V, the LO running, and three small floating
    currents: 2.45 GHz into csp and out of csn (the RF current's path), 25 and 75 MHz into
    ifcp and out of ifcn (the load as the IF current sees it, the quad switching)."""
    names = {line.split()[0].lower() for line in lines if line[0] != "."}
    if not {"vrfp", "vrfn", "xgc"} <= names or not any(line.split()[0].lower() == "xgc" and " ifcp ifcn " in line for line in lines):
        raise MeasureError(f"{CORE.name} no longer has Vrfp, Vrfn and Xgc (gilbert_cell) on ifcp ifcn, which the fit copies")
    return f"""* model fit k: commutation and IF load of the mixer path's transistors (model.bench)
{header(env)}
{chr(10).join(copy(lines, "_k", {"Vrfp": "0", "Vrfn": "0"}))}
Iinj_k xgc_k.csn xgc_k.csp DC 0 SIN(0 {I_INJ} {F_INJ})
Ilo_k ifcn_k ifcp_k DC 0 SIN(0 {I_LOAD} {F_LOAD[0]})
Ihi_k ifcn_k ifcp_k DC 0 SIN(0 {I_LOAD} {F_LOAD[1]})
.control
set wr_singlescale
set wr_vecnames
op
let csp = v(xgc_k.csp)
let csn = v(xgc_k.csn)
echo "fit_csp = $&csp"
echo "fit_csn = $&csn"
tran 10p {COMM[1]} {COMM[0]} 10p
let vx = v(ifcp_k) - v(ifcn_k)
let vo = v(ifp_k) - v(ifn_k)
let cm = (v(ifp_k) + v(ifn_k)) / 2
wrdata comm.txt vx vo cm
.endc
.end
"""


def gm_deck(env, csp, csn):
    """Circuit g: the Gm pair's DC transfer."""
    return f"""* model fit g: the Gm pair's transfer (model.bench)
{header(env)}
* The core with its quad off (gates at 0 V, drains at vdd), its tails and VRF from a
* tail_mirror fed as core.sp feeds it; its drains held at csp and csn of circuit k's op;
* the differential gate voltage vd_g about VRF is swept, the drains' currents recorded; then
* the same small-signal at the RF (2.405 GHz), where the tails' capacitance at sp/sn and the
* cell's MIM between them shunt Rdeg
Vdd_g vdd_g 0 {{vdd}}
Ibias_g 0 ibs_g DC 100u
Ribs_g ibs_g ibias_g 50
Xtm_g ibias_g sp_g sn_g vrf_g vlo_g vbp_g vbn_g vdd_g 0 tail_mirror
Xcore_g rfp_g rfn_g 0 0 vdd_g vdd_g csp_g csn_g sp_g sn_g 0 gilbert_core
{chr(10).join(bypass_lines("_g"))}
Vd_g vd_g 0 DC 0 AC 1
Erfp_g rfp_g vrf_g vd_g 0 0.5
Erfn_g rfn_g vrf_g vd_g 0 -0.5
Vcsp_g csp_g 0 {csp:.9g}
Vcsn_g csn_g 0 {csn:.9g}
.control
set wr_singlescale
set wr_vecnames
dc vd_g {-SWEEP} {SWEEP} {STEP}
let i_rf = i(vcsn_g) - i(vcsp_g)
wrdata gm.txt i_rf
ac lin 3 {F_RF - 5e6} {F_RF + 5e6}
let i_rf = i(vcsn_g) - i(vcsp_g)
let g_rf = mag(i_rf[1])
let f_rf = real(frequency[1])
echo "fit_g_rf = $&g_rf"
echo "fit_f_rf = $&f_rf"
.endc
.end
"""


def model_lines(lines):
    """core.sp's circuit less the mixer path: its subcircuits, and then whatever hangs on their
    inner nodes alone (IBIAS's source, VDD, the VBN wire) goes too."""
    inner, kept = set(), []
    for line in lines:
        if line[0] == "." or line.split()[-1].lower() not in MIXER:
            kept.append(line)
        else:
            inner |= {node.lower() for node in nodes(line)} - PORTS
    if not {"rfp", "rfn", "lop", "lon", "ifp", "ifn"} <= {node.lower() for line in lines for node in nodes(line)}:
        raise MeasureError(f"{CORE.name} does not have the mixer path's pins rfp rfn lop lon ifp ifn")
    kept = [line for line in kept if not inner & {node.lower() for node in nodes(line)}]
    while True:
        count = dict.fromkeys(PORTS, 1)  # the model's pins count as one connection each
        for line in kept:
            for node in nodes(line):
                count[node.lower()] = count.get(node.lower(), 0) + 1
        hanging = [line for line in kept if any(count[node.lower()] == 1 for node in nodes(line))]
        if not hanging:
            return kept
        kept = [line for line in kept if line not in hanging]


def model_card(p):
    words = " ".join(f"{name}={value:.9g}" for name, value in p.items())
    return f".model bielt_fit bielt_mixer {words}\nNmix rfp rfn lop lon ifp ifn 0 bielt_fit"


def model_conv_deck(lines, p):
    tran = [line.strip() for line in CORE.read_text().split("\n") if line.strip().lower().startswith("tran ")]
    if len(tran) != 1:
        raise MeasureError(f"{CORE.name} has {len(tran)} tran lines, not the one of conv's run")
    return f"""* model bench: the model in core.sp's circuit under conv's stimulus
{chr(10).join(model_lines(lines))}
{model_card(p)}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{tran[0]}
let port = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata conv.txt port vif
.endc
.end
"""


def side_peak(dbm):
    """Each side's open-circuit peak of a 100 ohm differential source of this available power."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) / 2


def pairs(powers, after_a=lambda k: []):
    """The control lines of two-tone pairs at each power (amp: each side's peak), run b of each
    with f1 inverted, recording port and vif in tone{k}_{a,b}.txt; after_a(k): lines after run a."""
    runs = []
    for k, dbm in enumerate(powers):
        for run, s1 in (("a", 1), ("b", -1)):
            if runs:
                runs += [f"alterparam amp={side_peak(dbm):.9g}", f"alterparam s1={s1}", "reset"]
            runs += ["tran 10p 0.3u 0.05u 10p", "let port = v(rfp) - v(rfn)", "let vif = v(ifp) - v(ifn)",
                     f"wrdata tone{k}_{run}.txt port vif", *(after_a(k) if run == "a" else [])]
    return runs


TONE_SOURCES = f"""Vrf1p rfps rf2p SIN(0 {{s1*amp}} {TONES[0]:.6g})
Vrf2p rf2p 0 SIN(0 {{amp}} {TONES[1]:.6g})
Vrf1n rfns rf2n SIN(0 {{-s1*amp}} {TONES[0]:.6g})
Vrf2n rf2n 0 SIN(0 {{-amp}} {TONES[1]:.6g})"""


def model_two_tone_deck(lines, p, powers):
    """Pairs as benches/iip3.sp and iip2.sp: tones at 2.408 and 2.412 GHz in place of conv's."""
    kept = [line for line in model_lines(lines) if line.split()[0].lower() not in ("vrfp", "vrfn")]
    return f"""* model bench: the model's two-tone pairs (f1 = 2.408 GHz inverted in run b)
.param s1=1 amp={side_peak(powers[0]):.9g}
{chr(10).join(kept)}
{TONE_SOURCES}
{model_card(p)}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{chr(10).join(pairs(powers))}
.endc
.end
"""


def transistor_tones_deck(env, lines, powers, head=None):
    """The mixer path (core.sp's circuit) under the same pairs; head: a mismatch sample's header.
    Each run a also prints the IF pins' differential DC over the window (fit_if_os{k})."""
    kept = [line for line in lines if line[0] != "." and line.split()[0].lower() not in ("vrfp", "vrfn")]
    window = f"from={twotone.WINDOW[0]:g} to={twotone.WINDOW[1]:g}"
    offset = lambda k: [f"meas tran if_os{k} avg vif {window}", f'echo "fit_if_os{k} = $&if_os{k}"']
    return f"""* model bench: the mixer path's two-tone pairs (f1 = 2.408 GHz inverted in run b)
{header(env, head)}
.param s1=1 amp={side_peak(powers[0]):.9g}
{chr(10).join(kept)}
{TONE_SOURCES}
.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn)
{chr(10).join(pairs(powers, offset))}
.endc
.end
"""


def stage_deck(env, lines, currents):
    """Circuit c, the quad and the loads alone in the mixer path: core.sp's circuit with its RF
    source at 0 V, the LO running, and floating two-tone currents into csp and out of csn at
    2.408 and 2.412 GHz (peak i each, in pairs with f1 inverted), as the Gm pair gives them."""
    kept = copy(lines, "_c", {"Vrfp": "0", "Vrfn": "0"})
    return f"""* model fit c: the IF's third-order term past the Gm pair (model.bench)
{header(env)}
.param s1=1 amp={currents[0]:.9g}
{chr(10).join(kept)}
Ic1_c xgc_c.csn xgc_c.csp DC 0 SIN(0 {{s1*amp}} {TONES[0]:.6g})
Ic2_c xgc_c.csn xgc_c.csp DC 0 SIN(0 {{amp}} {TONES[1]:.6g})
.control
set wr_singlescale
set wr_vecnames
save v(xgc_c.csp) v(xgc_c.csn) v(ifp_c) v(ifn_c)
{chr(10).join(stage_runs(currents))}
.endc
.end
"""


def stage_runs(currents):
    runs = []
    for k, amp in enumerate(currents):
        for run, s1 in (("a", 1), ("b", -1)):
            if runs:
                runs += [f"alterparam amp={amp:.9g}", f"alterparam s1={s1}", "reset"]
            runs += ["tran 10p 0.3u 0.05u 10p", "let port = v(xgc_c.csp) - v(xgc_c.csn)",
                     "let vif = v(ifp_c) - v(ifn_c)", f"wrdata stage{k}_{run}.txt port vif"]
    return runs


def sample_header(env, seed):
    """signoff's header for the corner with the kit's mismatch switch on and ngspice's seed set:
    what signoff gives a row's sample of that seed (the kit's _mm sections differ only there)."""
    text = Path(env["header"]).read_text()
    switch, option = r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", r"(?mi)^\.option\s+seed\s*=\s*\d+"
    if len(re.findall(switch, text)) != 1 or len(re.findall(option, text)) != 1:
        raise MeasureError("signoff's header does not hold one '.param MC_MM_SWITCH=0' and one '.option seed=': no mismatch sample")
    text = re.sub(switch, ".param MC_MM_SWITCH=1", text)
    return re.sub(option, f".option seed={int(seed)}", text)


# ---- runs -------------------------------------------------------------------------------

STARTED = []  # this bench's ngspice processes, ended by their id if the bench fails


def start(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    STARTED.append(process)
    return process, folder


def finish(job):
    process, folder = job
    code = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    bad = [match.group(0) for match in ERROR.finditer(text)]
    if code or bad:
        raise MeasureError(f"ngspice in {folder} " + (f"exited {code}" if code else f"printed: {bad[0]}"))
    return dict(re.findall(r"(?m)^(fit_\w+) = (\S+)$", text))


def simulate(folder, deck):
    return finish(start(folder, deck))


def run_all(tasks):
    """Each task a function of no argument; PARALLEL at a time, each running its ngspice in turn.
    Returns their results in order; the first failure ends the others."""
    pool = ThreadPoolExecutor(max_workers=PARALLEL)
    futures = [pool.submit(task) for task in tasks]
    try:
        return [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        stop()
        raise
    finally:
        pool.shutdown(wait=True)


def stop():
    for process in list(STARTED):
        if process.poll() is None:
            process.kill()
            process.wait()


def number(echoed, name):
    try:
        value = float(echoed[name])
    except (KeyError, ValueError):
        raise MeasureError(f"the fit run printed no number for {name}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def fitted(folder, echoed, sweep, g_echoed):
    """The model's linear parameters from the fit's records: comm.txt (circuit k), gm.txt and the
    2.405 GHz transconductance (circuit g). The DC polynomial is taken to the RF by the
    degeneration's feedback law (model.fit.at_rf): a1 is |i_rf / v| at 2.405 GHz."""
    a1_dc, a2_dc, a3_dc = fit.transfer(sweep["v-sweep"], sweep["i_rf"])
    if abs(number(g_echoed, "fit_f_rf") / F_RF - 1) > 1e-4:  # echo prints 5 digits; the next point is 2e-3 away
        raise MeasureError("the Gm pair's AC point is not at the RF")
    a1, a2, a3 = fit.at_rf(a1_dc, a2_dc, a3_dc, number(g_echoed, "fit_g_rf"))
    record = read_record(folder / "comm.txt")
    time, vx, vo = column(record, "time"), column(record, "vx"), column(record, "vo")
    # the floating sources are SIN(0 I f): I sin(wt), a phasor of -j I in the DFT's cosine reference
    y_lo, y_hi = (-1j * I_LOAD / tone(time, vx, f, *COMM) for f in F_LOAD)
    rl, c_if = fit.load(F_LOAD[0], y_lo, F_LOAD[1], y_hi)
    k_sw = fit.share(abs(tone(time, vx, F_INJ - F_LO, *COMM)), rl, c_if, F_INJ - F_LO, I_INJ)
    a_sf = abs(tone(time, vo, F_LOAD[0], *COMM) / tone(time, vx, F_LOAD[0], *COMM))
    inside = (time >= COMM[0]) & (time <= COMM[1])
    v_if_cm = float(np.trapezoid(column(record, "cm")[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    p = {"r_in": 100.0, "a1": a1, "a2": a2, "a3": a3, "v_sw": fit.v_sw_for(k_sw, **LO), "k_sw": k_sw,
         "rl": rl, "c_if": c_if, "a_sf": a_sf, "v_if_cm": v_if_cm}
    return p, a1_dc


def stage_cubic(folder, k, a_sf):
    """c3 of the IF (at v_x) from the stage's pair k, and each tone's peak at v_x there."""
    a, b = (twotone.bins(read_record(folder / f"stage{k}_{run}.txt"), twotone.WINDOW)[1] for run in "ab")
    return fit.cubic(a, b, a_sf), (abs(a["f1"]) + abs(a["f2"])) / 2 / a_sf


def pair(folder, k):
    return twotone.figures(read_record(folder / f"tone{k}_a.txt"), read_record(folder / f"tone{k}_b.txt"))


def environment():
    told = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist")}
    if missing := [f"SIGNOFF_{name.upper()}" for name, value in told.items() if not value]:
        raise MeasureError(f"{', '.join(missing)} not set: run it through signoff (a command bench)")
    for name in ("header", "netlist"):
        told[name] = str(Path(told[name]).resolve())
        if not Path(told[name]).is_file():
            raise MeasureError(f"no file {told[name]} (SIGNOFF_{name.upper()})")
    if not OSDI.is_file() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing or older than {VA.relative_to(ROOT)}: make model")
    if LO_LINE not in CORE.read_text():
        raise MeasureError(f"{CORE.name}'s LO is not the one that the commutation's v_sw is set for: {LO_LINE}")
    return told


def figures(p, a1_dc):
    return {"a1_dc_ms": a1_dc * 1e3, "a1_ms": p["a1"] * 1e3, "a2_ma_v2": p["a2"] * 1e3, "a3_ma_v3": p["a3"] * 1e3, "k_sw": p["k_sw"],
            "v_sw_mv": p["v_sw"] * 1e3, "rl_ohm": p["rl"], "c_if_pf": p["c_if"] * 1e12, "if_pole_mhz": 1e-6 / (2 * math.pi * p["rl"] * p["c_if"]),
            "a_sf": p["a_sf"], "if_cm_v": p["v_if_cm"], "c3_v2": p["c3"],
            "gain_eq_db": 20 * math.log10((2 / math.pi) * p["a1"] * p["rl"] * p["k_sw"] * p["a_sf"]),
            "iip3_gm_dbm": fit.iip3_dbm(p["a1"], p["a3"]),
            "iip3_set_dbm": fit.iip3_dbm(p["a1"], fit.a3_total(p["a1"], p["a3"], p["c3"], p["rl"], p["k_sw"])),
            "iip2_set_dbm": p["iip2_dbm"], "if_os_mv": p["v_if_os"] * 1e3}


def the_fit(env, run, lines):
    """Circuit k, then circuit g and the stage's pairs (c) in turn; returns the model's parameters
    less IIP2 and the offset, a1's DC value, and circuit c's (c3, IF swing a tone) at each level."""
    echoed = simulate(run / "fit_k", comm_deck(env, lines))
    g_echoed = simulate(run / "fit_g", gm_deck(env, number(echoed, "fit_csp"), number(echoed, "fit_csn")))
    p, a1_dc = fitted(run / "fit_k", echoed, fit.read_table(run / "fit_g/gm.txt", "v-sweep"), g_echoed)
    currents = [p["a1"] * fit.peak_of_dbm(dbm) / 2 for dbm in STAGE_DBM]  # i_rf = 2 i of the floating source
    simulate(run / "fit_c", stage_deck(env, lines, currents))
    cubics = [stage_cubic(run / "fit_c", k, p["a_sf"]) for k in range(len(STAGE_DBM))]
    p["c3"] = cubics[0][0]
    return p, a1_dc, cubics


def sample_task(env, run, lines, seed):
    def task():
        folder = run / f"sample{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(sample_header(env, seed))
        echoed = simulate(folder, transistor_tones_deck(env, lines, [TWO_TONE["iip2"]], folder / "header.spice"))
        return pair(folder, 0)["iip2_dbm"], number(echoed, "fit_if_os0")
    return task


def main(argv):
    began = time.time()
    env = environment()
    run = Path(env["dir"]).resolve()
    lines = netlist_lines(CORE)
    sweep = argv[argv.index("--sweep") + 1] if "--sweep" in argv else None
    record = argv[argv.index("--two-tone") + 1] if "--two-tone" in argv else None
    tasks = [lambda: the_fit(env, run, lines)] + [sample_task(env, run, lines, seed) for seed in SEEDS]
    if not (sweep or record):
        tasks.append(lambda: simulate(run / "transistors", transistor_deck(env)))
        tasks.append(lambda: simulate(run / "transistor_tones", transistor_tones_deck(env, lines, [TWO_TONE["iip3"]])))
    done = run_all(tasks)
    p, a1_dc, cubics = done[0]
    samples = dict(zip(SEEDS, done[1:1 + len(SEEDS)]))
    seed, p["iip2_dbm"], p["v_if_os"] = fit.worst(samples)
    out = figures(p, a1_dc) | {"iip2_worst_seed": seed}
    out |= {f"c3_at_{-int(dbm)}dbm_v2": c3 for dbm, (c3, _) in zip(STAGE_DBM, cubics)}
    out |= {f"iip2_seed{key}_dbm": value[0] for key, value in samples.items()}
    if sweep or record:
        powers = list(SWEEP_DBM if sweep else RECORD_DBM)
        tasks = [lambda: simulate(run / "model_tones", model_two_tone_deck(lines, p, powers))]
        if record:  # the mixer path as the worst sample, so that its IM2 is the one the model is given
            head = run / f"sample{seed}/header.spice"
            tasks.append(lambda: simulate(run / "transistor_tones", transistor_tones_deck(env, lines, powers, head)))
        run_all(tasks)
        swing = max(x for _, x in cubics)
        rows = curves(run, p, powers, swing, record is not None)
        Path(sweep or record).write_text("\n".join(rows) + "\n")
        out |= {"points": len(powers)}
    else:
        run_all([lambda: simulate(run / "model", model_conv_deck(lines, p)),
                 lambda: simulate(run / "model_tones", model_two_tone_deck(lines, p, list(TWO_TONE.values())))])
        gain = conv.gain_db(read_record(run / "transistors/conv.txt"))
        model_gain = conv.gain_db(read_record(run / "model/conv.txt"))
        iip3_ip = pair(run / "transistor_tones", 0)["iip3_dbm"]
        iip3 = pair(run / "model_tones", 0)["iip3_dbm"]
        iip2 = pair(run / "model_tones", 1)["iip2_dbm"]
        out |= {"gain_db": gain, "model_gain_db": model_gain, "gain_error_db": abs(model_gain - gain),
                "iip3_ip_dbm": iip3_ip, "iip3_model_dbm": iip3, "iip3_error_db": abs(iip3 - iip3_ip),
                "iip2_model_dbm": iip2, "iip2_error_db": abs(iip2 - p["iip2_dbm"])}
    out["run_s"] = time.time() - began
    out["cpu_s"] = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                       for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return out


def curves(run, p, powers, swing, transistors):
    """The CSV rows of the model's pairs (and the transistors' beside them): input, IF tone, IM3
    and IM2 (dBm in 100 ohm) and intercepts; extrapolated is 1 where the model is outside its fit
    (the port's two-tone peak beyond the Gm pair's sweep, or the IF swing beyond the stage's fit)."""
    head = ["pin_dbm", "if_tone_dbm", "im3_dbm", "im2_dbm", "iip3_dbm", "iip2_dbm"]
    rows = [",".join(head + ["extrapolated"] + (["ip_" + name for name in head] if transistors else []))]
    for k in range(len(powers)):
        model = products(pair(run / "model_tones", k))
        row = [f"{x:.4f}" for x in model] + [str(int(extrapolated(model[0], model[1], p["a_sf"], swing)))]
        if transistors:
            row += [f"{x:.4f}" for x in products(pair(run / "transistor_tones", k))]
        rows.append(",".join(row))
    return rows


def extrapolated(pin_dbm, tone_dbm, a_sf, swing):
    """Whether a two-tone point of the model lies outside its fit: two tones of peak A reach 2 A at
    the port, beyond the Gm pair's sweep (+-SWEEP), or a tone at v_x (the pins' over a_sf) beyond
    the stage fit's (swing, peak a tone)."""
    if a_sf <= 0 or swing <= 0:
        raise MeasureError("no fit range without a follower gain and a stage swing above zero")
    return 2 * fit.peak_of_dbm(pin_dbm) > SWEEP or fit.peak_of_dbm(tone_dbm) / a_sf > swing


def products(f):
    tone_out = f["pin_dbm"] + f["gain_db"]
    return [f["pin_dbm"], tone_out, tone_out - 2 * (f["iip3_dbm"] - f["pin_dbm"]),
            tone_out - (f["iip2_dbm"] - f["pin_dbm"]), f["iip3_dbm"], f["iip2_dbm"]]


if __name__ == "__main__":
    try:
        values = main(sys.argv[1:])
    except MeasureError as error:
        stop()
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(values, "model bench")
