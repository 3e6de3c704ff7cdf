# ============================================================================
# trim.py: one-point trim at 25 C and the error after it
# ============================================================================
# A command bench: one run is one corner and one mismatch sample. One ngspice deck holds every
# operating point, so the sample holds from the search to the read-back.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import extract as ex  # noqa: E402
from siatherm import nominal  # noqa: E402
from siatherm.fixture import afe_fixture  # noqa: E402

VREF  = 1.6          # V
LSB   = VREF / 256
TEMPS = (-40, 25, 125)


def set_trim_lines(indent=""):
    """Control lines that set the TRIM pins to the code in k."""
    lines = [f"let u{i} = $vccs*(floor(k/{1 << i}) - 2*floor(k/{2 << i}))" for i in range(6)]
    lines += [f"alter VT{i} = $&u{i}" for i in range(6)]
    return "".join(f"{indent}{ln}\n" for ln in lines)


# ---- the deck --------------------------------------------------------------

def deck_text(header, netlist, edge_code, k_nom, step_nom, steps):
    """The whole trim in one deck. steps: also the TRIM step at -40 and 125 C (nominal runs)."""
    set_trim = set_trim_lines()
    set_trim_indented = set_trim_lines("  ")
    set_trim_nested = set_trim_lines("    ")
    step_lines = f"""* 4. the TRIM step at -40 and 125 C, from TRIM 0 and 63
option temp=-40
let k = 0
{set_trim}op
set s0m = "$&v(vtemp)"
let k = 63
{set_trim}op
let stm = (v(vtemp) - $s0m)/63
echo "r_step_-40 = $&stm"
option temp=125
op
set s63h = "$&v(vtemp)"
let k = 0
{set_trim}op
let sth = ($s63h - v(vtemp))/63
echo "r_step_125 = $&sth"
""" if steps else ""
    return f"""* Siatherm trim bench
.include {header}
.include {netlist}
{afe_fixture()}.control
save v(vtemp) v(vref5) i(vibo) v(vccd)
* Every operating point is a plot of its own: values cross between them as variables ($name).
* Each costs a few seconds of gmin stepping, so the search starts from a prediction.

* 1. before trim, TRIM 32, at 25 C
option temp=25
op
let vcc = v(vccd)
set vccs = "$&vcc"
let a_i = 4e6*i(vibo)
echo "r_alive_vref5 = $&v(vref5)"
echo "r_alive_i_ua = $&a_i"
echo "r_before_25 = $&v(vtemp)"
echo "r_search_32 = $&v(vtemp)"
set v32 = "$&v(vtemp)"

* 2. edge search at 25 C: from the TRIM predicted by the nominal step, walk one code at a time
*    until TRIM k-1 lies below the edge and k reaches it; k is the first TRIM that reaches it
let kp = ceil(32 + ({edge_code}*{LSB} - $v32)/{step_nom})
if kp lt 1
  let kp = 1
end
if kp gt 63
  let kp = 63
end
let k = kp
set kk = "$&k"
if k ne 32
{set_trim_indented}  op
end
echo "r_search_$kk = $&v(vtemp)"
let ck = floor(v(vtemp)/{LSB})
if ck ge {edge_code}
  set hi = "$kk"
  set vhi = "$&v(vtemp)"
  set dir = -1
else
  set lo = "$kk"
  set vlo = "$&v(vtemp)"
  set dir = 1
end
set found = 0
while $found lt 1
  let k = $kk + $dir
  if (k lt 0) | (k gt 63)
    echo "trim: the code edge is outside TRIM 0..63"
    quit 1
  end
  set kk = "$&k"
{set_trim_indented}  op
  echo "r_search_$kk = $&v(vtemp)"
  let ck = floor(v(vtemp)/{LSB})
  if ck ge {edge_code}
    set hi = "$kk"
    set vhi = "$&v(vtemp)"
    if $dir gt 0
      set found = 1
    end
  else
    set lo = "$kk"
    set vlo = "$&v(vtemp)"
    if $dir lt 0
      set found = 1
    end
  end
end
set first = "$hi"
echo "r_first = $first"
let fr = $first
let trim = floor(32 + fr - 0.5 - {k_nom} + 0.5)
if trim lt 0
  let trim = 0
end
if trim gt 63
  let trim = 63
end
echo "r_trim = $&trim"
set trimv = "$&trim"

* 3. after trim at 25, -40 and 125 C, and before it at -40 and 125 C. The trim chooses one of
*    the two TRIM codes that enclose the edge, both searched at 25 C: their points serve.
if $trimv eq $hi
  echo "r_after_25 = $vhi"
else
  if $trimv eq $lo
    echo "r_after_25 = $vlo"
  else
    let k = $trimv
{set_trim_nested}    op
    echo "r_after_25 = $&v(vtemp)"
  end
end
let k = $trimv
option temp=-40
{set_trim}op
echo "r_after_-40 = $&v(vtemp)"
option temp=125
op
echo "r_after_125 = $&v(vtemp)"
let k = 32
{set_trim}op
echo "r_before_125 = $&v(vtemp)"
option temp=-40
op
echo "r_before_-40 = $&v(vtemp)"

{step_lines}.endc
.end
"""


# ---- the figures -----------------------------------------------------------

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and rundir):
        print("trim: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run it as a sign-off "
              "command bench)", file=sys.stderr)
        return 2
    t_nom, v_nom, step_nom = nominal.read(os.path.join(ROOT, "data", "nominal-transfer.csv"))
    vn25 = float(ex.np.interp(25.0, t_nom, v_nom))
    edge_code = int(round(vn25 / LSB))
    k_nom = 32 + (edge_code * LSB - vn25) / step_nom
    # The TRIM step's drift is a row of the nominal part alone: samples skip its four points.
    nominal_run = not os.environ.get("SIGNOFF_SEED")
    path = os.path.join(rundir, "trim.sp")
    with open(path, "w") as f:
        f.write(deck_text(header, netlist, edge_code, k_nom, step_nom, nominal_run))
    p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, "trim.log"), "w") as f:
        f.write(out)
    r = {m.group(1): float(m.group(2)) for m in re.finditer(r"^r_(\S+) = (\S+)\s*$", out, re.M)}
    need = ["before_25", "before_-40", "before_125", "after_25", "after_-40", "after_125", "trim",
            "first", "alive_vref5", "alive_i_ua"] + (["step_-40", "step_125"] if nominal_run else [])
    missing = [n for n in need if n not in r]
    if p.returncode != 0 or missing or re.search(r"^Error|fatal", out, re.M | re.I):
        print(out[-3000:], file=sys.stderr)
        print(f"trim: the simulation failed (exit {p.returncode}; missing {', '.join(missing) or 'nothing'})",
              file=sys.stderr)
        return 1
    # The search ran in the deck to keep one mismatch sample: the tested rule must agree with it.
    searched = {k: r[f"search_{k}"] for k in range(64) if f"search_{k}" in r}
    codes = {k: ex.ideal_code(v, VREF) for k, v in searched.items()}
    first = int(r["first"])
    if codes.get(first, -1) < edge_code or codes.get(first - 1, edge_code) >= edge_code:
        print(f"trim: the search printed no TRIM pair {first - 1}, {first} across the edge of code "
              f"{edge_code}: {sorted(codes.items())}", file=sys.stderr)
        return 1
    trim_py = ex.trim_from_edge(codes, edge_code, k_nom)
    if trim_py != int(r["trim"]):
        print(f"trim: the deck chose TRIM {int(r['trim'])} and extract.trim_from_edge {trim_py} from the "
              "same search: the two rules differ", file=sys.stderr)
        return 1
    read = lambda v: ex.temp_from_v(t_nom, v_nom, v)
    err_before = {t: read(r[f"before_{t}"]) - t for t in TEMPS}
    err_after = {t: read(r[f"after_{t}"]) - t for t in TEMPS}
    # decoded code after trim, read back at its centre
    code_err = {t: read((ex.ideal_code(r[f"after_{t}"], VREF) + 0.5) * LSB) - t for t in TEMPS}
    figs = {
        "err_c": max(abs(e) for e in err_after.values()),
        "err_before_c": max(abs(e) for e in err_before.values()),
        "err25_before_c": err_before[25],
        "err_m40_c": err_after[-40],
        "err_25_c": err_after[25],
        "err_125_c": err_after[125],
        "code_err_c": max(abs(e) for e in code_err.values()),
        "trim_code": r["trim"],
        "edge_trim": r["first"],
        "step_mv": step_nom * 1e3,
        "search_points": len(searched),
        "alive": int(1.2 <= r["alive_vref5"] <= 1.6 and 3.0 <= r["alive_i_ua"] <= 8.0),
    }
    if nominal_run:
        figs["step_drift_pct"] = abs(r["step_125"] - r["step_-40"]) / step_nom * 100
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
