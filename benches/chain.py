# ============================================================================
# chain.py: the whole chain's codes against the real-number model
# ============================================================================
# A command bench: one run is one corner and temperature. It reads the committed parameter file of
# its corner, runs the model with sar_ctrl under Icarus, and runs the transistor chain's three
# conversions at 1 kS/s. It measures nothing for the model: a model that no longer holds the
# blocks fails the agreement row. The deck uses KLU, which is a fifth faster here, and Gear.
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from siatherm import model  # noqa: E402
from siatherm.model import BenchError, printed  # noqa: E402
from siatherm.ngspice import SimError, run_deck  # noqa: E402
from siatherm.post import alive  # noqa: E402

VREF        = model.VREFADC      # V
LSB         = model.LSB          # V
TCLK        = 1.0 / 32768        # s
CONVERSIONS = 3
TRIM        = 32
RSEL        = 4
T_START     = 60e-6              # s, first START
T_STOP      = 2.5e-3             # s, 23 us after the third EOC falls
T_END       = 2.49e-3            # s, VREF5 and the core current read
MAX_STEP    = 2e-6               # s


# ---- deck --------------------------------------------------------------------

def chain_deck(header, netlist, image):
    """The transistor chain's three conversions at 1 kS/s, RSEL 4 and TRIM 32."""
    with open(os.path.join(ROOT, "levels", "sar_ctrl_cosim.spice")) as f:
        cosim = f.read().replace("$ROOT/build/rtl/sar_ctrl.vvp", image)
    return f"""* Siatherm chain: three conversions at 1 kS/s of the whole macro
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'levels', 'afe.spice')}
.include {os.path.join(ROOT, 'levels', 'siatherm.spice')}
.include {os.path.join(ROOT, 'benches', 'sources.spice')}
{cosim}
.param tclk={TCLK}
.csparam vccd_c={{vccd}}

VDDA vdda 0 {{vdd}}
VCCD vccd 0 {{vccd}}

* ---- reference and pins through real source impedances, 5 ns edges ----
VREFS vrefs 0 {VREF}
XREF vrefs vrefadc reference_pin
VRS0 rsel0s 0 0
VRS1 rsel1s 0 0
VRS2 rsel2s 0 {{vccd}}
VT0 trim0s 0 0
VT1 trim1s 0 0
VT2 trim2s 0 0
VT3 trim3s 0 0
VT4 trim4s 0 0
VT5 trim5s 0 {{vccd}}
XRS0 rsel0s rsel0 logic_pin
XRS1 rsel1s rsel1 logic_pin
XRS2 rsel2s rsel2 logic_pin
XT0 trim0s trim0 logic_pin
XT1 trim1s trim1 logic_pin
XT2 trim2s trim2 logic_pin
XT3 trim3s trim3 logic_pin
XT4 trim4s trim4 logic_pin
XT5 trim5s trim5 logic_pin

* ---- CLK 32.768 kHz, RST_N released at 20 us, START 1 us wide every 1 ms from 60 us ----
Vclk clks 0 PULSE(0 {{vccd}} 5u 5n 5n {{0.5*tclk-5n}} {{tclk}})
Vrst rsts 0 PWL(0 0 20u 0 20.005u {{vccd}})
Vstart starts 0 PULSE(0 {{vccd}} {T_START:.9g} 5n 5n 0.99u 1m)
XCLK clks clk logic_pin
XRST rsts rst_n logic_pin
XSTART starts start logic_pin
XSIA vdda vccd 0 vrefadc clk rst_n start rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc vtemp vref5 vref18 ibout siatherm
VIBO ibout 0 1.0

* Gear: under the trapezoidal rule the floating TOP rang 0.8 mV peak to peak from one time point to
* the next, a tenth of an LSB in the comparator's decisions
.options klu method=gear
.control
save v(vtemp) v(vref5) i(vibo) v(xsia.xconv.sample) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* Steps up to 2 us: a 0.5 us limit set a third of the time points, and the codes and the sampled
* VTEMP are the same under both
tran 0.5u {T_STOP:.9g} 0 {MAX_STEP:.9g}
let vh = 0.5 * vccd_c
if vecmax(v(xsia.xconv.sample)) lt vh
  echo "chain: ERROR: sar_ctrl never raised SAMPLE"
  quit 1
end
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh)
let code = code + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)
{chr(10).join(f'''meas tran dout{k} find code when v(eoc)=$&vh fall={k}
meas tran ts{k} when v(xsia.xconv.sample)=$&vh fall={k}
meas tran vs{k} find v(vtemp) at=ts{k}
echo "conversion_{k} = $&dout{k} $&vs{k}"''' for k in range(1, CONVERSIONS + 1))}
meas tran vref5_end find v(vref5) at={T_END:.9g}
meas tran ibout_end find i(vibo) at={T_END:.9g}
echo "vref5_end = $&vref5_end"
echo "ibout_end = $&ibout_end"
.endc
.end
"""


# ---- figures -------------------------------------------------------------------

def nearest_edge(levels, v):
    """Signed distance in LSB from v to the nearest of the model's code edges."""
    return min((v - edge for edge in levels.values()), key=abs) / LSB


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    rundir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (header and netlist and rundir and temp and vdd and corner):
        print("chain: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_CORNER "
              "must be set (run it as a sign-off command bench)", file=sys.stderr)
        return 2
    temp, vdd = float(temp), float(vdd)
    params = model.params_path(corner)
    try:
        # 1. the model that ships, with sar_ctrl under Icarus
        model.read_params(params)
        image = model.build(rundir)
        results, levels = model.convert(image, params, [(temp, vdd, VREF, TRIM, RSEL)] * CONVERSIONS, rundir,
                                        levels=True)
        model_codes = [code for _, _, code in results]

        # 2. the transistor chain, sar_ctrl's own image built here
        ctrl = os.path.join(rundir, "sar_ctrl.vvp")
        p = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sar_ctrl", "-o", ctrl,
                            model.SOURCES["ctrl"]], capture_output=True, text=True)
        if p.returncode != 0:
            raise BenchError(f"iverilog failed on sar_ctrl:\n{p.stdout}{p.stderr}")
        out = run_deck("chain", chain_deck(header, netlist, ctrl), rundir)
        chain = [printed(out, f"conversion_{k}", 2) for k in range(1, CONVERSIONS + 1)]
        vref5 = printed(out, "vref5_end")
        i_core = 4e6 * printed(out, "ibout_end")
        if not all(0 <= c <= 255 and 0 < v < 2 for c, v in chain) or not 0 < vref5 < 4:
            raise BenchError(f"the chain's codes or sampled VTEMP are out of range: {chain}")
    except (BenchError, SimError, model.ModelError) as e:
        print(f"chain: {e}", file=sys.stderr)
        return 1
    print(f"chain: the model's parameters are {os.path.relpath(params, ROOT)}")

    # 3. figures: the codes, and how far the chain's sampled VTEMP lies from the model's edges
    codes = [int(round(c)) for c, _ in chain]
    sampled = [v for _, v in chain]
    ideal = [model.ideal_code(v, VREF) for v in sampled]
    model_vtemp = results[0][1]
    distance = [nearest_edge(levels, v) for v in sampled]
    figs = {}
    for k in range(CONVERSIONS):
        figs[f"code{k + 1}"] = codes[k]
        figs[f"model_code{k + 1}"] = model_codes[k]
        figs[f"ideal_code{k + 1}"] = ideal[k]
        figs[f"vtemp_sampled{k + 1}_v"] = sampled[k]
        figs[f"edge_distance{k + 1}_lsb"] = distance[k]
    figs["model_vtemp_v"] = model_vtemp
    figs["vtemp_err_lsb"] = max((model_vtemp - v for v in sampled), key=abs) / LSB
    figs["edge_margin_lsb"] = min(abs(d) for d in distance)
    figs["code_err_lsb"] = max(abs(a - b) for a, b in zip(codes, model_codes))
    figs["ideal_err_lsb"] = max(abs(a - b) for a, b in zip(codes, ideal))
    figs["alive"] = alive(vref5, i_core)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
