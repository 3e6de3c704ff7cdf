* ============================================================================
* supply: VTEMP at VDDA 3.0 and 3.6 V
* ============================================================================
.include afe_fixture.spice
.csparam vdd0={vdd}

.control
save v(vtemp) v(vref5) i(vibo) v(vdda)
* Each analysis is a plot of its own: values cross between them as variables ($name).

* VTEMP at the row's temperature, VDDA 3.0 and 3.6 V
alter VDDA = 3.0
op
set v30 = "$&v(vtemp)"
set a30 = "$&v(vref5)"
let al30 = (v(vref5) gt 1.2) * (v(vref5) lt 1.6) * (i(vibo) gt 0.75e-6) * (i(vibo) lt 2e-6)
set al30s = "$&al30"
alter VDDA = 3.6
op
set v36 = "$&v(vtemp)"
set a36 = "$&v(vref5)"
let al36 = (v(vref5) gt 1.2) * (v(vref5) lt 1.6) * (i(vibo) gt 0.75e-6) * (i(vibo) lt 2e-6)
set al36s = "$&al36"

* slope from the endpoints at the corner's VDDA: two operating points, not a sweep
alter VDDA = $&vdd0
option temp=-40
op
set vcold = "$&v(vtemp)"
option temp=125
op
set vhot = "$&v(vtemp)"

* shift_c: the VTEMP shift over the slope; alive at both supplies
let slope = ($vhot - $vcold)/165
let shift = abs($v36 - $v30)/slope
let dvm = ($v36 - $v30)*1000
let dv5 = ($a36 - $a30)*1000
let slopem = slope*1000
echo "vtemp_3v0_v = $v30"
echo "vtemp_3v6_v = $v36"
echo "dvtemp_mv = $&dvm"
echo "dvref5_mv = $&dv5"
echo "slope_mv_c = $&slopem"
echo "shift_c = $&shift"
let alive = $al30s * $al36s
echo "alive = $&alive"
.endc
.end
