#!/usr/bin/env python3
"""Command benches of the whole filter: python3 benches/filter_bench.py MODE (run by signoff)."""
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

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
SUPPLIES = (1.71, 1.8, 1.89)
V_CM_IN = 1.1
V_CM_NODE = 1.1
R_SRC = 500.0           # per leg: a 1 kOhm differential source
C_LOAD = "50f"          # per side, beside the replica unit
AMPLITUDES = (0.1, 0.25)  # V peak differential: the row, and F9's large input
F_TARGET = 10.0         # MHz
# search aim: the middle of the fc drift at a held code over -40/85 C and 1.71/1.89 V (F6)
F_AIM = 10.25
AC_START, AC_STOP = 3e6, 30e6
PPD_SEARCH = 100        # points a decade: fc within 0.01% of a 400-point sweep
PPD_FINE = 400
NGSPICE_TIMEOUT = 1500  # s, one session; a time-out is a failure

FIXTURE = """
Vsp sp 0 dc {vcm} ac {acp} {sinp}
Vsn sn 0 dc {vcm} ac {acn} 180 {sinn}
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
Vdd vdd 0 dc {vdd} ac {acdd}
Vd3 d3 0 dc {d3}
Vd2 d2 0 dc {d2}
Vd1 d1 0 dc {d1}
Vd0 d0 0 dc {d0}
XDUT inp inn outp outn vcmo vcmref vtn vbias d3 d2 d1 d0 vdd 0 bpf
* next stage's replica, on its own supply so that the filter's current is the filter's alone
XREP outp outn rop ron vcmo vtn vbias vddr 0 gm_cell
Vddr vddr 0 dc {vdd}
Vrop rop 0 dc {vcm}
Vron ron 0 dc {vcm}
Clp outp 0 {cload}
Cln outn 0 {cload}
"""


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"filter_bench: {name} is not set (run it through signoff)")
    return v


def code_levels(code, vdd):
    return {f"d{b}": (vdd if (code >> b) & 1 else 0.0) for b in range(4)}


def header_text(temp, vdd, nominal=False):
    """The run's header at this session's temperature and supply; nominal drops mismatch."""
    text = open(env("SIGNOFF_HEADER")).read()
    text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    if n != 1:
        sys.exit("filter_bench: the header has no single .temp line to set")
    text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if nominal:
        text = re.sub(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=0", text)
    return text


def deck(title, temp, vdd, code, control, acp=0.5, acn=0.5, acdd=0.0, sinp="", sinn="",
         extra="", bpf=None, nominal=False, klu=True):
    fix = FIXTURE.format(vcm=V_CM_IN, acp=acp, acn=acn, sinp=sinp, sinn=sinn, rsrc=R_SRC,
                         vdd=vdd, acdd=acdd, cload=C_LOAD, **code_levels(code, vdd))
    if bpf:
        fix = fix.replace(" vdd 0 bpf\n", f" vdd 0 {bpf[1]}\n")
    return "\n".join([
        title,
        header_text(temp, vdd, nominal),
        # KLU is a quarter faster here and gives the same sweeps; it breaks .noise
        ".options klu" if klu else "",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {bpf[0] if bpf else os.path.join(ROOT, 'cells', 'bpf.spice')}",
        fix, extra,
        # the transient op runs long enough for the 50 kHz tail loops to settle (the
        # default 10 us left every loop railed at ff, -40 C, 1.71 V)
        ".control", "set num_threads=1", "optran 1 1 1 1u 500u 0", control, ".endc", ".end", ""])


def run_ngspice(name, text):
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
    """fc (peak of |H|, MHz), gain at fc (dB) and Q of a wrdata file of f, Re H, Im H."""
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

    def cross(idx, step):
        for j in idx:
            k = j + step
            if (hdb[j] - lvl) * (hdb[k] - lvl) <= 0:
                t = (lvl - hdb[j]) / (hdb[k] - hdb[j])
                return math.exp(math.log(f[j]) + t * (math.log(f[k]) - math.log(f[j])))
        raise ValueError(f"{os.path.basename(path)}: the -3 dB point lies outside the sweep")
    f_hi = cross(range(i, len(f) - 1), 1)
    f_lo = cross(range(i, 0, -1), -1)
    return fc / 1e6, float(gdb), fc / (f_hi - f_lo)


def ac_line(tag, ppd):
    return (f"ac dec {ppd} {AC_START:g} {AC_STOP:g}\n"
            "let hd = v(outp)-v(outn)\n"
            f"wrdata {tag}.txt real(hd) imag(hd)")


def search(nominal=False):
    """fc at all 16 codes at 27 C and 1.8 V in one session; the pick of olatune.trim."""
    tag = "nominal" if nominal else "search"
    lines = ["set wr_singlescale"]
    for code in range(16):
        for b, v in code_levels(code, SEARCH_VDD).items():
            lines.append(f"alter v{b} dc={v}")
        lines.append(ac_line(f"{tag}_code{code}", PPD_SEARCH))
    run_ngspice(tag, deck(f"* olatune {tag}", SEARCH_TEMP, SEARCH_VDD, 0, "\n".join(lines),
                          nominal=nominal))
    d = env("SIGNOFF_DIR")
    fcs = [ac_figures(os.path.join(d, f"{tag}_code{c}.txt"))[0] for c in range(16)]
    with open(os.path.join(d, f"{tag}_record.txt"), "w") as f:
        f.write("# generated by benches/filter_bench.py: code, fc in MHz at 27 C and 1.8 V\n")
        for code, fc in enumerate(fcs):
            f.write(f"{code} {fc:.6f}\n")
    pick = trim_mod.pick_code(list(range(16)), fcs, target=F_AIM)
    pick["range_margin_pct"] = trim_mod.pick_code(list(range(16)), fcs,
                                                  target=F_TARGET)["range_margin_pct"]
    return pick, fcs


def run_temp_vdd():
    return float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))


def searched_code():
    return (search()[0]["code"],) + run_temp_vdd()


def emit(name, value):
    if value is None or not np.isfinite(value):
        sys.exit(f"filter_bench: figure {name} was not measured")
    print(f"{name} = {value:.6g}")


def grab(text, name):
    m = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        sys.exit(f"filter_bench: {name} was not printed by this run")
    return float(m[-1])


def trimmed(code, temp, vdd, tag="trimmed", supplies=(), nominal=False):
    """fc (MHz), gain (dB) and Q at the held code; with supplies, one sweep a supply."""
    lines = ["set wr_singlescale", ac_line(tag, PPD_FINE)]
    for k, v in enumerate(supplies):
        lines += [f"alter vdd dc={v}", f"alter vddr dc={v}"]
        lines += [f"alter v{b} dc={lv}" for b, lv in code_levels(code, v).items()]
        lines.append(ac_line(f"{tag}_vdd{k}", PPD_FINE))
    run_ngspice(tag, deck(f"* olatune {tag}", temp, vdd, code, "\n".join(lines),
                          nominal=nominal))
    d = env("SIGNOFF_DIR")
    main = ac_figures(os.path.join(d, f"{tag}.txt"))
    per_vdd = [ac_figures(os.path.join(d, f"{tag}_vdd{k}.txt")) for k in range(len(supplies))]
    return main, per_vdd


def mode_trim():
    pick, fcs = search()
    code = pick["code"]
    temp, vdd = run_temp_vdd()
    (fc, gdb, q), per_vdd = trimmed(code, temp, vdd, supplies=SUPPLIES)
    for c, f in enumerate(fcs):
        emit(f"fc_code{c}_mhz", f)
    emit("code", code)
    emit("step_pct", pick["step_pct"])
    emit("range_margin_pct", pick["range_margin_pct"])
    emit("span", max(fcs[0], fcs[-1]) / min(fcs[0], fcs[-1]))
    emit("fc_mhz", fc)
    emit("gain_db", gdb)
    emit("q", q)
    emit("drift_pct", (fc / fcs[code] - 1.0) * 100.0)
    mid = per_vdd[SUPPLIES.index(1.8)][0]
    for v, r in zip(SUPPLIES, per_vdd):
        emit(f"fc_{int(round(v * 100))}_mhz", r[0])
    emit("supply_pct", max(abs(r[0] / mid - 1.0) for r in per_vdd) * 100.0)


def mode_thd():
    code, temp, vdd = searched_code()
    fc = trimmed(code, temp, vdd)[0][0] * 1e6
    periods_settle, periods_rec, ppp = 15, 20, 100
    tper = 1.0 / fc
    tstop = (periods_settle + periods_rec) * tper
    tran = f"tran {tper / ppp:.4g} {tstop:.6g} 0 {tper / ppp:.4g}"
    # at the default reltol the harmonics of a -50 dBc record read about 0.4 dB off
    ctl = ["option reltol=1e-5", "set wr_singlescale"]
    for k, amp in enumerate(AMPLITUDES):
        ctl += [f"alter @vsp[sin] = [ {V_CM_IN} {amp / 2} {fc:.6g} ]",
                f"alter @vsn[sin] = [ {V_CM_IN} {-amp / 2} {fc:.6g} ]",
                tran, f"wrdata thd_out{k}.txt v(outp)-v(outn)"]
    sin0 = f"sin({V_CM_IN} 0 {fc:.6g})"
    run_ngspice("thd", deck("* olatune thd at fc", temp, vdd, code, "\n".join(ctl),
                            sinp=sin0, sinn=sin0))
    emit("code", code)
    emit("fc_mhz", fc / 1e6)
    for k, amp in enumerate(AMPLITUDES):
        a = read_cols(os.path.join(env("SIGNOFF_DIR"), f"thd_out{k}.txt"))
        r = thd_mod.thd_from_record(a[:, 0], a[:, 1], fc, periods_rec)
        mv = int(round(amp * 1e3))
        emit(f"out_peak_{mv}mv_mv", r["fund"] * 1e3)
        emit(f"hd3_{mv}mv_dbc", r["hd3_dbc"])
        emit(f"thd_{mv}mv_dbc", r["thd_dbc"])


def cmfb_with_probe():
    """cmfb with its gates on `vcm` moved to `vcm_k` and a probe between the two."""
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
            out += ["Vzcm vcm_k vcm dc 0 ac 0", "Izcm 0 vcm dc 0 ac 0", ".ends cmfb_cmprobe"]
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
    text = open(os.path.join(ROOT, "cells", "bpf.spice")).read()
    text = text.replace(".subckt bpf ", ".subckt bpf_cmprobe ", 1)
    text = text.replace(".ends bpf", ".ends bpf_cmprobe", 1)
    for inst in ("xcmbp ", "xcmlp "):
        m = re.search(rf"(?mi)^{inst}.* cmfb\s*$", text)
        if not m:
            sys.exit(f"filter_bench: bpf.spice has no single CMFB line '{inst.strip()}'")
        text = text[:m.start()] + m.group(0).rstrip()[:-4] + "cmfb_cmprobe" + text[m.end():]
    return cmfb_with_probe() + text


def cm_loop_lines(grp, inst, vcm_node, plot):
    """Middlebrook's double injection at the probe: T = (Tv Ti - 1)/(Tv + Ti + 2)."""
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


def cm_loops(code, temp, vdd, acp=0.5, acn=0.5):
    """Node CMs at the operating point and each CM loop's margin, unity gain and DC gain."""
    d = env("SIGNOFF_DIR")
    probed = os.path.join(d, "bpf_cmprobe.spice")
    with open(probed, "w") as f:
        f.write(bpf_with_cm_probes())
    ctl = ["set wr_singlescale", "op",
           "echo \"vcmo_raw = $&v(vcmo)\"",
           "let cmbp = (v(outp)+v(outn))/2", "echo \"cmbp_raw = $&cmbp\"",
           "let cmlp = (v(xdut.lpp)+v(xdut.lpn))/2", "echo \"cmlp_raw = $&cmlp\"",
           "echo \"vcmlp_raw = $&v(xdut.vcm_lp)\"",
           # plots: op1, ac1/ac2 for the BP pair, ac3/ac4 for the LP pair
           cm_loop_lines("bp", "xcmbp", "vcmo", "ac1"),
           cm_loop_lines("lp", "xcmlp", "xdut.vcm_lp", "ac3")]
    out = run_ngspice("cmloop", deck("* olatune cm loops", temp, vdd, code, "\n".join(ctl),
                                     acp=acp, acn=acn, bpf=(probed, "bpf_cmprobe")))
    loops = {}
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
        loops[grp] = (180.0 + ph, ugf, 20 * math.log10(tm[0]))
    cm = {"bp": grab(out, "cmbp_raw"), "lp": grab(out, "cmlp_raw")}
    vcm_err = max(abs(grab(out, "vcmo_raw") - cm["bp"]), abs(grab(out, "vcmlp_raw") - cm["lp"]))
    return cm, vcm_err, loops


def mode_psrr():
    code, temp, vdd = searched_code()
    (fc, gdb, _), _ = trimmed(code, temp, vdd)
    fcz = fc * 1e6
    ctl = "\n".join([
        f"ac lin 1 {fcz:.6g} {fcz:.6g}",
        "let adm = mag(v(outp)-v(outn))",
        "alter vsp acmag=0", "alter vsn acmag=0", "alter vdd acmag=1",
        f"ac lin 1 {fcz:.6g} {fcz:.6g}",
        "let aps = mag(v(outp)-v(outn))",
        "echo \"adm_raw = $&ac1.adm\"",
        "echo \"aps_raw = $&aps\""])
    out = run_ngspice("psrr", deck("* olatune differential psrr at fc", temp, vdd, code, ctl))
    adm, aps = grab(out, "adm_raw"), grab(out, "aps_raw")
    # the same die without mismatch: its code and gain are the nominal ones (F13)
    npick, _ = search(nominal=True)
    (_, ngdb, _), _ = trimmed(npick["code"], temp, vdd, tag="nominal_trimmed", nominal=True)
    _, _, loops = cm_loops(code, temp, vdd)
    emit("code", code)
    emit("code_nominal", npick["code"])
    emit("code_dev", abs(code - npick["code"]))
    emit("gain_db", gdb)
    emit("gain_nominal_db", ngdb)
    emit("gain_dev_db", abs(gdb - ngdb))
    emit("cm_pm_deg", min(loops["bp"][0], loops["lp"][0]))
    emit("adm_db", 20 * math.log10(adm))
    emit("psrr_db", 20 * math.log10(adm / max(aps, 1e-30)))


def mode_noise():
    code, temp, vdd = searched_code()
    ctl = "\n".join([
        "noise v(outp,outn) vsp dec 40 1meg 100meg",
        "setplot noise2",
        "echo \"onoise_raw = $&onoise_total\""])
    out = run_ngspice("noise", deck("* olatune output noise 1 to 100 MHz", temp, vdd, code, ctl,
                                    klu=False))
    emit("code", code)
    emit("vn_out_uv", grab(out, "onoise_raw") * 1e6)


def mode_power():
    code, temp, vdd = searched_code()
    # copies on their own supplies, biased from the trimmed filter's nets: one unit, one CMFB,
    # one bias with its DAC at the same code
    extra = "\n".join([
        "Vcmh cmh 0 dc 1.1",
        f"Vddu vddu 0 dc {vdd}", "Xpu cmh cmh cmh cmh cmh vtn vbias vddu 0 gm_cell",
        f"Vddc vddc 0 dc {vdd}", "Xpc cmh cmh pcv vcmref vbias vddc 0 cmfb",
        f"Vddb vddb 0 dc {vdd}", "Xpb pvb piref vddb 0 bias_cgm",
        "Xpd d3 d2 d1 d0 piref pvt vddb 0 trim_dac", "Xpr pvcmr pvb vddb 0 cm_ref"])
    # idle current from a transient: a failed operating point would silently become one
    ctl = "\n".join([
        "tran 5n 3u 0 5n",
        "meas tran iavg avg i(vdd) from=2u to=3u",
        "meas tran iu avg i(vddu) from=2u to=3u",
        "meas tran ic avg i(vddc) from=2u to=3u",
        "meas tran ib avg i(vddb) from=2u to=3u",
        "echo \"iavg_raw = $&iavg\"", "echo \"iu_raw = $&iu\"",
        "echo \"ic_raw = $&ic\"", "echo \"ib_raw = $&ib\""])
    out = run_ngspice("power", deck("* olatune supply power", temp, vdd, code, ctl, extra=extra))
    i_tot = -grab(out, "iavg_raw")
    iu, ic, ib = (-grab(out, k) for k in ("iu_raw", "ic_raw", "ib_raw"))
    emit("code", code)
    emit("i_total_ua", i_tot * 1e6)
    emit("i_unit_ua", iu * 1e6)
    emit("i_cmfb_ua", ic * 1e6)
    emit("i_bias_dac_ua", ib * 1e6)
    emit("i_units_all_ua", 10 * iu * 1e6)
    emit("p_mw", i_tot * vdd * 1e3)


def mode_cmfb():
    code, temp, vdd = searched_code()
    cm, vcm_err, loops = cm_loops(code, temp, vdd)
    emit("code", code)
    emit("cm_bp_v", cm["bp"])
    emit("cm_lp_v", cm["lp"])
    emit("cm_err_mv", 1e3 * max(abs(cm["bp"] - V_CM_NODE), abs(cm["lp"] - V_CM_NODE)))
    emit("vcm_err_mv", 1e3 * vcm_err)
    for grp in ("bp", "lp"):
        emit(f"cm_pm_{grp}_deg", loops[grp][0])
        emit(f"cm_ugf_{grp}_mhz", loops[grp][1] / 1e6)
        emit(f"cm_dc_gain_{grp}_db", loops[grp][2])
    emit("cm_pm_deg", min(loops["bp"][0], loops["lp"][0]))
    emit("load_ratio", load_ratio(temp, vdd, code))


def load_ratio(temp, vdd, code):
    """Real part of one CMFB's admittance at a node, over Gm3 (one unit, 2 g_d), at 1 MHz."""
    extra = "\n".join([
        "Vlp lp 0 dc 1.1 ac 0.5", "Vln ln 0 dc 1.1 ac 0.5 180",
        "Xcml lp ln vcml vcmref vbias vdd 0 cmfb",
        "Vup up 0 dc 1.1 ac 0.5", "Vun un 0 dc 1.1 ac 0.5 180",
        "Vuop uop 0 dc 1.1", "Vuon uon 0 dc 1.1",
        "Xunit up un uop uon vcmo vtn vbias vdd 0 gm_cell"])
    ctl = "\n".join([
        "ac lin 1 1meg 1meg",
        "let gnode = abs(real(i(vlp)))/0.5",
        "let gm3 = 2*mag(i(vuop))",
        "let lr = gnode/gm3",
        "echo \"lr_raw = $&lr\"",
        "echo \"gm3_raw = $&gm3\""])
    out = run_ngspice("loading", deck("* olatune cmfb loading", temp, vdd, code, ctl,
                                      acp=0, acn=0, extra=extra))
    emit("gm3_us", grab(out, "gm3_raw") * 1e6)
    return grab(out, "lr_raw")


MODES = {"trim": mode_trim, "cmfb": mode_cmfb, "thd": mode_thd, "psrr": mode_psrr,
         "noise": mode_noise, "power": mode_power}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: filter_bench.py " + "|".join(MODES))
    try:
        MODES[sys.argv[1]]()
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"filter_bench: {e}")
