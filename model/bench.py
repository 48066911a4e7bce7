"""model: the behavioural model fitted at signoff's corner and checked against the transistors.

Run by signoff as a command bench (python -m model.bench) in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, temperature, vdd) and SIGNOFF_NETLIST (the cells:
gilbert_core extracted, tail_mirror and if_buffer). Its ngspice runs, each in a folder of
$SIGNOFF_DIR, two at a time:

  transistors/  the mixer path as benches/core.sp, under conv's stimulus (conv.txt)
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
  model/        the model (bielt_mixer.osdi) in place of the mixer path in core.sp's circuit,
                under conv's tone (conv.txt)
  model_tones/  the model under two-tone pairs as the iip3 bench (-30 dBm a tone) and the iip2
                bench (-25 dBm), the 2.408 GHz tone inverted in each pair's second run

Prints gain_db (transistors), model_gain_db, gain_error_db = |difference|, the fitted
parameters, and iip3_error_db and iip2_error_db, |returned - set| of the model's two-tone
pairs. Exits 1 when a run fails or a figure is missing; writes nothing outside $SIGNOFF_DIR
and reads no other bench's results. With --sweep FILE it runs the fit and the model's pairs
from -40 to 0 dBm a tone, and writes them to FILE (make model-sweep).
"""
import math
import os
import re
import subprocess
import sys
import time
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
MIXER = {"tail_mirror", "gilbert_cell", "if_buffer"}  # the subcircuits that the model replaces
PORTS = {"rfp", "rfn", "lop", "lon", "ifp", "ifn", "0"}  # core.sp's nodes that the model takes
SWEEP = 0.15  # V, the Gm pair's differential sweep, +-
STEP = 0.005
F_RF = 2.405e9  # conv's RF, where a1 is taken
F_INJ, F_LO = 2.45e9, 2.4e9  # commutation: injected at csp/csn, IF 50 MHz
I_INJ = 50e-6  # A peak of the floating source: i_rf = 100 uA, as -30 dBm gives (~0.13 mA)
F_LOAD = (25e6, 75e6)  # the IF load's probe tones, on either side of the commutation's 50 MHz
I_LOAD = 10e-6  # A peak each: ~20 mV at the quad's drains, as conv's IF there
COMM = (30e-9, 70e-9)  # after 5 time constants of the LO couplers' 5 kohm; whole periods of all
# From the iip2 row's fixed-seed mismatch run at tt (signoff sim iip2 --samples 20, the
# drawn core extracted with its fingers joined, 2026-12-24): its worst sample, 19, gave
# IIP2 +39.05 dBm and an IF offset (the IF pins' differential DC, if_os_v) of -11.85 mV.
IIP2_DBM = 39.05
V_IF_OS = -0.01185  # V at the IF pins
TWO_TONE = {"iip3": -30.0, "iip2": -25.0}  # dBm available a tone, as the iip3 and iip2 benches
SWEEP_DBM = np.arange(-40.0, 0.1, 2.5)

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


def header(env):
    return f".include {env['header']}\n.include {env['netlist']}\n{cell_text()}\n"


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
* the same small-signal at the RF (2.405 GHz), where the tails' capacitance at sp/sn shunts Rdeg
Vdd_g vdd_g 0 {{vdd}}
Ibias_g 0 ibs_g DC 100u
Ribs_g ibs_g ibias_g 50
Xtm_g ibias_g sp_g sn_g vrf_g vlo_g vbp_g vbn_g vdd_g 0 tail_mirror
Xcore_g rfp_g rfn_g 0 0 vdd_g vdd_g csp_g csn_g sp_g sn_g 0 gilbert_core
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
    return (f"* the model as fitted; iip2_dbm and v_if_os from the iip2 row's worst mismatch sample\n"
            f".model bielt_fit bielt_mixer {words}\nNmix rfp rfn lop lon ifp ifn 0 bielt_fit")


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


def model_two_tone_deck(lines, p, powers):
    """Pairs as benches/iip3.sp and iip2.sp: tones at 2.408 and 2.412 GHz in place of conv's."""
    kept = [line for line in model_lines(lines) if line.split()[0].lower() not in ("vrfp", "vrfn")]
    runs = []
    for k, dbm in enumerate(powers):
        for run, s1 in (("a", 1), ("b", -1)):
            if runs:
                runs += [f"alterparam amp={side_peak(dbm):.9g}", f"alterparam s1={s1}", "reset"]
            runs += ["tran 10p 0.3u 0.05u 10p", "let port = v(rfp) - v(rfn)", "let vif = v(ifp) - v(ifn)",
                     f"wrdata tone{k}_{run}.txt port vif"]
    return f"""* model bench: the model's two-tone pairs (f1 = 2.408 GHz inverted in run b)
.param s1=1 amp={side_peak(powers[0]):.9g}
{chr(10).join(kept)}
Vrf1p rfps rf2p SIN(0 {{s1*amp}} 2.408G)
Vrf2p rf2p 0 SIN(0 {{amp}} 2.412G)
Vrf1n rfns rf2n SIN(0 {{-s1*amp}} 2.408G)
Vrf2n rf2n 0 SIN(0 {{-amp}} 2.412G)
{model_card(p)}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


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


def number(echoed, name):
    try:
        value = float(echoed[name])
    except (KeyError, ValueError):
        raise MeasureError(f"the fit run printed no number for {name}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def fitted(folder, echoed, sweep, g_echoed):
    """The model's parameters from the fit's records: comm.txt (circuit k), gm.txt and the
    2.405 GHz transconductance (circuit g). The DC polynomial is scaled to the RF slope: a1 is
    |i_rf / v| at 2.405 GHz, and a2, a3 keep their ratios to a1 from the DC sweep."""
    a1_dc, a2_dc, a3_dc = fit.transfer(sweep["v-sweep"], sweep["i_rf"])
    if abs(number(g_echoed, "fit_f_rf") / F_RF - 1) > 1e-4:  # echo prints 5 digits; the next point is 2e-3 away
        raise MeasureError("the Gm pair's AC point is not at the RF")
    scale = number(g_echoed, "fit_g_rf") / a1_dc
    a1, a2, a3 = a1_dc * scale, a2_dc * scale, a3_dc * scale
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
         "iip2_dbm": IIP2_DBM, "rl": rl, "c_if": c_if, "a_sf": a_sf, "v_if_cm": v_if_cm, "v_if_os": V_IF_OS}
    return p, a1_dc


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
            "a_sf": p["a_sf"], "if_cm_v": p["v_if_cm"],
            "gain_eq_db": 20 * math.log10((2 / math.pi) * p["a1"] * p["rl"] * p["k_sw"] * p["a_sf"])}


def main(argv):
    began = time.time()
    env = environment()
    run = Path(env["dir"]).resolve()
    lines = netlist_lines(CORE)
    sweep = argv[argv.index("--sweep") + 1] if "--sweep" in argv else None
    # two ngspice at a time: the transistors under conv's stimulus beside the fit's runs in turn
    jobs = [] if sweep else [start(run / "transistors", transistor_deck(env))]
    echoed = finish(start(run / "fit_k", comm_deck(env, lines)))
    g_echoed = finish(start(run / "fit_g", gm_deck(env, number(echoed, "fit_csp"), number(echoed, "fit_csn"))))
    p, a1_dc = fitted(run / "fit_k", echoed, fit.read_table(run / "fit_g/gm.txt", "v-sweep"), g_echoed)
    out = figures(p, a1_dc)
    powers = list(SWEEP_DBM) if sweep else list(TWO_TONE.values())
    finish(start(run / "model_tones", model_two_tone_deck(lines, p, powers)))
    if sweep:
        rows = ["pin_dbm,if_tone_dbm,im3_dbm,im2_dbm,iip3_dbm,iip2_dbm"]
        for k in range(len(powers)):
            f = pair(run / "model_tones", k)
            tone_out = f["pin_dbm"] + f["gain_db"]
            rows.append(",".join(f"{x:.4f}" for x in (f["pin_dbm"], tone_out, tone_out - 2 * (f["iip3_dbm"] - f["pin_dbm"]),
                                                     tone_out - (f["iip2_dbm"] - f["pin_dbm"]), f["iip3_dbm"], f["iip2_dbm"])))
        Path(sweep).write_text("\n".join(rows) + "\n")
        out |= {"sweep_points": len(powers), "iip3_set_dbm": fit.iip3_dbm(p["a1"], p["a3"]), "iip2_set_dbm": p["iip2_dbm"]}
    else:
        finish(start(run / "model", model_conv_deck(lines, p)))
        finish(jobs[0])
        gain = conv.gain_db(read_record(run / "transistors/conv.txt"))
        model_gain = conv.gain_db(read_record(run / "model/conv.txt"))
        iip3 = pair(run / "model_tones", 0)["iip3_dbm"]
        iip2 = pair(run / "model_tones", 1)["iip2_dbm"]
        iip3_set = fit.iip3_dbm(p["a1"], p["a3"])
        out |= {"gain_db": gain, "model_gain_db": model_gain, "gain_error_db": abs(model_gain - gain),
                "iip3_set_dbm": iip3_set, "iip3_model_dbm": iip3, "iip3_error_db": abs(iip3 - iip3_set),
                "iip2_set_dbm": p["iip2_dbm"], "iip2_model_dbm": iip2, "iip2_error_db": abs(iip2 - p["iip2_dbm"])}
    out["run_s"] = time.time() - began
    return out


if __name__ == "__main__":
    try:
        values = main(sys.argv[1:])
    except MeasureError as error:
        for process in STARTED:
            if process.poll() is None:
                process.kill()
                process.wait()
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(values, "model bench")
