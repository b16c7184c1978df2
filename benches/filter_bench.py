#!/usr/bin/env python3
"""Command benches of the whole filter: python3 benches/filter_bench.py MODE (run by signoff)."""
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from benchlib import (NGSPICE_TIMEOUT, bad_lines, code_levels, emit, env, grab,  # noqa: E402
                      run_ngspice, spiceinit)
from olatune import procedure as proc  # noqa: E402
from olatune import thd as thd_mod  # noqa: E402
from olatune import trim as trim_mod  # noqa: E402

LIBRARY = ("gm_cell", "cmfb", "bias_cgm", "trim_dac", "cm_ref")
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
SUPPLIES = (1.71, 1.8, 1.89)
HOLD = ((-40.0, 1.71), (-40.0, 1.89), (85.0, 1.71), (85.0, 1.89))
V_CM_IN = 1.1           # filter_fixture.spice's vcm_in
V_CM_NODE = 1.1
AMPLITUDES = (0.1, 0.25)  # V peak differential: the row, and F9's large input
PERIODS_REC = 20          # whole periods at the end of filter_thd.sp's record
F_TARGET = 10.0           # MHz
F_LO, F_HI = 9.4, 10.6    # the centre-frequency row
# verify's guard band (F12, F16): the held code's worst drift over -40/85 C and 1.71/1.89 V
# at the five corners with the drawn unit (signoff sim signoff/olatune.toml trim --corner
# tt,slow_cold,fast_hot,slow_lowrc,fast_highrc: trim.drift_pct), and a tester 10 mV off at
# trim times fc_supply's worst 0.93 % over 90 mV of that run (trim.supply_pct)
DRIFT_LO_PCT, DRIFT_HI_PCT = -4.68, 0.56
TESTER_MV = 10.0
SUPPLY_PCT_PER_MV = 0.93 / 90.0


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


def _set_params(line, params, found):
    def sub(m):
        name = m.group(1).lower()
        if name in params:
            found.add(name)
            return f"{m.group(1)}={params[name]}"
        return m.group(0)
    return re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", sub, line)


def compose(deck, temp, vdd, params=None, sets=None, nominal=False, includes=None):
    """A deck of benches/ with the run's header, netlist and parameters in place of its own.

    The deck's kit library, library cells, .temp and vdd give way to the run's; params
    replace `.param NAME=` values, sets replace control `set NAME = ` values, includes maps
    an include path to another file."""
    params = {k.lower(): v for k, v in (params or {}).items()}
    sets = dict(sets or {})
    includes = dict(includes or {})
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    out = [lines[0], header_text(temp, vdd, nominal), f".include {env('SIGNOFF_NETLIST')}"]
    found = set()
    for ln in lines[1:]:
        low = ln.strip().lower()
        m = re.match(r"\.include\s+(\S+)", ln.strip(), re.I)
        if low.startswith(".lib ") or low.startswith(".temp"):
            continue
        if m:
            path = m.group(1)
            if os.path.splitext(os.path.basename(path))[0] in LIBRARY and path.startswith("cells/"):
                continue
            if path in includes:
                found.add(path)
                ln = f".include {includes[path]}"
            elif not os.path.isabs(path):
                ln = f".include {os.path.join(ROOT, path)}"
        elif re.match(r"\.param\s+vdd\s*=", low):
            continue
        elif low.startswith(".param"):
            ln = _set_params(ln, params, found)
        else:
            s = re.match(r"\s*set\s+(\w+)\s*=", ln)
            if s and s.group(1) in sets:
                found.add(s.group(1))
                ln = f"set {s.group(1)} = {sets[s.group(1)]}"
        out.append(ln)
    missing = (set(params) | set(sets) | set(includes)) - found
    if missing:
        sys.exit(f"filter_bench: {deck} has no {', '.join(sorted(missing))} to set")
    return "\n".join(out) + "\n"


def session(tag, deck, temp, vdd, outputs=(), **kw):
    """One ngspice session of a deck; its records renamed TAG_NAME in the run folder."""
    out = run_ngspice(tag, compose(deck, temp, vdd, **kw))
    d = env("SIGNOFF_DIR")
    paths = []
    for name in outputs:
        src, dst = os.path.join(d, name), os.path.join(d, f"{tag}_{name}")
        if not os.path.exists(src):
            sys.exit(f"filter_bench: session {tag} wrote no {name}")
        os.replace(src, dst)
        paths.append(dst)
    return out, paths


def read_cols(path):
    if not os.path.exists(path):
        sys.exit(f"filter_bench: {path} was not written by this run")
    a = np.loadtxt(path, ndmin=2)
    if a.size == 0:
        sys.exit(f"filter_bench: {path} is empty")
    return a


def response(tag, code, temp, vdd, ppd=400, nominal=False):
    """fc (MHz), gain at fc (dB) and Q of the filter at a code, from filter_ac.sp."""
    _, (path,) = session(tag, "filter_ac.sp", temp, vdd, outputs=("filter_ac.txt",),
                         params={"code": code}, sets={"ppd": ppd}, nominal=nominal)
    return proc.fc_from_ac(*proc.read_ac(path))


class Live:
    """One ngspice session held open in pipe mode: each measurement of the search is a sweep
    in it, at one load of the kit and one settling of the tail loops."""

    def __init__(self, tag, deck, temp, vdd, vdd_code, nominal=False):
        self.tag, self.vdd_code, self.n = tag, vdd_code, 0
        self.dir = env("SIGNOFF_DIR")
        text = compose(deck, temp, vdd, nominal=nominal)
        text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
        path = os.path.join(self.dir, tag + ".sp")
        with open(path, "w") as f:
            f.write(text)
        spiceinit(self.dir)
        self.log = open(os.path.join(self.dir, tag + ".log"), "w")
        self.deadline = time.time() + NGSPICE_TIMEOUT
        self.p = subprocess.Popen(["ngspice", "-p", path], cwd=self.dir, text=True, bufsize=1,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.do(["set num_threads=1", "set wr_singlescale", "optran 1 1 1 1u 500u 0"])

    def do(self, commands):
        self.n += 1
        mark = f"@@done{self.n}"
        self.p.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.p.stdin.flush()
        out = []
        while True:
            try:
                ln = self.lines.get(timeout=max(self.deadline - time.time(), 0.001))
            except queue.Empty:
                self.close()
                sys.exit(f"filter_bench: ngspice session {self.tag} timed out")
            if ln is None:
                self.close()
                sys.exit(f"filter_bench: ngspice session {self.tag} ended early (see its log)")
            self.log.write(ln)
            if ln.strip() == mark:
                break
            out.append(ln)
        bad = bad_lines(out)
        if bad:
            self.close()
            sys.exit(f"filter_bench: ngspice session {self.tag} failed: " + "; ".join(bad[:3]))
        return "".join(out)

    def _read(self):
        for ln in self.p.stdout:
            self.lines.put(ln)
        self.lines.put(None)

    def response(self, code, ppd=100, vdd=None, name=None):
        """fc, gain and Q at a code; with vdd, both supplies and the code pins moved to it."""
        name = name or f"{self.tag}_code{code}_filter_ac.txt"
        cmd = []
        if vdd is not None:
            self.vdd_code = vdd
            cmd += [f"alter vdd dc={vdd}", f"alter vddr dc={vdd}"]
        cmd += [f"alter v{b} dc={lv}" for b, lv in code_levels(code, self.vdd_code).items()]
        self.do(cmd + [f"ac dec {ppd} 3meg 30meg", "let hd = v(outp)-v(outn)",
                       f"wrdata {name} real(hd) imag(hd)"])
        return proc.fc_from_ac(*proc.read_ac(os.path.join(self.dir, name)))

    def fc(self, code):
        return self.response(code)["fc_mhz"]

    def close(self):
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.p.kill()
        self.log.close()


def window():
    return proc.guard_window(F_LO, F_HI, DRIFT_LO_PCT, DRIFT_HI_PCT, TESTER_MV,
                             SUPPLY_PCT_PER_MV)


# search aim: the window's geometric middle, so the held code's drift is centred (F6)
F_AIM = proc.window_centre(window())


def trim(nominal=False, measure=None, live=None):
    """The production procedure at 27 C and 1.8 V: search, verify; its record in the run folder.
    A live session given stays open for the caller."""
    tag = "nominal" if nominal else "sar"
    own = None
    if measure is None and live is None:
        live = own = Live(tag, "filter_ac.sp", SEARCH_TEMP, SEARCH_VDD, SEARCH_VDD,
                          nominal=nominal)
    try:
        r = proc.trim_die(measure or live.fc, F_AIM, window(), rising=True)
    finally:
        if own:
            own.close()
    with open(os.path.join(env("SIGNOFF_DIR"), f"{tag}_record.txt"), "w") as f:
        f.write("# generated by benches/filter_bench.py: measurements of the trim search, "
                "code and fc in MHz at 27 C and 1.8 V, in the order made\n")
        for code, fc in r["measured"].items():
            f.write(f"{code} {fc:.6f}\n")
    return r


def run_temp_vdd():
    return float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))


def searched_code():
    return (trim()["code"],) + run_temp_vdd()


def corner_own_point():
    """True when this run sits at its corner's own temperature and supply (not an `at` point)."""
    lim = tomllib.load(open(os.path.join(ROOT, "signoff", "olatune.limits.toml"), "rb"))
    name = env("SIGNOFF_CORNER")
    for c in lim.get("corner", []):
        if c["name"] == name:
            temp, vdd = run_temp_vdd()
            return abs(c["temp"] - temp) < 1e-6 and abs(c["vdd"] - vdd) < 1e-6
    sys.exit(f"filter_bench: corner {name} is not in the limits file")


def all_codes():
    """fc at every code at 27 C and 1.8 V in one session (the untrimmed spread)."""
    _, paths = session("codes", "filter_codes.sp", SEARCH_TEMP, SEARCH_VDD,
                       outputs=[f"filter_code{c}.txt" for c in range(16)])
    fcs = [proc.fc_from_ac(*proc.read_ac(p))["fc_mhz"] for p in paths]
    with open(os.path.join(env("SIGNOFF_DIR"), "codes_record.txt"), "w") as f:
        f.write("# generated by benches/filter_bench.py: code, fc in MHz at 27 C and 1.8 V\n")
        for code, fc in enumerate(fcs):
            f.write(f"{code} {fc:.6f}\n")
    return fcs


def mode_trim():
    temp, vdd = run_temp_vdd()
    own = corner_own_point()
    if own:
        # the untrimmed spread, the step and the range: at the corner's own point only
        fcs = all_codes()
        pick = trim_mod.pick_code(list(range(16)), fcs, target=F_AIM)
        margin = trim_mod.pick_code(list(range(16)), fcs, target=F_TARGET)["range_margin_pct"]
        # the procedure, served from the same sweep as a tester would serve it
        r = trim(measure=lambda c: fcs[c])
    else:
        r = trim()
    code = r["code"]
    fc_trim = r["measured"][code]
    live = Live("held", "filter_ac.sp", temp, vdd, vdd)
    try:
        per_vdd = {v: live.response(code, ppd=400, vdd=v,
                                    name=f"held_vdd{int(round(v * 100))}_filter_ac.txt")
                   for v in SUPPLIES}
    finally:
        live.close()
    run = per_vdd[vdd] if vdd in per_vdd else response("held", code, temp, vdd)
    if own:
        for c, f in enumerate(fcs):
            emit(f"fc_code{c}_mhz", f)
        emit("code_nearest", pick["code"])
        emit("step_pct", pick["step_pct"])
        emit("range_margin_pct", margin)
        emit("span", max(fcs[0], fcs[-1]) / min(fcs[0], fcs[-1]))
        # the window against this corner's code grid, over every position of its die
        emit("window_fit_pct", proc.window_fit_pct(window(), fcs))
        emit("rejected_pct", proc.rejected_share(fcs, F_AIM, window(), rising=True))
    emit("code", code)
    emit("sar_measurements", r["n_measurements"])
    emit("verified", 1 if r["verified"] else 0)
    emit("verify_margin_pct", r["margin_pct"])
    emit("window_lo_mhz", r["window"][0])
    emit("window_hi_mhz", r["window"][1])
    emit("fc_trim_mhz", fc_trim)
    emit("fc_mhz", run["fc_mhz"])
    emit("gain_db", run["gain_db"])
    emit("q", run["q"])
    emit("drift_pct", (run["fc_mhz"] / fc_trim - 1.0) * 100.0)
    mid = per_vdd[1.8]["fc_mhz"]
    for v in SUPPLIES:
        emit(f"fc_{int(round(v * 100))}_mhz", per_vdd[v]["fc_mhz"])
    emit("supply_pct", max(abs(per_vdd[v]["fc_mhz"] / mid - 1.0) for v in SUPPLIES) * 100.0)
    if own:
        # the procedure's report of the held code: fc at the four extremes
        held = {(t, v): response(f"hold_{int(t)}_{int(round(v * 100))}", code, t, v)["fc_mhz"]
                for t, v in HOLD}
        rep = proc.hold_report(code, fc_trim, held)
        for (t, v), d in rep["drift_pct"].items():
            emit(f"hold_{'m' if t < 0 else ''}{abs(int(t))}c_{int(round(v * 100))}_pct", d)
        emit("hold_drift_lo_pct", rep["drift_lo_pct"])
        emit("hold_drift_hi_pct", rep["drift_hi_pct"])


def thd_records(code, temp, vdd, fc_mhz, amplitudes=AMPLITUDES):
    res = {}
    for amp in amplitudes:
        tag = f"thd_{int(round(amp * 1e3))}mv"
        _, (path,) = session(tag, "filter_thd.sp", temp, vdd, outputs=("filter_thd.txt",),
                             params={"code": code, "amp": amp, "fin": f"{fc_mhz * 1e6:.6g}"})
        a = read_cols(path)
        res[amp] = thd_mod.thd_from_record(a[:, 0], a[:, 1], fc_mhz * 1e6, PERIODS_REC)
    return res


def transistor_thd(amplitudes=AMPLITUDES):
    """The trimmed transistor filter driven at fc: its code, fc and one record a level."""
    code, temp, vdd = searched_code()
    fc = response("trimmed", code, temp, vdd)["fc_mhz"]
    res = {"code": code, "fc_mhz": fc}
    res.update(thd_records(code, temp, vdd, fc, amplitudes))
    return res


def mode_thd():
    res = transistor_thd()
    emit("code", res["code"])
    emit("fc_mhz", res["fc_mhz"])
    for amp in AMPLITUDES:
        r = res[amp]
        mv = int(round(amp * 1e3))
        emit(f"out_peak_{mv}mv_mv", r["fund"] * 1e3)
        emit(f"hd3_{mv}mv_dbc", r["hd3_dbc"])
        emit(f"thd_{mv}mv_dbc", r["thd_dbc"])


def cmfb_with_probe(netlist_text):
    """cmfb with its gates on `vcm` moved to `vcm_k` and a probe between the two."""
    out, inside, moved = [], False, 0
    for ln in netlist_text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt cmfb "):
            inside = True
            out.append(re.sub(r"(?i)\.subckt\s+cmfb ", ".subckt cmfb_cmprobe ", ln, count=1))
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            out += ["Vzcm vcm_k vcm dc 0 ac 0", "Izcm 0 vcm dc 0 ac 0",
                    "Vyp p p_k dc 0", "Vyn n n_k dc 0", ".ends cmfb_cmprobe"]
            break
        tok = ln.split()
        if low[:1] in ("x", "m") and "fet" in low and len(tok) > 2 and tok[2].lower() == "vcm":
            tok[2] = "vcm_k"
            moved += 1
        # the node pins through ammeters: the block's admittance on each node
        for k in range(1, len(tok)):
            if tok[k].lower().startswith("sky130") or "=" in tok[k]:
                break
            if tok[k].lower() in ("p", "n"):
                tok[k] = tok[k].lower() + "_k"
        if low[:1] in ("x", "m", "r", "c"):
            ln = " ".join(tok)
        out.append(ln)
    if moved == 0:
        sys.exit("filter_bench: no MOS gate on vcm found in cmfb: the CM loop cannot be probed")
    return "\n".join(out) + "\n"


def bpf_with_cm_probes(cmfb_text):
    """bpf whose two CMFBs carry a probe; the subcircuit keeps bpf's name and pins."""
    text = open(os.path.join(ROOT, "cells", "bpf.spice")).read()
    for inst in ("xcmbp ", "xcmlp "):
        m = re.search(rf"(?mi)^{inst}.* cmfb\s*$", text)
        if not m:
            sys.exit(f"filter_bench: bpf.spice has no single CMFB line '{inst.strip()}'")
        text = text[:m.start()] + m.group(0).rstrip()[:-4] + "cmfb_cmprobe" + text[m.end():]
    return ("* generated by benches/filter_bench.py: bpf with a probe in each cmfb\n"
            + cmfb_with_probe(cmfb_text) + text)


def cm_loops(code, temp, vdd, fc_mhz=None):
    """Node CMs, each CM loop's margin, unity gain and DC gain, and each CMFB's load at fc."""
    d = env("SIGNOFF_DIR")
    probed = os.path.join(d, "bpf_cmprobe.spice")
    with open(probed, "w") as f:
        f.write(bpf_with_cm_probes(open(env("SIGNOFF_NETLIST")).read()))
    out, paths = session("cmloop", "filter_cmloop.sp", temp, vdd,
                         outputs=("filter_cmloop_bp.txt", "filter_cmloop_lp.txt"),
                         params={"code": code}, includes={"build/bpf_cmprobe.spice": probed},
                         sets={"fhz": f"{fc_mhz * 1e6:.6g}"} if fc_mhz else None)
    loops = {}
    for grp, path in zip(("bp", "lp"), paths):
        a = read_cols(path)
        f, tm, tp = a[:, 0], a[:, 1], a[:, 3] if a.shape[1] > 3 else a[:, 2]
        k = np.where((tm[:-1] >= 1) & (tm[1:] < 1))[0]
        if len(k) == 0:
            sys.exit(f"filter_bench: the {grp} CM loop gain never crosses unity")
        j = k[0]
        t = (0 - math.log(tm[j])) / (math.log(tm[j + 1]) - math.log(tm[j]))
        ugf = math.exp(math.log(f[j]) + t * (math.log(f[j + 1]) - math.log(f[j])))
        ph = tp[j] + t * (tp[j + 1] - tp[j])
        loops[grp] = (180.0 + ph, ugf, 20 * math.log10(tm[0]))
    cm = {"bp": grab(out, "cmbp"), "lp": grab(out, "cmlp")}
    for grp in ("bp", "lp"):
        cm[f"gl_{grp}"] = grab(out, f"gl_{grp}")
        cm[f"cl_{grp}"] = grab(out, f"cl_{grp}")
    vcm_err = max(abs(grab(out, "vcmo") - cm["bp"]), abs(grab(out, "vcmlp") - cm["lp"]))
    return cm, vcm_err, loops


def operating_cms(code, temp, vdd, fc_mhz=None):
    """Common modes of the input, BP and LP node pairs at the trimmed operating point (V), and
    each pair's CMFB load a side (gl_*, S; cl_*, F) at fc."""
    cm, _, _ = cm_loops(code, temp, vdd, fc_mhz)
    return dict(cm, **{"in": V_CM_IN})


def deck_control(deck, sets):
    """The commands of a deck's control block, with its `set NAME = ` values replaced."""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    m = re.search(r"(?ms)^\.control\s*\n(.*?)^\.endc", text)
    if not m:
        sys.exit(f"filter_bench: {deck} has no control block")
    lines = []
    for ln in m.group(1).splitlines():
        s = re.match(r"\s*set\s+(\w+)\s*=", ln)
        if s and s.group(1) in sets:
            ln = f"set {s.group(1)} = {sets[s.group(1)]}"
        if ln.strip() and not ln.lstrip().startswith("*"):
            lines.append(ln)
    return lines


def mode_psrr():
    temp, vdd = run_temp_vdd()
    if (temp, vdd) != (SEARCH_TEMP, SEARCH_VDD):
        sys.exit("filter_bench: psrr runs at 27 C and 1.8 V, where its die is trimmed")
    # each die in one session: the search, its trimmed response, then filter_psrr.sp's commands
    live = Live("sar", "filter_ac.sp", temp, vdd, vdd)
    try:
        die = trim(live=live)
        code = die["code"]
        r = live.response(code, ppd=400, name="trimmed_filter_ac.txt")
        out = live.do(deck_control("filter_psrr.sp", {"fhz": f"{r['fc_mhz'] * 1e6:.6g}"}))
    finally:
        live.close()
    adm, aps = grab(out, "adm"), grab(out, "aps")
    # the same die without mismatch: its code and gain are the nominal ones (F13)
    live = Live("nominal", "filter_ac.sp", temp, vdd, vdd, nominal=True)
    try:
        ncode = trim(nominal=True, live=live)["code"]
        nr = live.response(ncode, ppd=400, name="nominal_trimmed_filter_ac.txt")
    finally:
        live.close()
    _, _, loops = cm_loops(code, temp, vdd)
    emit("code", code)
    emit("verified", 1 if die["verified"] else 0)
    emit("fc_trim_mhz", die["fc_mhz"])
    emit("code_nominal", ncode)
    emit("code_dev", abs(code - ncode))
    emit("gain_db", r["gain_db"])
    emit("gain_nominal_db", nr["gain_db"])
    emit("gain_dev_db", abs(r["gain_db"] - nr["gain_db"]))
    emit("cm_pm_deg", min(loops["bp"][0], loops["lp"][0]))
    emit("adm_db", 20 * math.log10(adm))
    emit("psrr_db", 20 * math.log10(adm / max(aps, 1e-30)))


def mode_noise():
    code, temp, vdd = searched_code()
    out, _ = session("noise", "filter_noise.sp", temp, vdd, params={"code": code})
    emit("code", code)
    emit("vn_out_uv", grab(out, "onoise") * 1e6)


def mode_power():
    code, temp, vdd = searched_code()
    out, _ = session("power", "filter_power.sp", temp, vdd, params={"code": code})
    i_tot = -grab(out, "iavg")
    iu, ic, ib = (-grab(out, k) for k in ("iu", "ic", "ib"))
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
    out, _ = session("loading", "filter_loading.sp", temp, vdd, params={"code": code})
    emit("gm3_us", grab(out, "gm3") * 1e6)
    emit("load_ratio", grab(out, "load_ratio"))


def mode_probe():
    """build/bpf_cmprobe.spice from the schematic cmfb, for filter_cmloop.sp run by hand."""
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "bpf_cmprobe.spice"), "w") as f:
        f.write(bpf_with_cm_probes(open(os.path.join(ROOT, "cells", "cmfb.spice")).read()))


MODES = {"trim": mode_trim, "cmfb": mode_cmfb, "thd": mode_thd, "psrr": mode_psrr,
         "noise": mode_noise, "power": mode_power, "probe": mode_probe}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: filter_bench.py " + "|".join(MODES))
    try:
        MODES[sys.argv[1]]()
    except (ValueError, FileNotFoundError) as e:
        sys.exit(f"filter_bench: {e}")
