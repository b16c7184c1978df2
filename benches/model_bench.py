#!/usr/bin/env python3
"""Model bench: the Verilog-A unit fitted at fc, and the model filter beside the transistor filter."""
import concurrent.futures
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import filter_bench  # noqa: E402
from benchlib import code_levels, emit, env, fail, grab  # noqa: E402
from benchlib import run_ngspice as _run_ngspice  # noqa: E402
from olatune import procedure as proc  # noqa: E402
from olatune.fit import fit_poly, poly_lines, read_unit_record  # noqa: E402
from olatune.thd import im3_from_record, read_wrdata, thd_from_record  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "gm_unit.osdi")
VA = os.path.join(ROOT, "model", "gm_unit.va")
BPF_MODEL = os.path.join(ROOT, "model", "bpf_model.spice")

# unit kinds of bpf: (name, input node pair, output node pair)
KINDS = (("gm4", "in", "bp"), ("gm3", "bp", "bp"), ("gm1", "bp", "lp"), ("gm2", "lp", "bp"))
MAIN_KIND = "gm1"            # the kind whose unit figures print without a suffix (4 of 10 units)
FIT_AMPS = (0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35)   # V peak differential
FILTER_AMPS = (0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
REF_AMP = 0.1                # the agreement row's level
BIG_AMP = 0.25               # the stretch row's level
# settling before each record: the tail loops' start transient (time constant about 1.6 us
# at tt) moves the unit's fundamental by 3 % and its HD3 by 0.4 dB at 250 mV; after 5 us
# 0.2 % and 0.02 dB are left (benches/filter_thd.sp, the transistor reference, settles 7 us)
SETTLE_S = 5e-6
PERIODS, PPP = 20, 100       # whole periods each FFT reads; points a period
TAU_E = 1.5e-6               # s, the model's mean-square filter: the unit's fundamental settles
                             # with 1.40 to 1.55 us after the tone starts (tt, 100 to 350 mV)
MODEL_SETTLE_S = 10e-6       # model decks: 6.7 TAU_E
PPP_FIT = 64                 # the transistor unit's deck: lines within 0.02 dB (HD3), 0.2 dB
                             # (HD5) of 100 points a period, at two thirds of the time
RELTOL = "1e-5"              # the harmonics of a -70 dBc record need it (filter_bench)
UNIT_F1, UNIT_F2 = 9.5e6, 10.5e6     # unit two-tone, as cell_thd
TONE_AMP = 0.05              # V peak differential, each tone
FILTER_2T_OFFSET = 0.2e6     # model filter two tones: centre +- 0.2 MHz
FILTER_2T_GRID = 0.2e6       # centre on a 0.2 MHz grid (a common period of 2.5 or 5 us)
MERGE_V = 1e-3               # kinds whose input and output CMs agree this well share a fit
GCM = 50e-6                  # S, each model unit's output CM hold, each side
R_SRC = 500.0                # per leg, as filter_bench's fixture
C_LOAD = "50f"
V_CM_IN = 1.1
T0 = time.time()


def log(msg):
    print(f"model_bench [{time.time() - T0:6.1f} s]: {msg}", file=sys.stderr, flush=True)


def run_ngspice(name, text, files=()):
    """Run one deck in $SIGNOFF_DIR, one thread; fail on any error or a missing record."""
    return _run_ngspice(name, text, files, also="unknown parameter|could not", log=log)


def unit_record(name, fc, groups, signs=False):
    return read_unit_record(os.path.join(env("SIGNOFF_DIR"), name), fc, [g[0] for g in groups],
                            FIT_AMPS, PERIODS, (UNIT_F1, UNIT_F2), signs)


def check_osdi():
    if not os.path.exists(OSDI):
        fail(f"{os.path.relpath(OSDI, ROOT)} is missing: run make model")
    if os.path.getmtime(VA) > os.path.getmtime(OSDI):
        fail(f"{os.path.relpath(OSDI, ROOT)} is older than model/gm_unit.va: run make model")


def tran_line(f0, tstop, ppp=PPP):
    step = 1.0 / (f0 * ppp)
    return f"tran {step:.6g} {tstop:.8g} 0 {step:.6g}"


def tone_tstop(f0, settle=SETTLE_S):
    """Settling, then the whole periods that each FFT reads."""
    return settle + PERIODS / f0



def unit_groups(cms):
    """Kinds whose input and output CMs agree within MERGE_V share one set of instances.

    Returns [(group name, input CM, output CM, [kinds])]; a group is named by its first kind."""
    groups = []
    for k, ki, ko in KINDS:
        vi, vo = cms[ki], cms[ko]
        for g in groups:
            if abs(g[1] - vi) <= MERGE_V and abs(g[2] - vo) <= MERGE_V:
                g[3].append(k)
                break
        else:
            groups.append((k, vi, vo, [k]))
    return groups


def unit_instances(groups, fc, unit_line):
    """Per group: one instance a fit amplitude at fc (the first also carries the AC sources)
    and one two-tone instance, each on its own input and output sources.

    unit_line(inst, group) gives the unit's own line (pins INST_ip INST_in INST_op INST_on,
    the group's nodes GROUP_cm at the input CM and GROUP_ref at the output CM). Returns the deck lines and the record's vectors in order."""
    lines, vecs = [], []
    a2 = TONE_AMP / 2
    for g, vi, vo, _ in groups:
        lines += [f"V{g}cm {g}_cm 0 dc {vi:.6g}", f"V{g}ref {g}_ref 0 dc {vo:.6g}"]
        insts = [(f"{g}a{j}", amp) for j, amp in enumerate(FIT_AMPS)] + [(f"{g}t", None)]
        for n, (inst, amp) in enumerate(insts):
            ac = n == 0
            if amp is None:
                sp = f"sin({vi:.6g} {a2:.6g} {UNIT_F1:.8g})"
                sn = f"sin({vi:.6g} {-a2:.6g} {UNIT_F1:.8g})"
                sp2 = f"sin(0 {a2:.6g} {UNIT_F2:.8g})"
                sn2 = f"sin(0 {-a2:.6g} {UNIT_F2:.8g})"
                lines += [f"V{inst}p {inst}_p1 0 dc {vi:.6g} {sp}",
                          f"V{inst}p2 {inst}_ip {inst}_p1 dc 0 {sp2}",
                          f"V{inst}n {inst}_n1 0 dc {vi:.6g} {sn}",
                          f"V{inst}n2 {inst}_in {inst}_n1 dc 0 {sn2}"]
            else:
                lines += [f"V{inst}p {inst}_ip 0 dc {vi:.6g} {'ac 0.5 ' if ac else ''}"
                          f"sin({vi:.6g} {amp / 2:.6g} {fc:.8g})",
                          f"V{inst}n {inst}_in 0 dc {vi:.6g} {'ac 0.5 180 ' if ac else ''}"
                          f"sin({vi:.6g} {-amp / 2:.6g} {fc:.8g})"]
            lines += [f"V{inst}op {inst}_op 0 dc {vo:.6g}{' ac 0' if ac else ''}",
                      f"V{inst}on {inst}_on 0 dc {vo:.6g}{' ac 0 180' if ac else ''}",
                      unit_line(inst, g)]
            vecs.append(f"i(v{inst}op)-i(v{inst}on)")
    return lines, vecs


def unit_tstop(fc, settle=SETTLE_S):
    return settle + max(PERIODS / fc, 1.0 / math.gcd(int(UNIT_F1), int(UNIT_F2)))


def transistor_units(code, temp, vdd, fc, cms, groups):
    lines = ["* olatune model fit: gm_cell at fc, biased as in the filter",
             filter_bench.header_text(temp, vdd), ".options klu",
             f".include {env('SIGNOFF_NETLIST')}",
             f"Vdd vdd 0 dc {vdd}"]
    lines += [f"V{b} {b} 0 dc {v}" for b, v in code_levels(code, vdd).items()]
    lines += ["Xbias vbias iref vdd 0 bias_cgm", "Xdac d3 d2 d1 d0 iref vtn vdd 0 trim_dac"]
    ul, vecs = unit_instances(
        groups, fc, lambda i, g: f"X{i} {i}_ip {i}_in {i}_op {i}_on {g}_cm vtn vbias vdd 0 gm_cell")
    lines += ul
    w = 2 * math.pi * fc
    ctl = [".control", "set num_threads=1", "optran 1 1 1 1u 500u 0",
           f"option reltol={RELTOL}", "set wr_singlescale",
           f"ac lin 1 {fc:.8g} {fc:.8g}"]
    for g, _, _, _ in groups:
        i = f"{g}a0"
        ctl += [f"let {g}_g = i(v{i}op)-i(v{i}on)",
                f"let {g}_gm = mag({g}_g)", f"echo \"{g}_gm_raw = $&{g}_gm\"",
                f"let {g}_ph = 180/pi*cph({g}_g)", f"echo \"{g}_ph_raw = $&{g}_ph\"",
                f"let {g}_yi = -(i(v{i}p)-i(v{i}n))",
                f"let {g}_gi = real({g}_yi)", f"echo \"{g}_gin_raw = $&{g}_gi\"",
                f"let {g}_ci = imag({g}_yi)/{w:.8g}", f"echo \"{g}_cin_raw = $&{g}_ci\""]
    for g, _, _, _ in groups:
        i = f"{g}a0"
        ctl += [f"alter @v{i}p[acmag] = 0", f"alter @v{i}n[acmag] = 0",
                f"alter @v{i}op[acmag] = 0.5", f"alter @v{i}on[acmag] = 0.5"]
    ctl.append(f"ac lin 1 {fc:.8g} {fc:.8g}")
    for g, _, _, _ in groups:
        i = f"{g}a0"
        ctl += [f"let {g}_yo = -(i(v{i}op)-i(v{i}on))",
                f"let {g}_go = real({g}_yo)", f"echo \"{g}_go_raw = $&{g}_go\"",
                f"let {g}_co = imag({g}_yo)/{w:.8g}", f"echo \"{g}_cout_raw = $&{g}_co\""]
    ctl += [tran_line(fc, unit_tstop(fc), PPP_FIT), f"wrdata fit_unit.txt {' '.join(vecs)}",
            ".endc", ".end", ""]
    out = run_ngspice("model_fit", "\n".join(lines + ctl), ["fit_unit.txt"])
    ac = {}
    for g, _, _, _ in groups:
        ph = grab(out, f"{g}_ph_raw")
        ac[g] = {"g1_ac": grab(out, f"{g}_gm_raw"), "lag_deg": -ph,
                 "tau": math.tan(math.radians(-ph)) / w,
                 "gin": grab(out, f"{g}_gin_raw"), "cin": grab(out, f"{g}_cin_raw"),
                 "go": grab(out, f"{g}_go_raw"), "cout": grab(out, f"{g}_cout_raw")}
    return ac, unit_record("fit_unit.txt", fc, groups, signs=True)


def db(x):
    return 20 * math.log10(x) if x > 0 else float("-inf")



def model_params(p):
    return {"g1": p["g1"], "b2": p["b2"], "taue": TAU_E, "a3": p["a3"], "a5": p["a5"],
            "tau": p["tau"], "go": p["go"], "cout": p["cout"], "cin": p["cin"]}


def inst_params(p):
    return " ".join(f"{k}={v:.8g}" for k, v in model_params(p).items())


def model_units(fc, groups, params):
    """The fitted model unit of each group, driven as in the fit (the same instances)."""
    lines = ["* olatune model unit: the fitted gm_unit driven as in the fit",
             filter_bench.header_text(env("SIGNOFF_TEMP"), env("SIGNOFF_VDD")),
             ".model gm_unit_m gm_unit"]
    ul, vecs = unit_instances(
        groups, fc, lambda i, g: f"N{i} {i}_ip {i}_in {i}_op {i}_on {g}_ref gm_unit_m "
        f"{inst_params(params[g])} gcm={GCM:g}")
    lines += ul
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", f"option reltol={RELTOL}",
              "set wr_singlescale", tran_line(fc, unit_tstop(fc, MODEL_SETTLE_S)),
              f"wrdata model_unit.txt {' '.join(vecs)}", ".endc", ".end", ""]
    run_ngspice("model_unit", "\n".join(lines), ["model_unit.txt"])
    return unit_record("model_unit.txt", fc, groups)



def filter_fixture(cms, params, sinp="", sinn="", acp=0.5, acn=0.5):
    """filter_bench's fixture around bpf_model; each leg's source has a second tone in series."""
    sub = " ".join(f"{name}_{k}={v:.8g}" for k, _, _ in KINDS
                   for name, v in model_params(params[k]).items())
    sub += " " + " ".join(f"{k}_{g}={cms[f'{k}_{g}']:.8g}" for g in ("bp", "lp")
                          for k in ("gl", "cl"))
    return [
        f"Vsp sp1 0 dc {V_CM_IN} ac {acp} {sinp}",
        f"Vsn sn1 0 dc {V_CM_IN} ac {acn} 180 {sinn}",
        "Vsp2 sp sp1 dc 0 sin(0 0 1e7)", "Vsn2 sn sn1 dc 0 sin(0 0 1e7)",
        f"Rsp sp inp {R_SRC}", f"Rsn sn inn {R_SRC}",
        f"Vcmbp cmbp 0 dc {cms['bp']:.6g}", f"Vcmlp cmlp 0 dc {cms['lp']:.6g}",
        f"XDUT inp inn outp outn cmbp cmlp 0 bpf_model {sub}",
        "* next stage's replica: a model unit of the BP-input kind, outputs held",
        f"Vrop rop 0 dc {cms['bp']:.6g}", f"Vron ron 0 dc {cms['bp']:.6g}",
        f"NREP outp outn rop ron cmbp gm_unit_m {inst_params(params[MAIN_KIND])} gcm={GCM:g}",
        f"Clp outp 0 {C_LOAD}", f"Cln outn 0 {C_LOAD}",
    ]


def filter_deck(title, temp, vdd, cms, params, control, **kw):
    return "\n".join([title, filter_bench.header_text(temp, vdd), f".include {BPF_MODEL}"]
                     + filter_fixture(cms, params, **kw)
                     + [".control", f"pre_osdi {OSDI}", "set num_threads=1"] + control
                     + [".endc", ".end", ""])


def model_filter(temp, vdd, cms, params):
    d = env("SIGNOFF_DIR")
    # its own fc
    ctl = ["set wr_singlescale", "ac dec 400 3e6 30e6", "let hd = v(outp)-v(outn)",
           "wrdata model_filter_ac.txt real(hd) imag(hd)"]
    run_ngspice("model_filter_ac", filter_deck("* olatune model filter: response", temp, vdd,
                                               cms, params, ctl), ["model_filter_ac.txt"])
    r = proc.fc_from_ac(*proc.read_ac(os.path.join(d, "model_filter_ac.txt")))
    fc_mhz, gdb, q = r["fc_mhz"], r["gain_db"], r["q"]
    fc = fc_mhz * 1e6
    # THD at fc over amplitude, then two tones about fc
    ctl = [f"option reltol={RELTOL}", "set wr_singlescale"]
    for j, amp in enumerate(FILTER_AMPS):
        ctl += [f"alter @vsp[sin] = [ {V_CM_IN} {amp / 2:.6g} {fc:.8g} ]",
                f"alter @vsn[sin] = [ {V_CM_IN} {-amp / 2:.6g} {fc:.8g} ]",
                tran_line(fc, tone_tstop(fc, MODEL_SETTLE_S)), f"wrdata model_thd{j}.txt v(outp)-v(outn)"]
    centre = round(fc / FILTER_2T_GRID) * FILTER_2T_GRID
    f1, f2 = centre - FILTER_2T_OFFSET, centre + FILTER_2T_OFFSET
    fg = math.gcd(int(round(f1)), int(round(f2)))
    a = TONE_AMP / 2
    step = 1.0 / (f2 * PPP)
    ctl += [f"alter @vsp[sin] = [ {V_CM_IN} {a:.6g} {f1:.8g} ]",
            f"alter @vsn[sin] = [ {V_CM_IN} {-a:.6g} {f1:.8g} ]",
            f"alter @vsp2[sin] = [ 0 {a:.6g} {f2:.8g} ]",
            f"alter @vsn2[sin] = [ 0 {-a:.6g} {f2:.8g} ]",
            f"tran {step:.6g} {MODEL_SETTLE_S + 1.0 / fg:.8g} 0 {step:.6g}",
            "wrdata model_2tone.txt v(outp)-v(outn)"]
    sin0 = f"sin({V_CM_IN} 0 {fc:.8g})"
    text = filter_deck("* olatune model filter: THD at fc and two tones", temp, vdd, cms, params,
                       ctl, sinp=sin0, sinn=sin0)
    files = [f"model_thd{j}.txt" for j in range(len(FILTER_AMPS))] + ["model_2tone.txt"]
    run_ngspice("model_filter_tran", text, files)
    thd = []
    for j in range(len(FILTER_AMPS)):
        t, y = read_wrdata(os.path.join(d, f"model_thd{j}.txt"), 1)
        r = thd_from_record(t, y[:, 0], fc, PERIODS)
        if not r["fund_is_largest"]:
            fail(f"model filter at {FILTER_AMPS[j] * 1e3:.0f} mV: the fundamental is not the largest line")
        thd.append(r)
    t, y = read_wrdata(os.path.join(d, "model_2tone.txt"), 1)
    im3 = im3_from_record(t, y[:, 0], f1, f2)
    return {"fc_mhz": fc_mhz, "gain_db": gdb, "q": q, "thd": thd, "im3": im3,
            "f1": f1, "f2": f2}



def write_records(fit, meas, params, filt, ref):
    d = env("SIGNOFF_DIR")
    with open(os.path.join(d, "model_thd_record.txt"), "w") as f:
        f.write("# generated by benches/model_bench.py: model filter at its fc "
                f"{filt['fc_mhz']:.4f} MHz ({env('SIGNOFF_CORNER')}, {env('SIGNOFF_TEMP')} C, "
                f"{env('SIGNOFF_VDD')} V); transistor filter at 100 mV: THD "
                f"{ref['thd']:.3f} dBc at {ref['fc_mhz']:.4f} MHz\n")
        f.write("# amplitude_mv_peak_diff thd_dbc hd2_dbc hd3_dbc hd5_dbc out_peak_mv\n")
        for amp, r in zip(FILTER_AMPS, filt["thd"]):
            h5 = db(r["harmonics"][3] / r["fund"])
            f.write(f"{amp * 1e3:.0f} {r['thd_dbc']:.4f} {r['hd2_dbc']:.4f} {r['hd3_dbc']:.4f} "
                    f"{h5:.4f} {r['fund'] * 1e3:.5f}\n")
    with open(os.path.join(d, "model_fit_record.txt"), "w") as f:
        f.write("# generated by benches/model_bench.py: gm_cell's differential short-circuit "
                "current at fc over amplitude (measured) and the fitted polynomial's lines, "
                f"{env('SIGNOFF_CORNER')}\n")
        f.write("# kind amplitude_mv i1_ua i3_ua i5_ua i1_fit_ua i3_fit_ua i5_fit_ua "
                "hd3_dbc hd5_dbc hd3_fit_dbc hd5_fit_dbc\n")
        for k, _, _ in KINDS:
            for amp, r in zip(FIT_AMPS, meas[k]["tone"]):
                i1, i3, i5 = r["fund"], r["harmonics"][1], r["harmonics"][3]
                p1, p3, p5 = poly_lines(fit[k], amp)
                f.write(f"{k} {amp * 1e3:.0f} {i1 * 1e6:.6g} {i3 * 1e6:.6g} {i5 * 1e6:.6g} "
                        f"{p1 * 1e6:.6g} {p3 * 1e6:.6g} {p5 * 1e6:.6g} {db(i3 / i1):.3f} "
                        f"{db(i5 / i1):.3f} {db(p3 / p1):.3f} {db(p5 / p1):.3f}\n")
        f.write("# fitted parameters: kind g1_s b2_a_per_v3 a3_a_per_v3 a5_a_per_v5 tau_s go_s "
                f"cout_f cin_f (taue {TAU_E:g} s)\n")
        for k, _, _ in KINDS:
            p = params[k]
            f.write(f"# {k} {p['g1']:.6g} {p['b2']:.6g} {p['a3']:.6g} {p['a5']:.6g} {p['tau']:.6g} "
                    f"{p['go']:.6g} {p['cout']:.6g} {p['cin']:.6g}\n")



def main():
    check_osdi()
    temp, vdd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    d = env("SIGNOFF_DIR")
    os.makedirs(d, exist_ok=True)

    # a. the transistor reference: its code and fc, then its THD record beside the fit
    code = filter_bench.searched_code()[0]
    fc_t = filter_bench.response("trimmed", code, temp, vdd)["fc_mhz"]
    fc = fc_t * 1e6
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    ref_thd = pool.submit(filter_bench.thd_records, code, temp, vdd, fc_t, (REF_AMP,))
    cms = filter_bench.operating_cms(code, temp, vdd, fc_t)
    cms["in"] = V_CM_IN if not np.isfinite(cms.get("in", float("nan"))) else cms["in"]
    log(f"node CMs: {cms}")

    # b. the fit: one set of instances a group of kinds at alike CMs
    groups = unit_groups(cms)
    of = {k: g for g, _, _, ks in groups for k in ks}
    log("fit groups: " + "; ".join(f"{g} ({', '.join(ks)}): in {vi:.5f} V, out {vo:.5f} V"
                                    for g, vi, vo, ks in groups))
    ac, gmeas = transistor_units(code, temp, vdd, fc, cms, groups)
    gparams = {}
    for g, _, _, _ in groups:
        p = fit_poly(FIT_AMPS, gmeas[g]["tone"])
        gparams[g] = dict(p, **ac[g])
        log(f"{g}: {gparams[g]}")
    params = {k: gparams[of[k]] for k, _, _ in KINDS}
    params.update(gparams)
    meas = {k: gmeas[of[k]] for k, _, _ in KINDS}
    fit = params

    # c. the model unit beside the transistor unit
    gmu = model_units(fc, groups, gparams)
    mu = {k: gmu[of[k]] for k, _, _ in KINDS}

    # d. the model filter
    filt = model_filter(temp, vdd, cms, params)
    tr = dict(ref_thd.result(), code=code, fc_mhz=fc_t)
    pool.shutdown()
    ref = {"thd": tr[REF_AMP]["thd_dbc"], "fc_mhz": tr["fc_mhz"],
           "gain_db": db(tr[REF_AMP]["fund"] / REF_AMP)}
    log(f"transistor filter: code {code}, fc {tr['fc_mhz']:.4f} MHz, THD {ref['thd']:.2f} dBc")
    write_records(fit, meas, params, filt, ref)

    # figures
    emit("code", code)
    emit("fc_transistor_mhz", tr["fc_mhz"])
    emit("fc_mhz", filt["fc_mhz"])
    emit("fc_error_pct", (filt["fc_mhz"] / tr["fc_mhz"] - 1) * 100)
    emit("gain_db", filt["gain_db"])
    emit("q", filt["q"])
    emit("cm_in_v", cms["in"])
    emit("cm_bp_v", cms["bp"])
    emit("cm_lp_v", cms["lp"])
    for g in ("bp", "lp"):
        emit(f"cmfb_gl_{g}_us", cms[f"gl_{g}"] * 1e6)
        emit(f"cmfb_cl_{g}_ff", cms[f"cl_{g}"] * 1e15)
    emit("unit_fits", len(groups))
    for k, _, _ in KINDS:
        p = params[k]
        emit(f"g1_{k}_us", p["g1"] * 1e6)
        emit(f"g1_ac_{k}_us", p["g1_ac"] * 1e6)
        emit(f"b2_{k}_ua_per_v3", p["b2"] * 1e6)
        emit(f"fund_fit_err_{k}_pct", p["fund_err_max"] * 100)
        emit(f"hd3_phase_{k}_deg", p["hd3_phase_deg"])
        emit(f"a3_{k}_ua_per_v3", p["a3"] * 1e6)
        emit(f"a5_{k}_ua_per_v5", p["a5"] * 1e6)
        emit(f"go_{k}_us", p["go"] * 1e6)
        emit(f"gin_{k}_us", p["gin"] * 1e6)
        emit(f"cin_{k}_ff", p["cin"] * 1e15)
        emit(f"cout_{k}_ff", p["cout"] * 1e15)
        emit(f"lag_{k}_deg", p["lag_deg"])
    i100, i250 = FIT_AMPS.index(REF_AMP), FIT_AMPS.index(BIG_AMP)
    for k, _, _ in KINDS:
        sfx = "" if k == MAIN_KIND else f"_{k}"
        for idx, mv in ((i100, 100), (i250, 250)):
            emit(f"hd3_{mv}mv_fit{sfx}_dbc", mu[k]["tone"][idx]["hd3_dbc"])
            emit(f"hd3_{mv}mv_cell{sfx}_dbc", meas[k]["tone"][idx]["hd3_dbc"])
        im_m, im_c = mu[k]["im3"]["im3_dbc"], meas[k]["im3"]["im3_dbc"]
        emit(f"im3_unit_model{sfx}_dbc", im_m)
        emit(f"im3_unit_cell{sfx}_dbc", im_c)
        emit(f"im3_unit_error{sfx}_db", abs(im_m - im_c))
    for amp, r in zip(FILTER_AMPS, filt["thd"]):
        emit(f"thd_{amp * 1e3:.0f}mv_dbc", r["thd_dbc"])
    r100 = filt["thd"][FILTER_AMPS.index(REF_AMP)]
    emit("hd3_100mv_dbc", r100["hd3_dbc"])
    emit("gain_100mv_db", db(r100["fund"] / REF_AMP))
    emit("gain_100mv_transistor_db", ref["gain_db"])
    emit("hd3_100mv_transistor_dbc", tr[REF_AMP]["hd3_dbc"])
    emit("hd2_100mv_transistor_dbc", tr[REF_AMP]["hd2_dbc"])
    emit("im3_dbc", filt["im3"]["im3_dbc"])
    emit("im3_f1_mhz", filt["f1"] / 1e6)
    emit("im3_f2_mhz", filt["f2"] / 1e6)
    emit("thd_100mv_transistor_dbc", ref["thd"])
    emit("thd_100mv_error_db", abs(r100["thd_dbc"] - ref["thd"]))
    log("done")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, FileNotFoundError) as e:
        fail(str(e))
