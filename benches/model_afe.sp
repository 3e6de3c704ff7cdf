* ============================================================================
* model_afe: the front end's figures for the real-number model
* ============================================================================
* VTEMP at VDDA 3.3 V, the model's reference rail, whatever the corner's: a sweep at TRIM 32 and
* RSEL 4, then the TRIM ends at -40 and 125 C, RSEL 3 and 5 and VDDA 3.0 and 3.6 V at 25 C. The
* sweep overrides the corner's temperature. Every operating point costs about 2 s of gmin
* stepping, the sweep's later points far less, so the TRIM step is a line through two temperatures.
.include afe_fixture.spice

.control
save v(vtemp) v(vref5) i(vibo) v(vccd)
* Each analysis is a plot of its own: values cross between them as variables ($name).
op
let vcc = v(vccd)
set vccs = "$&vcc"

* ---- VTEMP over temperature, TRIM 32, RSEL 4 ----
alter VDDA dc = 3.3
dc temp -40 125 5
let n = length(v(vtemp))
if n <> 34
  echo "model_afe: the sweep gave $&n points, 34 expected"
  quit 1
end
echo "sweep_from_c = -40"
echo "sweep_step_c = 5"
echo "sweep_points = $&n"
let k = 0
while k < n
  let vk = v(vtemp)[k]
  echo "sweep_v$&k = $&vk"
  let k = k + 1
end

* ---- TRIM 0 and 63 at -40 and 125 C ----
alter VT5 = 0
option temp=-40
op
echo "trim0_m40_v = $&v(vtemp)"
option temp=125
op
echo "trim0_125_v = $&v(vtemp)"
alter VT0 = $vccs
alter VT1 = $vccs
alter VT2 = $vccs
alter VT3 = $vccs
alter VT4 = $vccs
alter VT5 = $vccs
op
echo "trim63_125_v = $&v(vtemp)"
option temp=-40
op
echo "trim63_m40_v = $&v(vtemp)"

* ---- RSEL 3 and 5 at 25 C, TRIM 32 ----
alter VT0 = 0
alter VT1 = 0
alter VT2 = 0
alter VT3 = 0
alter VT4 = 0
option temp=25
alter VRS0 = $vccs
alter VRS1 = $vccs
alter VRS2 = 0
op
echo "rsel3_v = $&v(vtemp)"
alter VRS1 = 0
alter VRS2 = $vccs
op
echo "rsel5_v = $&v(vtemp)"

* ---- VDDA 3.0 and 3.6 V at 25 C, RSEL 4 ----
alter VRS0 = 0
alter VDDA dc = 3.0
op
echo "vdda30_v = $&v(vtemp)"
alter VDDA dc = 3.6
op
echo "vdda36_v = $&v(vtemp)"
let i_core = 4e6*i(vibo)
let alive = (v(vref5) gt 1.2) * (v(vref5) lt 1.6) * (i_core gt 3) * (i_core lt 8)
echo "alive = $&alive"
.endc
.end
