* ============================================================================
* vrefadc: the code's shift with the converter reference
* ============================================================================
* VTEMP at VREFADC 1.592, 1.600 and 1.608 V (1.6 V +- 0.5 %), at the row's temperature, TRIM 32
* and RSEL 4, through the ideal quantiser: code = 256 VTEMP / VREFADC, unrounded. A DC bench
* represents the sensitivity fully. The array's trial levels are ratios of its capacitors times
* VREFADC, so the ideal quantiser's ratio holds in the converter; the comparator's offset and the
* pedestal are absolute and do not move with VREFADC. What moves is VTEMP itself, through VX, a
* share of VREFADC, and the TRIM current, VH over a resistor, while 4 VSB is absolute.
.include afe_fixture.spice

.control
save v(vtemp) v(vrefadc) v(vref5) i(vibo)

* ---- low, nominal and high reference ----
alter VREF dc = 1.592
op
set vtemp_lo = "$&v(vtemp)"
set vref_lo = "$&v(vrefadc)"
alter VREF dc = 1.608
op
set vtemp_hi = "$&v(vtemp)"
set vref_hi = "$&v(vrefadc)"
alter VREF dc = 1.6
op
set vtemp_mid = "$&v(vtemp)"
set vref_mid = "$&v(vrefadc)"
let i_core = 4e6*i(vibo)
let alive = (v(vref5) gt 1.2) * (v(vref5) lt 1.6) * (i_core gt 3) * (i_core lt 8)

* ---- figures: LSB and mV of VTEMP per mV of VREFADC at the pin ----
let code_lo = 256*$vtemp_lo/$vref_lo
let code_mid = 256*$vtemp_mid/$vref_mid
let code_hi = 256*$vtemp_hi/$vref_hi
let span_mv = 1000*($vref_hi - $vref_lo)
let shift_lsb_mv = (code_hi - code_lo)/span_mv
let vtemp_mv_mv = 1000*($vtemp_hi - $vtemp_lo)/span_mv
echo "vtemp_v = $vtemp_mid"
echo "code_lo = $&code_lo"
echo "code_mid = $&code_mid"
echo "code_hi = $&code_hi"
echo "vtemp_mv_mv = $&vtemp_mv_mv"
echo "shift_lsb_mv = $&shift_lsb_mv"
echo "alive = $&alive"
.endc
.end
