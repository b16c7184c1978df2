"""What the command benches share: the run's settings, ngspice sessions and printed figures."""
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

# the calling bench, which every message names
WHO = os.path.splitext(os.path.basename(sys.argv[0] or "bench"))[0] or "bench"
NGSPICE_TIMEOUT = 1500    # s, one session; a time-out is a failure
ERRORS = r"\berror\b|singular|timestep too small|no convergence"


def fail(msg):
    sys.exit(f"{WHO}: {msg}")


def env(name):
    v = os.environ.get(name)
    if v is None:
        fail(f"{name} is not set (run it through signoff)")
    return v


def emit(name, value):
    if value is None or not np.isfinite(value):
        fail(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}", flush=True)


def grab(text, name):
    m = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        fail(f"{name} was not printed by this run")
    return float(m[-1])


def code_levels(code, vdd):
    return {f"d{b}": (vdd if (code >> b) & 1 else 0.0) for b in range(4)}


def bad_lines(lines, also=None):
    """ngspice's error lines; also, more words that void a session."""
    pat = ERRORS + (f"|{also}" if also else "")
    return [ln for ln in lines if re.search(pat, ln, re.I) and "warning" not in ln.lower()]


def spiceinit(d):
    """The sessions' .spiceinit, written whole (two sessions of one bench may start at once)."""
    path = os.path.join(d, ".spiceinit")
    text = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    if not os.path.exists(path) or open(path).read() != text:
        tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, path)


def run_ngspice(name, text, files=(), also=None, log=None):
    """One deck in $SIGNOFF_DIR, one thread; fails on any error or a record in files not
    written (each removed first). log, when given, takes the session's time."""
    d = env("SIGNOFF_DIR")
    path = os.path.join(d, name + ".sp")
    logf = os.path.join(d, name + ".log")
    for f in files:
        p = os.path.join(d, f)
        if os.path.exists(p):
            os.remove(p)
    with open(path, "w") as f:
        f.write(text)
    spiceinit(d)
    t = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"ngspice session {name} timed out after {NGSPICE_TIMEOUT} s")
    out = p.stdout + p.stderr
    with open(logf, "w") as f:
        f.write(out)
    bad = bad_lines(out.splitlines(), also)
    if p.returncode != 0 or bad:
        fail(f"ngspice session {name} failed (exit {p.returncode}): "
             + "; ".join(bad[:3]) + f" (see {logf})")
    for f in files:
        if not os.path.exists(os.path.join(d, f)):
            fail(f"ngspice session {name} did not write {f} (see {logf})")
    if log:
        log(f"ngspice {name}: {time.time() - t:.1f} s")
    return out
