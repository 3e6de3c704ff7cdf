* ============================================================================
* sources.spice: real source impedances for the benches' inputs
* ============================================================================
* A bench drives each input pin from its own ideal source through one of these, with real edges
* (5 ns) on the ideal source. Wire loads use 0.1 fF/um of route.

* ---- logic pin: a core-rail gate's drive and a 200 um route ----------------
* 2 kOhm is a weak sky130_fd_sc_hd output (x1) at 1.62 V; 20 fF is 200 um of wire.
.subckt logic_pin SOURCE PIN
RDRIVE  SOURCE PIN  2k
CWIRE   PIN    0    20f
.ends logic_pin

* ---- converter reference: a chip's reference buffer and its decoupling ------
* The chip's 1.6 V buffer has about 50 Ohm of output resistance; 100 pF of decoupling sits at the
* macro's pin, so the array's reference charge comes from the capacitor, as it would on a chip.
.subckt reference_pin SOURCE PIN
RBUFFER    SOURCE PIN  50
CDECOUPLE  PIN    0    100p
.ends reference_pin
