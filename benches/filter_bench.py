#!/usr/bin/env python3
"""Filter benches of Olatune, run by signoff as command benches.

    python3 benches/filter_bench.py trim|thd|psrr|noise|power|cmfb

Every mode drives the whole filter (cells/bpf.spice) as the specification asks: from 500 Ohm
per input leg at 1.1 V CM, loaded by one gm_cell (the next stage's replica, biased from the
filter's own vcmo, vtail and vbias) plus 50 fF a side. Every mode runs its own trim search
first (one ngspice session at 27 C and 1.8 V over the 16 codes; olatune.trim picks the code),
then holds that code at the run's temperature and supply (SIGNOFF_TEMP, SIGNOFF_VDD) for its
measurement. Benches share no results and write no cache: all files go to $SIGNOFF_DIR.

It includes $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the listed cells), and
exits non-zero when any simulation fails or any figure is missing.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from olatune import thd as thd_mod  # noqa: E402
from olatune import trim as trim_mod  # noqa: E402

# ---- bench constants (the specification's conditions) ----
SEARCH_TEMP = 27.0      # C: the code is searched at 27 C ...
SEARCH_VDD = 1.8        # V: ... and nominal supply
V_CM_IN = 1.1           # V: input common mode
R_SRC = 500.0           # Ohm per input leg (1 kOhm differential source)
C_LOAD = "50f"          # per output side, beside the replica unit
A_THD = 0.1             # V peak differential for the THD row
F_TARGET = 10.0         # MHz: the specification's centre frequency
# The search aims at the middle of the drift that remains at a held code (design review F6):
# from 27 C, 1.8 V to -40/85 C and 1.71/1.89 V the trimmed fc moved -4.6..0.0% (tt),
# -4.7..-0.2% (slow_cold) and -6.3..+1.2% (fast_hot) (signoff sim signoff/olatune.toml trim,
# the three corners, aim 10.2 MHz): middles -2.3, -2.4 and -2.6%, so the aim is 10 MHz / 0.975.
F_AIM = 10.25           # MHz
AC_START, AC_STOP, AC_PPD = 3e6, 30e6, 400   # AC sweep for fc, Q and gain (points a decade)
NGSPICE_TIMEOUT = 1500  # s, one session; a time-out is a failure

# ---- the test fixture around the filter ----
FIXTURE = """
* source: 500 Ohm per leg at 1.1 V CM; AC and transient parts set per mode
Vsp sp 0 dc {vcm} ac {acp} {sinp}
Vsn sn 0 dc {vcm} ac {acn} 180 {sinn}
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
Vdd vdd 0 dc {vdd} ac {acdd}
Vd3 d3 0 dc {d3}
Vd2 d2 0 dc {d2}
Vd1 d1 0 dc {d1}
Vd0 d0 0 dc {d0}
XDUT inp inn outp outn vcmo vcmref vtail vbias d3 d2 d1 d0 vdd 0 bpf
* next stage's replica: one unit biased from the filter's ports, its outputs held at the
* next stage's CM, plus 50 fF a side
* (fed from its own supply source, so that the filter's supply current is the filter's alone)
XREP outp outn rop ron vcmo vtail vbias vddr 0 gm_cell
Vddr vddr 0 dc {vdd}
Vrop rop 0 dc {vcm}
Vron ron 0 dc {vcm}
Clp outp 0 {cload}
Cln outn 0 {cload}
"""


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        sys.exit(f"filter_bench: {name} is not set (run it through signoff)")
    return v


def code_levels(code, vdd):
    return {f"d{b}": (vdd if (code >> b) & 1 else 0.0) for b in range(4)}


def header_text(temp=None, vdd=None):
    """The corner's header, with the temperature and supply of this session."""
    text = open(env("SIGNOFF_HEADER")).read()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            sys.exit("filter_bench: the header has no single .temp line to set")
    if vdd is not None:
        text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    return text


def deck(title, temp, vdd, code, control, acp=0.5, acn=0.5, acdd=0.0, sinp="", sinn=""):
    lv = code_levels(code, vdd)
    fix = FIXTURE.format(vcm=V_CM_IN, acp=acp, acn=acn, sinp=sinp, sinn=sinn, rsrc=R_SRC,
                         vdd=vdd, acdd=acdd, cload=C_LOAD, **lv)
    return "\n".join([
        title,
        header_text(temp, vdd),
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT}/cells/bpf.spice",
        fix,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(name, text):
    """Run one ngspice session in the run folder; any error is a failure."""
    d = env("SIGNOFF_DIR")
    path = os.path.join(d, name + ".sp")
    log = os.path.join(d, name + ".log")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"filter_bench: ngspice session {name} timed out after {NGSPICE_TIMEOUT} s")
    out = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b|singular|timestep too small|no convergence", ln, re.I)
           and "warning" not in ln.lower()]
    if p.returncode != 0 or bad:
        sys.exit(f"filter_bench: ngspice session {name} failed (exit {p.returncode}): "
                 + "; ".join(bad[:3]) + f" (see {log})")
    return out


def read_cols(path):
    if not os.path.exists(path):
        sys.exit(f"filter_bench: {path} was not written by this run")
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0:
        sys.exit(f"filter_bench: {path} is empty")
    return a


def ac_figures(path):
    """fc (peak of |H|), gain at fc (dB) and Q (fc / -3 dB bandwidth) of a wrdata AC file
    with columns f, Re H, Im H."""
    a = read_cols(path)
    f, h = a[:, 0], np.hypot(a[:, 1], a[:, 2])
    i = int(np.argmax(h))
    if i == 0 or i == len(h) - 1:
        raise ValueError(f"{os.path.basename(path)}: no peak inside {f[0]:.3g} to {f[-1]:.3g} Hz")
    x, y = np.log(f[i - 1:i + 2]), 20 * np.log10(h[i - 1:i + 2])
    c = np.polyfit(x, y, 2)
    xp = -c[1] / (2 * c[0])
    fc, gdb = math.exp(xp), np.polyval(c, xp)
    hdb = 20 * np.log10(h)
    lvl = gdb - 3.0103

    def cross(idx):
        for j in idx:
            k = j + 1 if idx.step is None or idx.step > 0 else j - 1
            if (hdb[j] - lvl) * (hdb[k] - lvl) <= 0:
                t = (lvl - hdb[j]) / (hdb[k] - hdb[j])
                return math.exp(math.log(f[j]) + t * (math.log(f[k]) - math.log(f[j])))
        raise ValueError(f"{os.path.basename(path)}: the -3 dB point lies outside the sweep")
    f_hi = cross(range(i, len(f) - 1))
    f_lo = cross(range(i, 0, -1))
    return fc / 1e6, float(gdb), fc / (f_hi - f_lo)


def ac_line(tag):
    return (f"ac dec {AC_PPD} {AC_START:g} {AC_STOP:g}\n"
            f"let hd = v(outp)-v(outn)\n"
            f"wrdata {tag}.txt real(hd) imag(hd)")


def search():
    """The trim search: one ngspice session at 27 C and 1.8 V over all 16 codes."""
    lines = ["set wr_singlescale"]
    for code in range(16):
        for b, v in code_levels(code, SEARCH_VDD).items():
            lines.append(f"alter v{b} dc={v}")
        lines.append(ac_line(f"search_code{code}"))
    run_ngspice("search", deck("* Olatune trim search", SEARCH_TEMP, SEARCH_VDD, 0,
                               "\n".join(lines)))
    d = env("SIGNOFF_DIR")
    fcs = []
    for code in range(16):
        fcs.append(ac_figures(os.path.join(d, f"search_code{code}.txt"))[0])
    with open(os.path.join(d, "search_record.txt"), "w") as f:
        for code, fc in enumerate(fcs):
            f.write(f"{code} {fc:.6f}\n")
    pick = trim_mod.pick_code(list(range(16)), fcs, target=F_AIM)
    # the range row asks how far 10 MHz itself lies inside codes 0 and 15
    pick["range_margin_pct"] = trim_mod.pick_code(list(range(16)), fcs,
                                                  target=F_TARGET)["range_margin_pct"]
    return pick, fcs


def run_temp_vdd():
    return float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))


def emit(name, value):
    if value is None or not np.isfinite(value):
        sys.exit(f"filter_bench: figure {name} was not measured")
    print(f"{name} = {value:.6g}")


def searched_code():
    """The trim search, then the run's own temperature and supply for the held code."""
    pick, _ = search()
    return (pick_fields(pick)[0],) + run_temp_vdd()


def pick_fields(pick):
    """Reads the fields of olatune.trim.pick_code's answer."""
    return pick["code"], pick["step_pct"], pick["range_margin_pct"]


def mode_trim():
    pick, fcs = search()
    code, step, margin = pick_fields(pick)
    fc, gdb, q = trimmed_fc(code, *run_temp_vdd())
    for c, f in enumerate(fcs):
        emit(f"fc_code{c}_mhz", f)
    emit("code", code)
    emit("step_pct", step)
    emit("range_margin_pct", margin)
    emit("fc_mhz", fc)
    emit("gain_db", gdb)
    emit("q", q)


def trimmed_fc(code, temp, vdd):
    """fc (MHz), gain at fc (dB) and Q of the filter at the held code, at temp and vdd."""
    run_ngspice("trimmed", deck("* Olatune trimmed response", temp, vdd, code,
                                "set wr_singlescale\n" + ac_line("trimmed")))
    return ac_figures(os.path.join(env("SIGNOFF_DIR"), "trimmed.txt"))


def mode_thd():
    code, temp, vdd = searched_code()
    fc = trimmed_fc(code, temp, vdd)[0] * 1e6
    periods_settle, periods_rec, ppp = 15, 20, 100
    tper = 1.0 / fc
    tstop = (periods_settle + periods_rec) * tper
    sinp = f"sin({V_CM_IN} {A_THD / 2} {fc:.6g})"
    sinn = f"sin({V_CM_IN} {-A_THD / 2} {fc:.6g})"
    # reltol 1e-5: at the default 1e-3 the harmonics of a -50 dBc record read about 0.4 dB off
    ctl = ("option reltol=1e-5\n"
           f"tran {tper / ppp:.4g} {tstop:.6g} 0 {tper / ppp:.4g}\n"
           "set wr_singlescale\n"
           "wrdata thd_out.txt v(outp)-v(outn)")
    run_ngspice("thd", deck("* Olatune THD at fc", temp, vdd, code, ctl, sinp=sinp, sinn=sinn))
    a = read_cols(os.path.join(env("SIGNOFF_DIR"), "thd_out.txt"))
    r = thd_mod.thd_from_record(a[:, 0], a[:, 1], fc, periods_rec)
    emit("code", code)
    emit("fc_mhz", fc / 1e6)
    emit("out_peak_mv", r["fund"] * 1e3)
    emit("hd3_dbc", r["hd3_dbc"])
    emit("thd_100mv_dbc", r["thd_dbc"])


def mode_psrr():
    code, temp, vdd = searched_code()
    fc = trimmed_fc(code, temp, vdd)[0] * 1e6
    ctl = "\n".join([
        f"ac lin 1 {fc:.6g} {fc:.6g}",
        "let adm = mag(v(outp)-v(outn))",
        "alter vsp acmag=0", "alter vsn acmag=0", "alter vdd acmag=1",
        f"ac lin 1 {fc:.6g} {fc:.6g}",
        "let aps = mag(v(outp)-v(outn))",
        "echo \"adm_raw = $&ac1.adm\"",
        "echo \"aps_raw = $&aps\"",
    ])
    out = run_ngspice("psrr", deck("* Olatune differential PSRR at fc", temp, vdd, code, ctl))
    adm = _grab(out, "adm_raw")
    aps = _grab(out, "aps_raw")
    emit("code", code)
    emit("adm_db", 20 * math.log10(adm))
    emit("psrr_db", 20 * math.log10(adm / max(aps, 1e-30)))


def _grab(text, name):
    m = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        sys.exit(f"filter_bench: {name} was not printed by this run")
    return float(m[-1])


def mode_noise():
    code, temp, vdd = searched_code()
    ctl = "\n".join([
        "noise v(outp,outn) vsp dec 40 1meg 100meg",
        "setplot noise2",
        "echo \"onoise_raw = $&onoise_total\"",
    ])
    out = run_ngspice("noise", deck("* Olatune output noise 1 to 100 MHz", temp, vdd, code, ctl))
    emit("code", code)
    emit("vn_out_uv", _grab(out, "onoise_raw") * 1e6)


def mode_power():
    code, temp, vdd = searched_code()
    # Each branch's current from copies fed by their own supply sources and biased from the
    # trimmed filter's own nets: one unit (inputs and outputs held at 1.1 V), one CMFB (its
    # node pair held at 1.1 V), and one bias with its DAC at the same code.
    extra = "\n".join([
        "Vcmh cmh 0 dc 1.1",
        "Vddu vddu 0 dc {vdd}", "Xpu cmh cmh cmh cmh cmh vtail vbias vddu 0 gm_cell",
        "Vddc vddc 0 dc {vdd}", "Xpc cmh cmh pcv vcmref vbias vddc 0 cmfb",
        "Vddb vddb 0 dc {vdd}", "Xpb pvb piref pvcmr vddb 0 bias_cgm",
        "Xpd d3 d2 d1 d0 piref pvt vddb 0 trim_dac",
    ]).replace("{vdd}", f"{vdd}")
    # idle supply current from a transient (tool-notes: a failed operating point silently
    # turns into a transient one), mean over the last microsecond of three
    ctl = "\n".join([
        "tran 5n 3u 0 5n",
        "meas tran iavg avg i(vdd) from=2u to=3u",
        "meas tran iu avg i(vddu) from=2u to=3u",
        "meas tran ic avg i(vddc) from=2u to=3u",
        "meas tran ib avg i(vddb) from=2u to=3u",
        "echo \"iavg_raw = $&iavg\"", "echo \"iu_raw = $&iu\"",
        "echo \"ic_raw = $&ic\"", "echo \"ib_raw = $&ib\"",
    ])
    text = deck("* Olatune supply power", temp, vdd, code, ctl)
    text = text.replace("\n.control", "\n" + extra + "\n.control", 1)
    out = run_ngspice("power", text)
    i_tot = -_grab(out, "iavg_raw")
    iu, ic, ib = (-_grab(out, k) for k in ("iu_raw", "ic_raw", "ib_raw"))
    emit("code", code)
    emit("i_total_ua", i_tot * 1e6)
    emit("i_unit_ua", iu * 1e6)
    emit("i_cmfb_ua", ic * 1e6)
    emit("i_bias_dac_ua", ib * 1e6)
    emit("i_units_all_ua", 10 * iu * 1e6)   # the filter has ten units
    emit("p_mw", i_tot * vdd * 1e3)


def cmfb_with_probe():
    """A bench-local copy of the cmfb subcircuit (from $SIGNOFF_NETLIST) whose MOS gates on
    the sense midpoint `vcm` are moved to `vcm_k`, with a probe between the two: a series
    source (v(vcm_k) = v(vcm) + vz) and a shunt current into vcm. The CM loop of a node pair
    (node -> sense -> pair gate -> CM current -> node) passes this point once."""
    lines = open(env("SIGNOFF_NETLIST")).read().splitlines()
    out, inside, moved = [], False, 0
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt cmfb "):
            inside = True
            out.append(re.sub(r"(?i)\.subckt\s+cmfb ", ".subckt cmfb_cmprobe ", ln, count=1))
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            out += ["* CM probe (bench only)", "Vzcm vcm_k vcm dc 0 ac 0",
                    "Izcm 0 vcm dc 0 ac 0", ".ends cmfb_cmprobe"]
            break
        tok = ln.split()
        if low[:1] in ("x", "m") and "fet" in low and len(tok) > 2 and tok[2].lower() == "vcm":
            tok[2] = "vcm_k"
            ln = " ".join(tok)
            moved += 1
        out.append(ln)
    if moved == 0:
        sys.exit("filter_bench: no MOS gate on vcm found in cmfb: the CM loop cannot be probed")
    return "\n".join(out) + "\n"


def bpf_with_cm_probes():
    """A bench-local copy of bpf whose two CMFB instances are the probed copy."""
    text = open(os.path.join(ROOT, "cells", "bpf.spice")).read()
    text = text.replace(".subckt bpf ", ".subckt bpf_cmprobe ", 1)
    text = text.replace(".ends bpf", ".ends bpf_cmprobe", 1)
    for inst in ("Xcmbp ", "Xcmlp "):
        m = re.search(rf"(?m)^{inst}.* cmfb\s*$", text)
        if not m:
            sys.exit(f"filter_bench: bpf.spice has no single CMFB line '{inst.strip()}'")
        text = text[:m.start()] + m.group(0).rstrip()[:-4] + "cmfb_cmprobe" + text[m.end():]
    return cmfb_with_probe() + text


def cm_loop_lines(grp, inst, vcm_node, plot):
    """Middlebrook's double injection at the probe of one CMFB:
    T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vcm)/v(vcm_k), Ti = i into vcm / i into vcm_k."""
    src = f"xdut.{inst}"
    return "\n".join([
        f"alter @v.{src}.vzcm[acmag]=1", f"alter @i.{src}.izcm[acmag]=0",
        "ac dec 40 10k 1g",
        f"let tv_{grp} = -v({vcm_node})/v({src}.vcm_k)",
        f"alter @v.{src}.vzcm[acmag]=0", f"alter @i.{src}.izcm[acmag]=1",
        "ac dec 40 10k 1g",
        f"let ik = -i(v.{src}.vzcm)",
        "let ii = 1 - ik",
        "let ti = ii/ik",
        f"let tt = ({plot}.tv_{grp}*ti - 1)/({plot}.tv_{grp} + ti + 2)",
        f"alter @i.{src}.izcm[acmag]=0",
        f"let tm_{grp} = mag(tt)",
        f"let tp_{grp} = 180*cph(tt)/pi",
        f"wrdata cmloop_{grp}.txt tm_{grp} tp_{grp}",
    ])


def mode_cmfb():
    code, temp, vdd = searched_code()
    d = env("SIGNOFF_DIR")
    probed = os.path.join(d, "bpf_cmprobe.spice")
    with open(probed, "w") as f:
        f.write(bpf_with_cm_probes())
    ctl = ["set wr_singlescale", "op",
           "echo \"vcmo_raw = $&v(vcmo)\"",
           "let cmbp = (v(outp)+v(outn))/2", "echo \"cmbp_raw = $&cmbp\"",
           "let cmlp = (v(xdut.lpp)+v(xdut.lpn))/2", "echo \"cmlp_raw = $&cmlp\"",
           "echo \"vcmlp_raw = $&v(xdut.vcm_lp)\""]
    # plots: op1, then ac1/ac2 for the BP pair and ac3/ac4 for the LP pair; Tv is read
    # back from the voltage-injection plot of its pair
    ctl.append(cm_loop_lines("bp", "xcmbp", "vcmo", "ac1"))
    ctl.append(cm_loop_lines("lp", "xcmlp", "xdut.vcm_lp", "ac3"))
    text = deck("* Olatune CM loops of the whole filter", temp, vdd, code, "\n".join(ctl))
    text = text.replace(f".include {ROOT}/cells/bpf.spice", f".include {probed}")
    text = text.replace(" vdd 0 bpf\n", " vdd 0 bpf_cmprobe\n")
    out = run_ngspice("cmloop", text)
    pms = {}
    for grp in ("bp", "lp"):
        a = read_cols(os.path.join(d, f"cmloop_{grp}.txt"))
        f, tm, tp = a[:, 0], a[:, 1], a[:, 3] if a.shape[1] > 3 else a[:, 2]
        k = np.where((tm[:-1] >= 1) & (tm[1:] < 1))[0]
        if len(k) == 0:
            sys.exit(f"filter_bench: the {grp} CM loop gain never crosses unity")
        j = k[0]
        t = (0 - math.log(tm[j])) / (math.log(tm[j + 1]) - math.log(tm[j]))
        ugf = math.exp(math.log(f[j]) + t * (math.log(f[j + 1]) - math.log(f[j])))
        ph = tp[j] + t * (tp[j + 1] - tp[j])
        pms[grp] = (180.0 + ph, ugf, 20 * math.log10(tm[0]))
    cmbp, cmlp = _grab(out, "cmbp_raw"), _grab(out, "cmlp_raw")
    emit("code", code)
    emit("cm_bp_v", cmbp)
    emit("cm_lp_v", cmlp)
    emit("vcm_err_mv", 1e3 * max(abs(_grab(out, "vcmo_raw") - cmbp),
                                 abs(_grab(out, "vcmlp_raw") - cmlp)))
    for grp in ("bp", "lp"):
        emit(f"cm_pm_{grp}_deg", pms[grp][0])
        emit(f"cm_ugf_{grp}_mhz", pms[grp][1] / 1e6)
        emit(f"cm_dc_gain_{grp}_db", pms[grp][2])
    emit("cm_pm_deg", min(pms["bp"][0], pms["lp"][0]))
    emit("load_ratio", load_ratio(temp, vdd, code))


def load_ratio(temp, vdd, code):
    """Conductance that one CMFB puts on an integrating node, over Gm3 (one unit's fully
    differential transconductance, 2 g_d), both measured at 1 MHz in this corner on copies
    biased from the trimmed filter's own nets. The conductance is the real part of the
    node's admittance (the sense MIM across each resistor adds only a susceptance)."""
    extra = "\n".join([
        "* a CMFB on a node pair driven differentially at 1.1 V CM",
        "Vlp lp 0 dc 1.1 ac 0.5", "Vln ln 0 dc 1.1 ac 0.5 180",
        "Xcml lp ln vcml vcmref vbias vdd 0 cmfb",
        "* one unit with its outputs held at 1.1 V: g_d from the short-circuit current",
        "Vup up 0 dc 1.1 ac 0.5", "Vun un 0 dc 1.1 ac 0.5 180",
        "Vuop uop 0 dc 1.1", "Vuon uon 0 dc 1.1",
        "Xunit up un uop uon vcmo vtail vbias vdd 0 gm_cell",
    ])
    ctl = "\n".join([
        "ac lin 1 1meg 1meg",
        "let gnode = abs(real(i(vlp)))/0.5",
        "let gm3 = 2*mag(i(vuop))",
        "let lr = gnode/gm3",
        "echo \"lr_raw = $&lr\"",
        "echo \"gm3_raw = $&gm3\"",
    ])
    text = deck("* Olatune CMFB loading", temp, vdd, code, ctl, acp=0, acn=0)
    text = text.replace("\n.control", "\n" + extra + "\n.control", 1)
    out = run_ngspice("loading", text)
    emit("gm3_us", _grab(out, "gm3_raw") * 1e6)
    return _grab(out, "lr_raw")


MODES = {"trim": mode_trim, "cmfb": mode_cmfb, "thd": mode_thd, "psrr": mode_psrr, "noise": mode_noise,
         "power": mode_power}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: filter_bench.py " + "|".join(MODES))
    try:
        MODES[sys.argv[1]]()
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"filter_bench: {e}")
