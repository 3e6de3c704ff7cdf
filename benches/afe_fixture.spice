* ============================================================================
* afe_fixture.spice: the front end with its pins and VTEMP's load
* ============================================================================
* Rails from the corner, VREFADC and the static pins through real source impedances, RSEL 4 and
* TRIM 32, and VTEMP loaded as in the macro: sar_limiter and the array, sampling. The ideal
* sources keep their names (VDDA, VRS0, VT5 ...) for the decks' alter lines.
.include sources.spice
.include ../levels/afe.spice

* Every operating point of the front end needs gmin stepping: skip the plain Newton try, which
* never converges here, and solve with KLU, a third faster in all
.options klu noopiter

* ---- rails and reference ---------------------------------------------------
VDDA     vdda            0  {vdd}
VCCD     vccd            0  {vccd}
VREF     vrefadc_source  0  1.6
XPREF    vrefadc_source  vrefadc  reference_pin

* ---- static pins, RSEL 4 and TRIM 32 ---------------------------------------
VRS0     rsel0_source    0  0
VRS1     rsel1_source    0  0
VRS2     rsel2_source    0  {vccd}
VT0      trim0_source    0  0
VT1      trim1_source    0  0
VT2      trim2_source    0  0
VT3      trim3_source    0  0
VT4      trim4_source    0  0
VT5      trim5_source    0  {vccd}
XPRS0    rsel0_source    rsel0  logic_pin
XPRS1    rsel1_source    rsel1  logic_pin
XPRS2    rsel2_source    rsel2  logic_pin
XPT0     trim0_source    trim0  logic_pin
XPT1     trim1_source    trim1  logic_pin
XPT2     trim2_source    trim2  logic_pin
XPT3     trim3_source    trim3  logic_pin
XPT4     trim4_source    trim4  logic_pin
XPT5     trim5_source    trim5  logic_pin

* ---- the front end ---------------------------------------------------------
XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5
+ vtemp vcm vref5 vref18 ibout afe
* IBOUT's copy of I/4 into 1 V: the core-current probe
VIBO     ibout           0  1.0

* ---- VTEMP's load: the limiter and the array, sampling ----------------------
XLIM vdda vccd 0 vtemp vtl sar_limiter
XDAC vdda vccd 0 vrefadc vtl vcm vccd 0 0 0 0 0 0 0 0 top vcms sar_dac
