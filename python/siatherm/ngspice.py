# ============================================================================
# ngspice.py: ngspice in batch on the kit's models
# ============================================================================
# The header includes the same model files as the sign-off's decks, so both see one model.
import os
import re
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT     = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

# corner: MOS process, res/cap corner
CORNERS = {
    "tt": ("tt", "typical"),
    "ss": ("ss", "high"),
    "ff": ("ff", "low"),
}


class SimError(RuntimeError):
    """ngspice failed, or printed fewer figures than the deck asked for."""


class ModelRefused(SimError):
    """The kit's model refused a device in its own parameter checks (a size outside a bin's range)."""


def header(process, rescap):
    """The model lines for one MOS process (tt, ss, ff) and one res/cap corner (typical, high, low)."""
    par = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    c = COMBINED
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/continuous/parameters_fet_{process}.spice",
        f".include {c}/continuous/parameters_res_{par}.spice",
        f".include {c}/continuous/parameters_cap_{par}.spice",
    ]
    for f in ("models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {c}/continuous/{f}.spice")
    lines += [
        f".include {c}/corners/{process}.spice",
        f".include {c}/corners/{process}/specialized_cells.spice",
        f".include {c}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {c}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    return "\n".join(lines) + "\n"


def run(deck, outputs=(), sourcepath=None):
    """Run one deck in its own folder; its output and the text of each file in outputs.

    Raises SimError on any ngspice error or a missing output file."""
    files = {}
    with tempfile.TemporaryDirectory(prefix="siatherm-ng-") as d:
        path = os.path.join(d, "run.sp")
        with open(path, "w") as f:
            f.write(deck)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ngbehavior=hsa\n")
            if sourcepath:
                f.write(f"setcs sourcepath = ( $sourcepath '{sourcepath}' )\n")
        p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True)
        if re.search(r"^Fatal error: detected during .* parameter checking", p.stdout + p.stderr, re.M):
            raise ModelRefused(f"the model refused a device:\n{(p.stdout + p.stderr)[-3000:]}")
        for name in outputs:
            fp = os.path.join(d, name)
            if not os.path.exists(fp):
                raise SimError(f"ngspice wrote no {name}:\n{(p.stdout + p.stderr)[-3000:]}")
            with open(fp) as f:
                files[name] = f.read()
    out = p.stdout + p.stderr
    if p.returncode != 0 or re.search(r"^Error|fatal|singular matrix|Timestep too small", out, re.M | re.I):
        raise SimError(f"ngspice failed (exit {p.returncode}):\n{out[-3000:]}")
    return out, files


def figures(out):
    """The `name = number` lines a deck printed, as a dict of floats."""
    figs = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        figs[m.group(1)] = float(m.group(2))
    return figs


# ---- decks of command benches --------------------------------------------------

def run_deck(name, text, rundir):
    """Write NAME.sp in rundir, run it there under the caller's start-up file (signoff's, for a
    command bench), keep its output in NAME.log and return it. A failed run raises SimError."""
    path = os.path.join(rundir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, f"{name}.log"), "w") as f:
        f.write(out)
    if p.returncode != 0 or re.search(r"^Error|fatal|ERROR|singular matrix|Timestep too small", out, re.M | re.I):
        raise SimError(f"the simulation {name} failed (exit {p.returncode}); see {name}.log")
    return out


def cosim_text():
    """levels/sar_ctrl_cosim.spice with the image's path resolved: signoff resolves $ROOT only in
    plain decks, not in the decks a command bench writes."""
    with open(os.path.join(ROOT, "levels", "sar_ctrl_cosim.spice")) as f:
        return f.read().replace("$ROOT", ROOT)
