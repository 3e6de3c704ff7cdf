# Siatherm design notes

Each design failure met, with its cause and its fix, newest last within a block. Figures name the
run that made them: `signoff sim signoff/siatherm.toml BENCH --corner C` (a "sim" below), or the
ZTC sweep ("ZTC sweep of the Siatherm core", `make ztc`).

## ZTC sweep and core sizing (ztc_core)

1. **The ZTC voltages lie 0.41 V apart, not 0.54 V.** Cause: at L = 8 um the kit puts the thick
   nfet_g5v0d10v5's ZTC at 1.31 V and the thin nfet_01v8's at 0.88 V (tt; ZTC sweep, section 1);
   the first estimates of 1.40 and 0.86 V were hand figures. Fix: R was sized from the sweep's loop solution,
   not from those estimates.
2. **The ideal-OP1 loop fell to zero current in the sweep.** Cause: the ideal mirror was
   `max(ctl, 0)`, whose kink let Newton land on the dead state at some temperatures (drift figures
   of 10^12 ppm/C). Fix: a smooth positive mirror function, the temperature swept outward from
   25 C in two halves, and a check that drops a size whose current collapsed.
3. **A unit narrower than 0.42 um has no model.** Cause: the sweep tried M1 units of 0.4 um
   ("could not find a valid modelname"). Fix: widths start at 0.5 um; narrower devices are made
   longer, not narrower.
4. **VSENSE bowed 1.3 C with M1 and M2 at their own ZTCs.** Cause: with both diodes at their ZTC
   the loop current I = (VREF5 - VREF18)/R follows R's +514 ppm/C and the difference's parabola:
   I fell 7 % and bowed about 1 % over -40..125 C, and a diode fed by a falling, bowed current
   bows more (fixed current: 0.39 C; the loop's: 1.31 C at tt, 1.52 C at ss/high). A current
   rising about 10 % would cancel the diode's own bow (0.05 C in a fixed-current test). Fix: the
   sweep sizes M1, M2 and R together; M2 at half its ZTC density (VREF18 falls, VREF5 - VREF18
   rises with R) keeps I within 4 % and the worst VSENSE nonlinearity at 1.32 C, with VREF5's box
   drift at most 155 ppm/C (59 at tt). Still above the 1.0 C design budget; the specification's
   limit is 1.5 C. The parabola of VREF5 - VREF18 stays: a further fix needs a sense current with
   its own temperature shape.
5. **One thick diode gives 1.3-1.75 mV/C, not 1.5-2.5.** Cause: the kit's nfet_g5v0d10v5 in weak
   inversion (fixed-current sweep at tt, ss, ff: -1.31 mV/C at 160 squares and 1.25 uA up to
   -1.68 mV/C at 320 squares). Fix: Ms is four 40/4 units at I/4 (-1.75 mV/C in the loop) and op3's
   gain is 4, not 3.5, for 7 mV/C.

## op1 and the core loop

6. **Loop phase margin 31 deg.** Cause: PG's own load (the mirror gates, about 1.5 pF) and op1's
   25 uS put the loop's unity gain at 8.8 MHz, beside the poles at N2 and VREF5 (op1_loop sim at
   tt). Fix: 2 x 5 pF MIM from PG to VDDA: unity gain 0.93 MHz, 73-75 deg at RSEL 0, 4, 7
   (op1_loop sim at tt), 69 deg at ss_cold, 78 deg at ff_hot.
7. **op1 gain 56.8 dB (< 60).** Cause: L = 2-4 um on the cascodes and the pair. A first fix (L 8 on
   the folding sources and the NMOS mirror) lowered it to 54.8 dB: the longer devices left the
   folding sources 0.20 V and the NMOS mirror 0.13 V, at their saturation voltages. Fix: weaker
   cascode-bias diodes (W/L 1/8): 0.38 V and 0.23 V of headroom, 75 dB at tt, 77 dB at ss_cold,
   73 dB at ff_hot (op1_loop sims).

## trim_dac and the trim step

8. **The TRIM step was 5.16 mV, not 3.5 mV.** Cause: trim_dac's reference came from a PMOS copy
   of W 1.79 um next to mirror units of W 8 um; the two widths fall in different model bins of
   pfet_g5v0d10v5, and the copy gave 1.5 times its width ratio (nominal transfer at tt). Fix: the
   reference is one unit's width in four series units (L 16 um), all in the unit's bin, divided
   by 16 in trim_dac: 3.60 mV a step (nominal transfer, `make nominal`).

## op3, vref_div and the sampling phase

9. **VTEMP sat at 0.89 V at 25 C.** Cause: with G = 4 and the divider's tap at 28/64, VX = 0.70 V;
   VTEMP(25 C) = 5 VX - 4 VSB then left only 0.1 V below the 1.5 V ceiling. A 64-unit string moves
   VTEMP 125 mV a tap, too coarse to centre it at every corner. Fix: 128 units, VX at tap 53:
   VTEMP(25 C) 0.654 V at tt, window 0.137-1.414 V over the corners (tempco sims).
10. **VTEMP fell to 0.02 V while sampling and had not settled when sampling ended.** Cause: VX and
   VCM shared one string; the array's top plate, charged from VCM as sampling starts, pulled VCM
   0.14 V and VX 0.12 V with it, and VTEMP = 5 VX - 4 VSB carried that five times over into the
   same array: a loop that held VTEMP away for tens of microseconds (chain sim at tt, 25 C: codes
   152, 92, 62 for one temperature). Fix: two strings from VREFADC, one for VX and one for VCM
   (3.9 uA in all at tt); the chain then gives 104, 104, 104 against an ideal 104.

## Start-up

11. **The core stayed dead with the start-up pulling PG to 0 V.** Cause: the cascode bias PCAS
   takes its current from an M1 copy, so with the core dead PCAS sat 0.3 V below VDDA and held
   every cascode off (startup sim at tt: PG 0 V, PCAS 2.71 V, VREF5 0.43 V). Fix: a second
   start-up device pulls PCAS down with PG; all runs start, the residual current is 21-37 nA.
12. **The control run without a start-up came alive.** Cause: the first stuck state was forced by
   a 1 ns step of every rail, and the step's coupling kicked the core out of it. Fix: the stuck
   states are forced by .ic (PG at VDDA, VREF5, N2, VREF18 at 0 V) while the operating point is
   found (the stuck bench); with the start-up held off the core then stays dead (VREF5 0.014 V).
13. **Open: the thin side of sar_limiter rises 0.6-0.7 V above VCCD for about a microsecond while
   VCCD ramps in 1 us with VDDA on** (startup sim at ss_cold: 1.73 V at VCCD = 1.04 V). Cause: the
   limiter's output is high-impedance then, and the thin clamp's n-well, on VCCD, couples it up.
   The absolute level stays under the 1.98 V of the highest VCCD. Pending.

## Benches (ngspice control language)

14. **Figures went missing across analyses.** Cause: each analysis in a .control block is a plot of
   its own, so a vector made after one `op` is gone after the next; and `>` or `<` in a `let` line
   is output redirection. Fix: values cross analyses as variables (`set`), comparisons use `gt`
   and `lt`, and corner parameters reach the control block through `.csparam`.

## op2, op3, vref_div (first cut by a helper; summarised)

15. op2 with op3's Rg tied to an ideal 0.7 V could not source 7.6 uA at 1.2 V / the load is the
   real op3, where INV follows VSB: op2 sources at most 4.8 uA.
16. A plain two-stage op2 gave 69-73 dB / folded-cascode first stage, 91-116 dB.
17. op2's gain fell to 73.6 dB at ff_hot with a cascode in triode / two stacked diodes for its
   bias and a 40/4 output device.
18. Offset sigma 0.89 mV with sinks written as m=4 (one mismatch draw) / separate instances,
   0.50 mV.
19. A tail of 1.27 uA, not 1.5: W 1 and W 4 mirror devices in different model bins / equal units.
20. Rz 60 kOhm gave a 9.5 dB gain margin at ss_cold / Cc 5 pF, Rz 30 kOhm: 18.6 dB.
21. L = 32 um has no model (the g5v0d10v5 bins stop at 20 um) / L 20 um and stacks.

## sar_comp, sar_dac, sar_limiter, lvlshift (first cut by a helper; summarised)

22. The comparator offset read -5 mV / a first-crossing measure caught nanosecond glitches while
   the latch resolved; the offset now comes from the time OUT spends low over a slow ramp.
23. The operating point left the set-reset latch metastable, 31 uA of crowbar current / .ic on the
   latch nodes.
24. Minimum-length thin PMOS leaked 0.15 uA each at ff, 125 C / every thin PMOS at L >= 0.35 um.
25. The comparator's nodes under its 320 um^2 pair rose 0.65 V above VCCD / 1.4 pF gate
   capacitors there: under 0.1 V, offset sigma 0.30 mV, resolution 200 ns.
26. A constant bleed on the limiter output cost 2 mV at 1.5 V in / a thin PMOS bleed referenced to
   VCCD: 0.06-0.54 mV.
27. The first droop figure compared TOP at 0.14 V, where the comparator's gate charge differs /
   droop is taken where TOP is near VCMS.
28. Bottom-plate nodes b7.. shorted to pins B7.. (SPICE ignores case) / renamed bot7...
29. Open: lvlshift holds its last state when VCCD drops after both rails were on; with no static
   current nothing on the VDDA side senses VCCD. Power-up with VDDA first is defined (Y low).
   Pending (a VCCD-good detector).

## sar_ctrl and its co-simulation (first cut by a helper; summarised)

30. After mapping, check -assert found 19 undriven outputs / `read_liberty -lib` first.
31. The mapper took low-power isolation cells and the smallest drives / `lpflow_*` and `*_0`
   excluded.
32. A testbench wait with no limit hung on a fault / every wait has a limit, so every case reports.
33. A fault that left B set during SAMPLE went unseen / the testbench checks B = 0 while sampling.
34. With the Icarus image missing, ngspice only warns and runs with outputs stuck low / the benches
   check that SAMPLE rose and quit non-zero.
35. A second transient in one ngspice process fails: an Icarus image runs once a process / one
   transient a deck where sar_ctrl is co-simulated.

## After the first full run

36. **The start-up's residual current reached 93 nA at ff_hot (3.6 V), near its 100 nA bound.**
   Cause: its pull-up stack sees Vsg = VDDA - VREF5, 2.3 V at 3.6 V. Fix: ten 0.42/20 devices in
   series, not six: 55 nA at ff_hot (startup sim and full run).
37. **Open: the TRIM step drifts 4.8-7.3 % between -40 and 125 C** (trim bench, full run). Cause:
   the step is I_U Rf with I_U a fixed share of the core current, which the sweep holds flat over
   temperature (item 4), while Rf follows res_high_po's +514 ppm/C; the two no longer cancel. At
   TRIM codes far from 32 (7 at ff_hot, 52 at ss_cold) this costs up to about 0.9 C at the ends and
   is most of why the trim error reaches 2.08 C (limit 3; the stretch 2 C is missed in 2 of 60
   runs). A fix is a trim unit current of a ZTC voltage over a like resistor, (VREF5 / Rt) / k, so
   that a step is VREF5 Rf / (k Rt); not built yet.
38. **A stretch row cannot stand on the pending list.** Cause: signoff fails a pending row under
   which nothing fails, and a stretch row never fails (tried on a scratch configuration). Fix: the
   stretch miss (trim error 2.08 C against 2 C) is stated in the README and here, not in pending.

## Corners, mismatch and the drawn core

39. **The TRIM step drifted 4.8-7.3 % over temperature** (item 37). Fix: trim_dac makes its unit
   current itself, VH / RT with VH = VREFADC x 100/128 and RT thirty units of op3's Rf unit, so a
   step is VH x Rf / (96 RT): 3.50 mV at tt, drifting 0.22-0.29 % between -40 and 125 C (trim sim
   at each corner, nominal devices). A fresh reviewer read the block before it was simulated and
   found three faults, each fixed before the first run:
   - The first cut forced VX (0.66 V) across RT through an NMOS follower driven by a PMOS pair.
     The follower's gate needed 1.76 V with its body effect, above the pair's 1.70 V tail, so the
     loop could not close. Fix: VH = 1.25 V from the VX string, an NMOS pair, and PMOS pass
     units, whose gate sits a Vsg below VDDA inside the amplifier's swing, with a 2 pF Miller
     capacitor.
   - Units of W 2 L 8 at 13 nA sat in weak inversion, where the mismatch of 63 against 16 units
     moves as 1/T, about 0.9 % of step drift per sigma. Fix: each unit is four W 2 L 16 in
     series, in moderate inversion with four times the area.
   - The mid-code term no longer follows Rf over temperature, so the nominal transfer moved:
     regenerated (`make nominal`), VTEMP(25 C) 0.6501 V, step 3.4965 mV.
40. **lvlshift kept a stale bit when VCCD dropped** (item 29). Fix: a VDDA-side detector in each
   copy, a long PMOS stack gated by VCCD against an NMOS on VCCD, resets the latch to Y low when
   VCCD falls below about 0.8 V. Y reads 0.4-0.9 uV 20 us after VCCD drops with A high, and the
   nine copies draw 0.07-0.39 uA (limiter sim at each corner).
41. **The start-up current probe cannot reach an extracted device.** Cause: the startup bench
   read the current of the start-up's last PMOS by a device probe, which an extraction renumbers.
   Fix: near the end of run A a 1 Ohm bench switch holds SU, the start-up's gate node, at 0 V,
   where the live core already holds it, and its 0 V source carries the start-up's current:
   32.7 nA at tt (startup sim).
42. **The op1_loop bench failed at ss_cold on the extracted op1** ("argument out of range for db").
   Cause: its DC-servo capacitors of 1 GF made the AC solution noisy above about 1 Hz. Fix: 1 F
   (found by the op1 layout's helper; same figures at tt, valid at every corner).
43. **VREF5 and VREF18 pins with a load**: op1_loop with 0-50 pF on either pin or both keeps
   64-88 deg of margin at every corner (the PG compensation dominates; worst 64.8 deg with 10 pF on
   VREF18 alone at ff_hot, op1_loop sims on the schematic). The pins table gives a limit of 10 pF
   and gate loads only; the bench now runs with 10 pF on both, on VREF18 alone and on VREF5 alone.
44. **The thin side rises 0.6-0.8 V above VCCD while VCCD ramps** (startup run A, all corners).
   Cause, read from the waveforms of run A at ss_cold: at VCCD of about 0.8 V, sar_dac's reference
   gate turns VREFI on (1.6 V) while the thin bit-switch PMOS still have their gates at VCCD, so
   they conduct; the sampling gate, whose delay chain lags the ramp, is half on at the same moment
   and carries the bottom plates' 1.6 V onto VTL, which then floats at 1.6-1.8 V until the
   limiter's clamp is biased, about 0.5 us after VCCD is up. Not in sar_limiter: VTEMP was 0.004 V.
45. **The crossings, run once outside CI** (signoff/crossings.toml, one bench at a time:
   `signoff sim signoff/crossings.toml BENCH --corner C`). Four corners pair a device corner with
   rails, temperature or a resistor corner that the sign-off corners never pair it with:
   ss_cold_nominal_res (ss, -40 C, 3.0 V, 1.62 V, nominal res and cap), ff_hot_low_rails (ff,
   125 C, 3.0 V, 1.62 V, low res and cap), ff_high_res (ff, 125 C, 3.0 V, 1.62 V, high res and
   cap) and ss_low_res (ss, -40 C, 3.0 V, 1.62 V, low res and cap). Run on the drawn core and op1,
   nominal devices: ztc_core, op1, op1_loop, op2, op3, limiter, rsel and tempco at each.
   - ztc_core, op1, op1_loop, op2, op3, limiter and rsel meet every row at all four. The core
     current is 2.69 uA at ff_high_res and 5.16 uA at ss_low_res (ztc_core bench); the least
     op1_loop headroom is the core mirror's 0.17 V at ff_high_res; RSEL leakage at 125 C reaches
     0.0995 % at ff_high_res, just inside its 0.1 %.
   - tempco misses at two crossings with RSEL at its mid code, because R's corner moves the core
     current off M1's ZTC: ff_high_res gives VTEMP up to 1.536 V, VREF5 drift 261 ppm/C and a core
     current below the alive window; ss_low_res gives VTEMP down to 0.066 V and 321 ppm/C. RSEL
     exists to re-centre R: at RSEL 0, ff_high_res meets every tempco row (1.460 V, 101.5 ppm/C,
     3.65 uA); at RSEL 7, ss_low_res has 196 ppm/C but VTEMP's lowest point is 0.091 V at TRIM 32,
     below 0.1 V before the trim raises it (scratch tempco decks with RSEL set, same corners).
     Listed in signoff/pending; the trim at these crossings is item 114.
   - ss_cold_nominal_res meets every row (VTEMP down to 0.1007 V, VREF5 drift 146 ppm/C, over
     the 120 ppm/C stretch). The converter's crossings are in its own notes below.
46. **Open: thin devices of sar_dac above 1.98 V at ff_hot** (rows converter_thin_at_start and
   converter_thin_in_reset; full run of the README: 2.0023 and 2.0201 V, VCCD itself 1.98 V). Three
   attempts on the schematic (converter_guard sims at ff_hot): a thick driver for rgate, 1.9993 /
   2.0201 V; MOS capacitors on the bit-switch gate nodes and renb, 1.9954 / 2.018 V; capacitors on
   sdbb as well, 1.9953 / 2.0141 V. What is left is a bottom plate at -0.02 V while sdbb
   overshoots; sar_comp's own node x2 reaches 1.9843 V, so the row also needs work in sar_comp.
   The same attempt met thin_side_over_vccd (0.062 / 0.069 / 0.022 V at tt / ff_hot / ss_cold,
   startup sims): a VREFADC-side detector that turns VREFI on only above VCCD of 1.30-1.44 V, a
   pull-down on VREFI, and sampling gates held off until then. It was not landed: the converter
   edge bench could not finish on the loaded machine, so the cell stays as the full run judged it
   and both rows stay pending.

## The model, the product trim, the flow and the faults

47. **The thin side rose 0.6-0.8 V above VCCD while VCCD ramped** (item 44, row
   thin_side_over_vccd). Fix, landed: sar_dac's reference gate is now a detector on VREFADC, a weak
   low-threshold PMOS gated by VCCD against three stacked NMOS, and two inverters on VREFADC. VREFI
   turns on only once VCCD passes 1.20-1.36 V (DC sweeps of the detector at tt 27 C, ss -40 C,
   ff 125 C, ss 125 C and ff -40 C), when the thin PMOS switches whose gates sit at VCCD no longer
   conduct from VREFI's 1.6 V; a long NMOS holds VREFI at ground until then. The detector draws no
   current once VCCD is up. Startup sims: thin_over_vccd_v 0.062 / 0.022 / 0.069 V at tt / ss_cold
   / ff_hot (bound 0.1 V), every other startup row still met. sar_dac sims: settling and droop
   unchanged (0.0005 and 0.0036 LSB at ff_hot). converter_guard sim at ff_hot: 1.9985 / 2.0201 V,
   so item 46 stays open.
48. **op3's gain error read -6.6 %.** Cause: the op3 bench set VSB to fixed 0.85 and 0.5 V; with VX
   at 0.6625 V the low point asked for VTEMP = -0.09 V and op3 clipped at 4.6 mV. Fix: the bench
   sets VSB from the measured VX for VTEMP of 0.1 and 1.5 V; the gain error is 0.0008 % at tt (op3
   sim). The project row op3_gain_error now holds it within 0.5 %, and the planted fault of one Rf
   unit too many (G = 4.5) misses it by 12.5 % (op3 sim on the patched copy).
49. **The model's first conversion saw VTEMP at 0 V and then NaN** (model testbench under Icarus
   13). Causes: `$isunknown` on a concatenation returned 1 with every bit known, and a continuous
   assignment that called a function reading module variables was not evaluated again once the
   parameters had loaded. Fix: a reduction XOR compared with 1'bx, and an always block on the
   inputs with a loaded flag. sar_ctrl's testbench met the same `$isunknown` fault and takes the
   same fix.
50. **The front end's operating points cost 2.2 s each** (chain bench). Each needs about 700 gmin
   steps; direct Newton fails even at itl1 = 1000, and with gminsteps = 0 it lands on a false
   VTEMP of 0.591 V instead of 0.650 V. Fix: the chain bench takes VTEMP's parameters from a
   seven-point temperature sweep and two TRIM points, 35 s instead of 251 s; KLU cut the chain's
   transient from 128 to 104 s.
51. **The model gave 225 where the chain gave 226** (chain sim, ff_hot, 125 C). Cause: sar_comp's
   offset with ideal sources is 0.02-0.06 mV, but in the converter it is -0.35 to -1.8 mV with
   corner and temperature: the switch-on kick is not common mode and the large first trials leave
   history. Fix: the chain bench measures the offset in the converter at 0.8 and 1.4 V and the
   model takes its slope with the held input; the codes then agree. TOP - VCMS still moves 0.4 mV
   between 10 and 30 us after SAMPLE falls at ff_hot, so the bench reads it at 30 us.
52. **Open: at tt, 125 C the model's code is 1 LSB off the chain's** (chain sim: 217 against 216,
   within the 1 LSB bound). Cause: each bit's level is measured with that bit alone, not after its
   real earlier trials, so some weights are off by up to 0.2 LSB; the model's edge sits 0.05 LSB
   above the sampled VTEMP.
53. **The routed gates flipped their stored bits at clock edges** (power sim with
   levels/sar_ctrl_gates.spice). Cause: at ngspice's default reltol of 1e-3 the START capture flop
   and busy changed state with no input change, so no conversion finished. Fix: reltol = 1e-4 in
   the power bench; a 10 ns step limit and the gear method did not help. The bench's old liveness
   check only saw SAMPLE high, which it is from reset on; it now needs SAMPLE to fall and EOC to
   rise, and this caught the fault.
54. **The planted logic fault read as a crash, not a catch.** Cause: sar_ctrl's testbench ended on
   $fatal after a failed case and printed its misses as ERROR lines, so signoff took the bench
   for one that could not run. Fix: the sign-off bench runs it with +figures_only (`make
   rtl-bench`), which ends with $finish once every case has run, and a miss is printed as a miss;
   `make rtl-test` keeps the non-zero exit. The fault then misses sar_ctrl_testbench with 152
   failed cases (sim on a patched copy).
55. **A trimmed part reads +0.43 C at 25 C in its code** (product_trim sims, every run). Cause: the
   target is the lower edge of code 104 at 0.650 V, 0.02 C under the nominal VTEMP(25 C), so a
   trimmed part sits at the bottom of code 104 and its centre decodes warm. Quantisation, not a
   trim fault. The VTEMP residual at 25 C lies in -0.02 to +0.49 C, the best a rule with 0.5 C
   steps gives.
56. **One product_trim run took about 20 minutes** (product_trim sims at every corner, two seeds
   each, schematic): eleven ngspice processes of three conversions, one a TRIM read. Cause: an
   Icarus image under d_cosim runs once a process, and each process paid its own netlist load,
   operating point and pre-roll; the conversions themselves cost 24 s each on the schematic and
   31 s on the drawn core. Fix: one process a temperature, driven through ngspice's pipe mode;
   the tester's TRIM pins step between conversions (settled within 1 uV 60 us after a step, 146 us
   before the next sample), the search starts from a prediction by the code read at TRIM 32, and
   -40 and 125 C convert at TRIM 32 and then at the chosen TRIM in one transient. Fourteen
   conversions in three processes take 12 minutes a run with the drawn core (product_trim sim, tt,
   two seeds: TRIM 31 and 34, err_c 0.69 and 0.78 C). Two traps of pipe mode: `stop when`
   conditions persist, so each new one follows `delete all`, and the end-of-output marker also
   appears on ngspice's prompt line, so the whole line is matched.
57. **Open: one ss_cold part converts code 128 as 133 and 160 as 158** (row
   converter_code_accuracy, fresh-clone CI run of 2026-12-23 18:24-19:30 UTC, ss_cold sample 3;
   the other 19 ss_cold samples and every tt and ff_hot sample are within 1 LSB, and codes 34, 104
   and 216 of the same part are exact). The same seed draws another part than before the VCCD-gated
   reference of item 47, since sar_dac gained devices ahead of the array; the run of the old cell
   passes its first three ss_cold samples and the new one misses at sample 3 (converter_codes sims
   with three samples). Read from that part's waveforms: VREFI holds 1.5998 V with dips to 1.37 V
   during trials, rgate stays at 0 V and the detector node at 0.35 V, so the reference is not the
   cause. The errors differ in sign at the two inputs, which points at the trials (the comparator's
   decision after a large step, or TOP's settling) rather than an offset. Not yet attempted.
58. **Open, no row: sar_comp's device xn4 sees 2.18 V at ff_hot over the converter_guard run as
   a whole** (thin_max_v, fresh-clone CI run of 2026-12-23 19:33-20:23 UTC), outside the windows
   at the start of trials and in reset that the rows converter_thin_at_start and
   converter_thin_in_reset judge. Not traced yet. In the same run's power bench, with sar_ctrl's
   routed gates at transistor level, EOC peaks at 1.947 V at tt (VCCD 1.8 V), an edge overshoot
   also not traced.

## CI time and the models' own checks

59. **An operating point of the front end costs 2 to 4 s, and a temperature sweep as much a
   point** (scratch decks from the trim bench's deck at tt). Every point needs dynamic gmin
   stepping; a DC sweep of temperature starts each point afresh, and a DC sweep of a TRIM code
   through B-sources flips the level shifters' latches and steps gmin at every code (64 codes
   took 207 s). Nodesets from a solved point cut a point by a third only, and nodesets on the
   core alone made it slower. Fix: fewer points, not cheaper ones. The trim bench now starts its
   search at the TRIM that the nominal step predicts and walks one code at a time until two
   adjacent codes enclose the edge (two or three points in place of eight), reuses the searched
   point when the trim chooses it, and takes the TRIM step's drift, a row of the nominal part
   alone, only in the nominal run: about 24 s of processor time a run in place of 69 (trim sims
   at tt, three seeds), the same TRIM and errors. The supply bench takes its slope from two
   points at -40 and 125 C in place of a 34-point sweep whose ends it read: 15 s a run in place
   of about 160.
60. **The power bench took 20 minutes, over the 15 allowed a run.** Cause: sar_ctrl's routed gates
   at transistor level need reltol 1e-4 (item 53), and every CLK edge cuts the time step to
   picoseconds. Fix: KLU, which halves a run (0.3 ms of the run took 177 s against 313 s), and the
   first START at 60 us in place of 150 us: 10.4 minutes, 42.05 uA as before (power sim at tt).
   The bench averages one whole conversion period, START to START, as its header says; a comment
   that spoke of two periods is gone.
61. **One product trim run took 12 minutes.** Cause: two conversions at every TRIM tried, and at
   -40 and 125 C two at TRIM 32 for the error before trim, then a TRIM step and two more. Fix: one
   conversion a TRIM read at 25 C, then two in a row at the TRIM chosen (the second shows that VTEMP
   settled after the step), and at -40 and 125 C one conversion with the pins at the chosen TRIM from
   power-up; KLU. The error before trim is the 25 C read at TRIM 32; the trim bench quotes it at
   every temperature. Six or seven conversions in 3.3 to 4.1 minutes a run, the same TRIM and codes
   (product_trim sims at tt, two seeds: TRIM 31 and 34, err_c 0.69 and 0.78 C). The CI rows now run
   two seeds at each corner.
62. **Without ng_nomodcheck the kit's model refuses nfet_g5v0d10v5 units of W 0.75 um L 8 um** (ZTC
   sweep with the Python runner's own start-up file, which no longer sets it): "Fatal: Pclm =
   -0.00835 is not positive" in bin 43 at some corners and temperatures. The sweep had solved
   them with the negative coefficient. Fix: the runner raises a refusal of its own, the sweep
   drops such sizes and counts them apart ("ZTC sweep of the Siatherm core", section 2: 24 refused),
   and the table is regenerated (`make ztc`). The chosen size, M1 of W 0.60 um, is not refused and
   stays the best row.

## sar_comp on its own rail, and the converter's thin-oxide guard

63. **sar_comp put 2.09-2.18 V across its thin devices at ff_hot** (item 58; converter_guard sim
   at ff_hot, the deck rerun with every sar_comp node saved, and sar_comp alone at ff_hot with a
   10 ns CLK edge and 8.8 pF on its inputs). Read in the waveforms, four causes:
   - At 814 us, OUT at 2.09 V with q at 2.03 V and qn at -0.02 V is mostly numerical: the SR
     latch flips in tens of ps, the guard's 0.2 us step leaves ngspice steps of 0.3-0.7 ns there,
     and the trapezoidal rule rings from one step to the next (q 1.844, 2.054, 1.926, 1.999,
     1.973 V). With 10 ps steps q peaks at 1.982 V, but OUT still reaches 2.031 V: qn rises in
     0.15 ns and the output inverter's Miller charge lifts OUT 51 mV over its rail.
   - As the reset starts, the node that fell rises through its 2/1 reset switch and turns off
     the winner's cross-coupled PMOS, whose channel charge (about 65 fC) lands on the winner's
     output, held only by the other reset switch: on or op at 2.12 V.
   - As CLK rises, the input pair's channel charge lifts x1/x2 to 2.06 V, and the reset
     switches' gate charge lifts on/op by 38 mV; tail dips to -33 mV under M0's gate at VCCD.
   - VCCD itself is 1.98 V there, so any node held at VCCD that takes an upward kick, even an
     inverter's bump of 0.1 mV, misses the 1.98 V bound.
   Fix: every switching node of sar_comp sits on an internal rail VR, a low-threshold follower
   from VCCD with a bleed of three stacked diodes and 2 pF: VR 1.60 / 1.42 / 1.23 V at ff_hot /
   tt / ss_cold at rest. CLK enters through a thick inverter and OUT leaves through one on VCCD
   (a thin input inverter saw CLK at 1.98 V over its output dipping 0.5 mV below ground as VR
   moved, 1.9805 V; OUT on VR broke the chain bench, which reads CMP against VCCD). Over the whole
   guard run at ff_hot sar_comp's largest is now 1.68 V (x1's capacitor after CLK rises); only
   the follower sees VCCD itself, 1.98 V gate to body (converter_guard sim at ff_hot).
64. **On VR, sar_comp did not reset at ss_cold.** Cause: VR sags to 1.0-1.1 V while converting
   at ss_cold (the follower runs near its threshold), and a standard thin PMOS has a threshold
   near 0.9 V at ss, -40 C: after 15 us of reset on stood at 0.93 V and x1 at 0.54 V, and the
   next decision went wrong (sar_comp alone at ss_cold). Low-threshold PMOS throughout fixed it but
   drew 3.0 uA at rest at ff_hot through the logic's leakage. Fix: low threshold only in the six
   latch PMOS (reset switches and cross-coupled pair): 42 nA at rest at ff_hot, 1 mV resolved in
   219-534 ns at every corner (sar_comp sims).
65. **A resolution run with 0.1 us steps decided +1 mV the wrong way** (sar_comp sim at tt, the
   1 ms run at `tran 0.1u`). Cause: the trapezoidal steps cross the integration phase, whose
   outcome rests on a 1 mV difference. Fix: 10 ns steps, with which 2 ns, 10 ns and 50 ns steps
   agree (decided right, 239-249 ns). The converter benches run at `tran 0.2u`: their codes at
   code centres come out right, but a decision within a few mV of an edge may be numerical.
66. **sar_comp's bench cost about 27 core-minutes in CI.** Cause: every run, the offset row's 20
   mismatch samples too, ran a 604 us ramp at 10 ns, an 80 us resolution run at 1 ns and a 1 ms
   current run at 10 ns. Fix: the offset is a bisection of eleven single decisions from a fresh
   reset over -3 to +3 mV (3 uV); a mismatch sample (MC_MM_SWITCH = 1) runs that alone, about 2 s;
   the plain run at each corner adds the noise analysis and one 1 ms run at 10 ns for resolution
   and current, about 30 s. All 23 runs take 2 min 20 s of CPU (sar_comp sim at every corner, 20
   samples); offset sigma 0.213 mV at tt over the same 20 seeds.
67. **The guard's reset case went stale with the new sar_ctrl, and its device list skipped every
   low-threshold thin device.** Causes: B no longer holds a code under a floating top plate after
   EOC, so a reset after the second EOC found nothing to test; and the thin devices were matched as
   `_01v8\b`, which excludes `_01v8_lvt` (sar_dac's top-plate switches and detector PMOS). Fix: the
   guard runs one transient of about 2.1 ms: a conversion at 1.41 V, a 1 kS/s idle of 20 CLK, a
   conversion near 0xE3 reset for 4 CLK in the trial of bit 0 (CMP_CLK high, B holding 0xE3, so
   SAMPLE rises at once over a trial code), and a restart at 1.41 V; two conversions end with
   SAMPLE's rise. The bench fails unless the reset finds SAMPLE low and B in its last trial, and
   reads sar_dac's and sar_comp's pins from the converter level. thin_max_v gets its own row,
   converter_thin_whole_run, and top_min_v converter_top_whole_run. A run takes 38-45 s. At
   ff_hot the figures are 1.9985 V as the trials start, 2.0201 V in reset and 2.0219 V over the
   run, all in sar_dac; tt and ss_cold stay under 1.89 V (converter_guard sims at each corner).
   The events left in sar_dac, read at ff_hot, for its new cut:
   - In a trial that grounds bit 4, bot4 falls to -42 mV while sdbb and ng4 sit at VCCD: XSP4
     and XGN4 see 2.022 V gate to drain (340.7, 1347.8 and 1927.6 us); pg4 against bot4 at
     -30 mV gives 2.010 V on XRP4.
   - As SAMPLE rises, after a conversion or on the reset, ng3 and ng4 rise to 2.016-2.020 V
     (XGN3 and XGN4, gate to body): the transmission gates from bb float for an instant between
     ren falling and XND pulling.
   - As B clears, a CLK after SAMPLE rises, bb7 rises to 2.007 V while ren sits at -2 mV (XNT7N
     2.009 V); pg3 and ng3 dip to -12 mV under ren at 1.99 V in a trial (XPT3N, XNT3N 2.003 V).
   - About 20 ns after SAMPLE falls, renb overshoots to 1.9985 V (XR3N, XSR1N); pg7 dips to
     -10 mV under VCCD (XPU7 1.990 V).
   A proposed fix, the one that worked here: the switch drivers on a rail below VCCD, or
   thick-oxide devices wherever a node swings against a gate or drain held at VCCD (the bit
   switches and their drivers), and pull devices that take over before the transmission gates
   let go.
68. **ngspice's model checks** (signoff's start-up file with ng_nomodcheck taken out, through
   SPICE_USERINIT_DIR; sar_comp's plain decks at tt, ss_cold and ff_hot, one mismatch sample, and
   the guard deck at each corner). No device was refused and every figure came out the same.
   sar_comp's first cut on VR drew "Eta0 is negative" for its L = 0.15 um NMOS at ss_cold and
   ff_hot (the kit's bins 40 and 48) and for a 0.5 um low-threshold follower at ff_hot; with
   logic NMOS at L = 0.25 um and the follower at L = 0.6 um it draws no warning. sar_dac draws
   the same Eta0 warning at ff_hot and ss_cold on its 49 NMOS of W 0.42 um L 0.15 um (bin 48:
   XBI0N-7N, XPT0N-7N, XNT0N-7N, XND0-7, XSN0-4, XSND, XGN0-4, XGND, XI1N, XI2N, XD4N, XR1N,
   XR2N), at ff_hot also on its seven of W 0.84 um (bin 40: XI3N, XI4N, XR3N, XSR1N, XSN5-7) and
   on XGN5-7 (bin 24). At ss_cold the check also rewrites a model: "A2 = 1.00128 is larger than
   1. A2 is set to 1 and A1 is set to 0" on XDI1P and XDI2P (PMOS bin 44, W 0.42 um L 1 um, the
   detector's inverters), which ng_nomodcheck leaves at 1.00128; the guard's codes and TOP came
   out the same either way.

## The model per corner and the reference

69. **The agreement row compared the chain with a refit of itself** (review table, R16). The chain
   bench measured every model parameter in its own run, corner and temperature, and the committed
   model held tt alone. Fix: two benches print the model's figures, model_afe (the front end's
   transfer at 5 C steps, the TRIM ends at -40 and 125 C, RSEL 3 and 5, VDDA 3.0 and 3.6 V) and
   model_converter (the converter level under a sequencer at sar_ctrl's timing). `make
   model-params` runs them through signoff sim at each corner and writes model/params-tt.txt,
   params-ss_cold.txt and params-ff_hot.txt. The chain reads its corner's file and measures nothing
   for the model: 2.0 to 2.8 minutes a run instead of about 4.5.
70. **TOP rang under the trapezoidal rule.** Cause: the floating TOP alternated +0.30 and -0.48 mV
   from one time point to the next (model_converter at tt, -40 C, its deck rerun by hand with TOP
   saved), so the readings carried up to 0.4 mV of ringing, the array's gain read 0.910 against
   0.926, and the comparator's flip under the VREFADC ramp moved five decisions, 0.15 LSB. Fix:
   Gear in model_converter and in the chain. The chain's deck at tt, 125 C, rerun by hand, gave 217
   three times under both rules, in 161 s under Gear against 124 s.
71. **At tt, 125 C the chain gave 217 where the model gave 216** (item 52; chain sim at tt before
   the fix: code_err_lsb 1 at 125 C, sampled VTEMP 1.35475 V, 216.76 LSB). Cause: the weights of one
   bit alone miss the earlier trials that keep their bits. At trial 217 the chain's TOP - VCMS was
   +1.143 mV (its deck rerun by hand with TOP saved), the one-bit weights give +1.718 mV, and the
   same trials in model_converter give +1.123 mV. Each earlier trial that kept its bit moves TOP -
   VCMS by about -0.15 mV: codes 127, 63, 217 and 216 read -0.163, -0.165, -0.150 and -0.116 mV a
   kept trial at tt, 125 C. Fix: every bit's weight is read just before the comparator decides its
   trial, after the trials of the bits above it, and the model adds kept_trial_shift for each set
   bit of the trial code above its lowest, from codes 127 and 73 (-0.092, -0.118 and -0.164 mV at
   -40, 25 and 125 C at tt). The comparator's offset from the VREFADC ramp at code 224 takes off
   its two kept trials.
72. **The converter's figures move with temperature** (model_converter sims at tt): the offset in
   situ reads -0.31 mV at -40 and 25 C and -0.84 mV at 125 C, the kept-trial shift as in item 71.
   Fix: the parameter file holds the converter's figures at -40, 25 and 125 C, and the model takes
   them on straight lines between.
73. **A parabola left 0.31 mV of VTEMP at 125 C** (model_afe sim at tt, 34 points), 0.05 LSB where
   the chain's VTEMP lies 0.02 LSB from an edge. Fix: a cubic term. The fit leaves 0.040, 0.043
   and 0.042 mV at tt, ss_cold and ff_hot, and the model's VTEMP lies within 0.013 LSB of the
   chain's sampled VTEMP in all nine runs.
74. **The chain against the committed model, after items 69 to 73** (chain sims at tt, ss_cold and
   ff_hot): code_err_lsb 0 in all nine runs, and the chain's codes equal the model's. The sampled
   VTEMP lies 0.41, 0.05 and 0.02 LSB from the model's nearest edge at -40, 25 and 125 C at tt,
   0.38, 0.42 and 0.10 LSB at ss_cold, and 0.31, 0.33 and 0.07 LSB at ff_hot. At tt and ff_hot,
   125 C, the chain's code is one above the ideal code of its sampled VTEMP, and the model's too.
75. **A stale model fails the agreement row.** With op3's planted fault (one Rf unit too many,
   tests/faults/op3_extra_rf_unit.patch applied with patch -p1 in a scratch copy) and the
   committed tt parameters, the chain sim at tt gives code_err_lsb 9, 1 and 13 at -40, 25 and
   125 C (codes 23, 103 and 230 against the model's 32, 104 and 217): chain_agreement misses by
   12 LSB, while conversion_tt still holds.
76. **The code follows VREFADC at 0.20 to 0.33 LSB/mV** (review table, R14; vrefadc sims at every
   corner, -40, 25 and 125 C). VTEMP moves 2.14 mV a millivolt of VREFADC; the code moves most at
   -40 C, 0.330 LSB/mV at ss_cold. The project row vrefadc_sensitivity holds it within 0.35 LSB/mV,
   and the blocks page's error budget leaves the reference ±3.2 mV of drift over -40 to 125 C.

## Sampling switches and phases (sar_dac)

77. **The sampling switches nearly turned off near 1 V at ss, -40 C** (item 57, review table R17).
   Cause: the thin transmission gate (nfet_01v8 gate at VCCD, pfet_01v8 well at VCCD) reaches 5 to
   15 MOhm for VIN of 0.90 to 0.95 V at ss, -40 C, VCCD 1.62 V, so a plate stepping from 0 V or
   1.6 V toward the middle of the range charged on sub-threshold current. Five candidates and the
   cell as it was were swept first (scratch DC sweep of the on-resistance against VIN from 0.1 to 1.5 V, 0.84 um
   switches, ss, -40 C, VCCD 1.62 V, VDDA 3.0 V, six mismatch seeds); their worst figures are
   listed below.

   | candidate | worst on-resistance | at VIN |
   |---|---|---|
   | thin pair (the cell as it was) | 5.1-15 MOhm | 0.90-0.95 V |
   | thin NMOS gate boosted to 1.98 V, thin PMOS | 96-166 kOhm | 1.10-1.15 V |
   | low-threshold NMOS and PMOS | 28-41 kOhm | 0.85-0.90 V |
   | thick NMOS, gate at VDDA, thin PMOS | 6.6-7.6 kOhm | 1.5 V |
   | thick NMOS, gate at VDDA, low-threshold PMOS | 4.4-4.7 kOhm | 1.5 V |
   | thick NMOS 1.68 um, gate at VDDA, thin PMOS | 4.2-4.5 kOhm | 1.5 V |

   A boost is bounded by the thin gate's 1.98 V to the substrate and still leaves 166 kOhm; the
   low-threshold pair keeps a dip near 0.9 V. Fix: each bit's sampling switch is a thick
   nfet_g5v0d10v5 whose gate, gate_n, swings to VDDA, beside the thin PMOS; gate_n comes from a
   latch on VDDA set by SAMPLE's delayed copy, written with sar_dac's own devices, and a VDDA-side
   detector on VCCD (lvlshift's) holds gate_n at ground while VCCD is off or below about 0.8 V.
   sar_dac gains a VDDA port. sar_dac sims: sample_shortfall_lsb, the worst of eight cases of
   every plate from 0 V and from 1.6 V to 0.1, 0.8, 1.0 and 1.5 V judged 61 us after SAMPLE rises,
   is 0.0054 / 0.0053 / 0.013 LSB at tt / ss_cold / ff_hot (row dac_sample_shortfall, 0.25 LSB),
   within the simulation's resolution of about 0.01 LSB.
   In the startup sims gate_n stays below 0.03 V while VCCD is off (run A at ff_hot); every
   startup row holds with SAMPLE tied to VCCD, as sar_ctrl now holds it in reset and while idle
   (thin_over_vccd_v 0.049 / 0.045 / 0.059 V at tt / ss_cold / ff_hot), and held with SAMPLE low
   on the cell before item 84.
78. **The plates floated at SAMPLE's rise and the fall's gap was 0.3 ns** (review table R18).
   Cause: ren = nor(st, sd) fell with st, at once, while the sampling gates turned on after the
   delay chain's 26 ns; at SAMPLE's fall ren rose 0.3-0.4 ns after sd. Fix: ren follows the
   sampling gates' own state. gate_n is read back onto VCCD by a thick inverter, gate_p follows
   it, and ren = gate_p while a delayed copy of it (one inverter into a 270 fF gate capacitor)
   agrees: ren rises a margin after both gates are off and falls as soon as they conduct. The
   first margin stage, a 0.84 um PMOS, left 2.9 ns at ff_hot in a coarse transient; a 0.42 um
   PMOS and the capacitors of item 84 give the figures below. sar_dac sims, a 400 ns
   transient at 0.1 ns steps: gap_fall_ns 16.8 / 34.6 / 10.9 ns at tt / ss_cold / ff_hot,
   gap_rise_ns -1.95 / -2.76 / -1.59 ns (the bit switches still hold the plates when the sampling
   gates conduct). Row dac_phase_gap holds gap_fall_ns at 3 ns or more: the switch gates' edges
   take under 1 ns at ff_hot, and the rest covers the skew of the gate wires along the nine
   slices and a model's spread.
79. **ren's first NOR drove its stack node to -1.0 V** (sar_dac sim at tt, read while tracing the
   idle VCCD current). Cause: ren = nor(gate_pb, late_b) with gate_pb's PMOS on VCCD's side; once
   SAMPLE rose, the node between the PMOS floated and fell to -1.0 V, 2.8 V across XR1P, and
   returned over 100 us. Fix: ren = late_b ? VSSD : gate_p, a transmission gate and a pull-down,
   with no inner node, as the bit switches' gates already are.
80. **The sar_dac bench's code stepped the B pins within a time step** (sar_dac sim at ff_hot,
   125 C). Cause: B-sources decoded one PWL code with floor(), whose two terms crossed integers at
   different codes, so a bit read -1 or 2 inside an edge (B0 at -1.98 V) and the inverters behind
   the pins rang: the VCCD current alternated by 22 uA from step to step and its mean read
   -0.05 uA. Fix: eight PWL bits with 10 ns edges, as sar_ctrl's, scaled by VCCD.
81. **Coarse steps across the gates' fast edges read overshoot that is the integrator's** (sar_dac
   sims at ff_hot). With steps of 2-3 ns across an edge of 0.26 ns, gate_p read -0.11 V, renb
   2.11 V and pg7 2.15 V (VCCD 1.98 V), and the crossings moved by 2 ns; with 10 ps steps the same
   edge reads -8 mV and 1.98 V. Fix: the bench measures the gaps in a transient of its own at
   0.1 ns steps, which agrees with 10 ps within 0.02 ns. A thin-device maximum read over a coarse
   transient, as in converter_guard, can carry the same error.
82. **A looser step in the bench's 1 ms conversion moved TOP by 0.27 mV** (sar_dac sim at ff_hot:
   droop_lsb 0.046 against 0.007 LSB at 20 ns). Fix: the conversion keeps 20 ns steps and runs to
   400 us; the idle rest of the millisecond is taken at the current of the idle state before the
   conversion. The bench takes 49-51 s a run (sar_dac sims, two runs at a time), against 58 s
   before.
83. **The models' own checks on sar_dac** (review table R18, last paragraph). signoff's start-up
   file sets ng_nomodcheck. The sar_dac bench's decks of every run (tt, ss_cold, ff_hot, each also
   at 125 C) were rerun by hand with that start-up file less the ng_nomodcheck line
   (`SPICE_USERINIT_DIR=<copy> ngspice -b run.sp`); the ff_hot deck of the cell before item 84,
   whose changes add MIM units and resize devices within the same bins, ran once more with
   mismatch on and once with the kit's binned library (libs.tech/ngspice/sky130.lib.spice, ff) in
   place of signoff's models. No device is refused and no run aborts; every figure equals the
   sign-off run's but gap_fall_ns at ss_cold, which moves by 0.9 ps. The checks print warnings
   only: Eta0 negative in short nfet_01v8 bins at ff and ss (at ff the L 0.15 um devices of W
   0.42, 0.84 and 3.36 um), and at ss A2 above 1, which the model sets to 1. XSOFT (W 10 um, nf 4)
   passes at ff, 125 C in both libraries, so the abort the review met was not reproduced here.
84. **The new gate logic kicked thin nodes above VCCD at ff_hot** (converter_guard sim at ff_hot:
   thin_max_start_v 2.0527 V at xdac.xsbn, against 1.9985 V before; sar_dac deck at 10 ps steps:
   sense_b 2.058 V, gate_pb 2.040 V, renb 2.008 V, pg7 2.006 V at VCCD 1.98 V). Cause: gate_n falls
   from VDDA in 0.3 ns, sense followed in 0.1 ns, and each fast edge kicked the next inverter's
   output past the rail through its gate-drain capacitance. Fix: 34 fF MIM units on sense, ren,
   late_a and late_b, gate_p's driver at minimum width, and gate_pc, a copy of gate_p for ren's
   transmission gate: with the minimum driver, ren's charge had dipped gate_p through VCCD/2 just
   as the bit switches closed (sar_dac sims, gap_rise_ns read -292 ns). At 10 ps steps the new
   logic's highest node is gate_pc at 2.008 V and its lowest late_b at -0.028 V, next to the
   cell's older nodes (st 1.994 V, ng6 2.003 V). converter_guard sim at ff_hot: thin_max_start_v
   2.0097 V (xdac.xsbp) and thin_max_reset_v 2.0086 V (xdac.xpt7n), against 1.9985 and 2.0201 V
   before; both rows stay pending (item 46).
85. **converter_codes cost about 48 core-minutes in CI and converter_edges 19** (aim: about 15 for
   codes, under 6 minutes an edges run). The codes deck of tt sample 1, rerun by hand two at a
   time on the shared machine, took 59 s at the 0.2 us step limit, 42 s at 1 us, 36 s at 2 us and
   35 s at 5 us; with KLU it ran over 150 s and was stopped, with the gear method 46 s, and with
   device bypass 31 s but the sampled VTEMP moved by 0.2 mV, so neither is used. The step count
   sets the floor: 85 % of its 11,600 time points are steps under 10 ns at the logic's edges, 70 to
   100 a trial edge, about 175 a SAMPLE edge and 20 an idle CLK edge, which no step limit removes.
   The pre-roll before the first sample holds about 500 of them (4 %) and stays; the saved vectors
   are already the figures' own. Fix: a 2 us step limit for codes and 1 us for edges. Against
   0.2 us, the codes and the sampled VTEMP are equal at tt sample 1 and at ff_hot sample 7, where
   code 216 reads 217 either way, and the residues within 0.12 mV. The edges' bisection ends
   within 0.031 LSB of an edge, where the decision is at the integrator's mercy: at tt, 1 us gives
   the same worst edge (0.2968 LSB) and moves edge 127 by one bisection step, and 2 us moves edge
   224 by one step as well (0.328 LSB).
   converter_codes now takes 37 / 36 / 40 s a run at ss_cold / tt / ff_hot (means of 20 runs, two
   at a time), about 0.62 of before, so about 30 core-minutes for CI's 60 runs: the aim of 15 is
   not met. converter_edges takes 307 / 298 / 294 s a run at tt / ss_cold / ff_hot.
86. **converter_code_accuracy is met at every corner** (item 57). converter_codes sims with 20
   samples: ss_cold 1 LSB (sample 12, code 216 read as 217 with VTEMP sampled at 1.3543 V), tt
   1 LSB (sample 12, the same code), ff_hot 1 LSB (samples 8 and 12, the same code), every other
   run exact; ss_cold with --seed 7, 0 LSB in all 20. Each seed now draws another part than
   before, since sar_dac's devices changed; the cell as first built met the row too, with 0 / 1 /
   1 LSB at ss_cold / tt / ff_hot over 60 runs and 0 LSB with seed 7. The ones at code 216 come
   from VTEMP in the top third of the code while the converter's upper edges sit 0.23 to 0.30 LSB
   low (converter_edges sim at tt, edges 192 and 224). The pending row goes.

87. **The guard bench read the integrator's ringing as overstress** (converter_guard sim at
   ff_hot; its deck rerun by hand with every node saved, against a rerun with 10 ps steps in six
   windows of 100 ns around the peaks). Causes: under the trapezoidal rule a node held by a
   conducting device rang 4-9 mV from step to step for tens of us after an edge (bb0 at 1.9845 V
   and late_c at -0.009 V through the 1 kS/s idle), and the default charge tolerance of 10 fC let
   the edges of nodes of a few fF pass with large local error. The bench read 2.0096 / 2.0312 /
   2.0312 V (start, reset, whole run) where 10 ps steps read 2.0118 / 2.0192 / 2.0223 V. Fix: the
   guard integrates with gear, a charge tolerance of 1e-17 C and a 0.2 us step limit. It then
   reads 2.0113 / 2.0191 / 2.0223 V, and at a 0.1 us limit 2.0113 / 2.0190 / 2.0223 V. A run takes
   87-99 s, against 46-51 s, so the guard's six runs in CI (three corners, each also at 125 C)
   cost about 9 core-minutes instead of 5. The peaks in the six windows stay at 10 ps steps, so
   they are real. At ff_hot, in order of size:
   - bot4 falls to -42 mV as the trial of bit 3 grounds bot3 in 2 ns and TOP drops 0.1 V;
     bot4's 0.42 um ground switch cannot hold it (XRP4, XGN4, XSP4, 2.022 V). At every other
     trial sar_comp's clock kicks TOP down by 45 mV in a few ns and the grounded plates follow
     by 6-8 mV (1.986-1.988 V).
   - ng3 and ng4 at 2.019 V as SAMPLE rises on the reset (XND4, XGN4), 2.012 V on the other
     rises: renb's 0.3 ns rise through XNTP and XND.
   - sense at -32 mV as gate_n falls at each SAMPLE fall (XSBP, 2.012 V).
   - late_a and late_b 24-27 mV past the rails as the margin stage switches (XMLP, 2.008-2.011 V).
   - pg7 at -11 mV, ren at 1.990 V, renb at -4 mV in the trials (1.984-1.996 V).

88. **First attempt on the guard's events: a thick inverter for sense_b, renb slow on both edges**
   (converter_guard sim at ff_hot). XSBP and XSBN became nfet/pfet_g5v0d10v5, and renb's inverter
   0.42/1 um devices with 34 fF. sense's dip and the ng kick at SAMPLE's rise left the count, but
   the weak NMOS let the trials' bit-switch edges kick renb to -22 mV (XSR1P, 2.0016 V). Figures
   2.0076 / 2.0100 / 2.0220 V (start at XMLP, reset at XMLP, whole run at XSP4).

89. **Second attempt: the margin stage thick, renb's NMOS strong again** (converter_guard sim at
   ff_hot). With XMDP, XMDN, XMLP and XMLN thick, late_b was held low by a weak thick NMOS, and
   ren's fall as SAMPLE rose kicked it to -72 mV under XRTP's gate (2.0517 V); sense_b, now driven
   by thick devices, rose to 2.0022 V. Figures 2.0022 / 2.0514 / 2.0529 V. The margin stage went
   back to thin devices.

90. **Open: thin devices of sar_dac above 1.98 V at ff_hot, third attempt** (rows
   converter_thin_at_start, converter_thin_in_reset and converter_thin_whole_run; item 46).
   The cell keeps item 88's thick sense_b inverter and renb's slow rise (0.42/1 um PMOS into
   34 fF) with its 0.84 um NMOS. converter_guard sims: ff_hot 2.0076 / 2.0103 / 2.0223 V (start
   at XMLP, reset at XMLP, whole run at XRP4 at 1347.79 us), against 2.0113 / 2.0191 / 2.0223 V
   before on the same bench; tt 1.8377 / 1.8333 / 1.8536 V and ss_cold 1.7136 / 1.6653 /
   1.7431 V pass. What remains cannot reach 1.98 V by edge rates and capacitors: with VCCD itself
   at 1.98 V the row admits no excursion past either rail, and the bottom plates follow every fast
   step of TOP, from sar_comp's clock and from the trials, below ground under thin gates held at
   VCCD. The way left is the one of sar_comp (item 63): the bit switches (XSP, XRP, XGN) in thick
   oxide, so that the bottom plates meet no thin gate, and the bit-switch and ren drivers on a rail
   below VCCD; the reference PMOS must then be sized again against the comparator's kick
   (converter_edges). On this cell a 0.1 us step limit reads 2.0076 / 2.0102 / 2.0223 V, and TOP's
   three minima are unchanged. The sar_dac rows stay met at every corner (gap_rise_ns -2.04 /
   -2.92 / -1.64 ns at tt / ss_cold / ff_hot, against -1.95 / -2.76 / -1.59 ns), and so do
   converter_codes with three samples at tt and ff_hot (0 LSB) and startup at ff_hot.

## CI within its budget

One run of each costly bench at tt (signoff sims, several at once on 8 cores), times the runs that
CI makes, put the sign-off at about 250 core-minutes: converter_codes 47, trim 44, chain 34,
product_trim 34, converter_edges 18, power 13, guard 9, sar_comp 7 and the other decks 28. The
items below made the benches cheaper, or found no saving.

91. **The trim bench solved the trimmed TRIM at 25 C twice** (trim sims at tt, ss_cold and ff_hot,
   two seeds each, and the nominal runs: 9 of 9 runs). Cause: the deck reused only the last TRIM
   searched. The trim always chooses one of the two codes that enclose the edge, and the walk
   ends on the lower one when it walks down. Fix: the search keeps VTEMP at both enclosing codes,
   and after_25 is read from them. That gives 7 operating points in place of 8 a sample run, and
   11 in place of 12 at a nominal corner (10 in place of 11 at tt). The printed figures and every
   r_ line of the nine logs are unchanged. A tt sample 1 deck rerun by hand took 19.7 s of
   processor time in place of 29.9 s (load average about 2).

92. **tempco solved RSEL 4 at 25 C twice** (tempco sims at tt and ff_hot). Cause: the deck ran an
   operating point at 25 C that the temperature sweep already holds as its point 13, and each
   sweep point is solved from a cold start like any operating point. Fix: v4 and VCCD are read from
   the sweep. tempco.txt is byte-identical and every printed figure is unchanged. The tt deck rerun
   by hand took 86.6 s in place of 96.2 s (load average 3 to 4).

93. **Every warm point of a DC sweep falls back to a cold solve** (scratch decks from the trim
   bench's tt sample 1 deck). A `dc` step of VDDA as small as 10 uV still costs about 1,400 Newton
   iterations. The fallback happens with KLU and with Sparse, with itl2 from 20 to 3,000, with
   bypass=0 and with any pivrel or pivtol tried. The trouble is the first point solved by gmin
   stepping. When that first point is solved by plain Newton from nodesets taken from the exact
   solution, the warm points converge in about 7 iterations each. A DC sweep of a TRIM pin
   across a level shifter's flip then still falls back to cold solves at 8 of 19 points. Item 59's
   reading that the latches cause the gmin steps is therefore incomplete: without nodesets, every
   warm point fails.

94. **A warm start lands up to 0.46 mV off at the default reltol** (the same scratch decks).
   Starting from nodesets at 25 C, the operating point at 27 C came out at 0.668048 V where the cold
   solve gives 0.668485 V. A warm `dc temp` from 25 to 125 C in steps of 5 C cost 206 iterations in
   place of about 21,600, but its points were as much as 457 uV off the cold ones. The high-gain
   loops let Newton's step pass reltol = 1e-3 before VTEMP is settled. With reltol 1e-5 the warm
   points were within 6.7 uV, and with 1e-6 within 1.14 uV, at 223 iterations. Cold operating
   points agree to 1e-10 V across every gmin setting tried. A warm start is only safe with a
   tighter reltol, checked against cold solves at every corner, and in one deck it needs nodesets,
   which only a second ngspice run can supply.

95. **Other fallbacks give wrong operating points** (the same scratch decks). optran alone gave
   0.66687 V against 0.66848 V. gminsteps=0 with source stepping gave one sweep point at
   0.59487 V, the false state of item 50. Spice3 gmin stepping (gminsteps=10) failed at all three
   points and finished 49 nV off. The front end's operating points stay on dynamic gmin stepping.

96. **stuck: the alive runs are settled at 99 us, and the control run drifts** (stuck sims at tt and
   ff_hot, the waveforms kept in a scratch copy). In the alive runs, VREF5 at 99 us equals its
   199 us value to 1 uV and I/4 matches within 0.05 %. In the control run, VREF5 creeps from 3.2 to
   6.4 mV (tt) and from 8.1 to 15.5 mV (ff_hot) between 99 and 199 us. Ending the three alive runs at
   100 us would save about a third of the bench, but it moves the printed ib figure by up to 0.05 %.
   The bench keeps 200 us for every run.

97. **A change of TRIM cannot start warm** (scratch decks from the trim bench's tt sample 1 deck).
   The 25 C operating point at TRIM 31 was solved from nodesets taken from the exact TRIM 32
   solution, plain Newton first and reltol 1e-6. It fell back to gmin stepping (1,620 iterations)
   with every node set, with the level shifters and TRIM pins left free, and with the level
   shifters' nodes set to the states of code 31. The nodes of the trim DAC's switched units still
   carry code 32's values. The search points therefore stay cold. The result after the fallback
   was right: 0.650993 V, as in the cold search.

98. **A warm `dc temp` fails below about -10 C** (the same scratch decks, TRIM 32 from exact
   nodesets, reltol 1e-6). From 25 up to 125 C in 5 C steps all 21 points converge warm, in 223
   iterations. From 25 down to -40 C the points from -15 C on fall back to gmin stepping, one after
   another (6 fallbacks, about 10,000 iterations), and itl2 = 400 does not help. The values stay
   right: -40 C gives 0.208473 V, as the cold point does. Two more traps were seen. First, a
   second sweep in the same circuit starts from the last solution and not from the nodesets, so
   it fails after a sweep that ended at 125 C. Second, the fixture's noopiter returns after each
   analysis, so each sweep needs its own `optran 1 1 1 100n 10u 0`. A circuit loaded a second time
   with `source` in the same ngspice run draws the same mismatch (VTEMP equal to 11 digits), and
   costs about 2 to 4 s a load.

99. **The two-run warm trim bench was dropped** (trim sim at tt with --samples 2, the two-run
   deck). Each chosen TRIM needs its own circuit with its own nodesets, because of item 97, and
   the -40 C end still costs cold solves, because of item 98. The three tt runs took 410 s of
   processor time (load average about 3), where the 7-point deck takes 19.7 s for tt sample 1.
   With the -40 C points left cold, a warm route to 125 C alone would save two cold points in a
   sample run. The extra ngspice start and circuit loads would cost about as much.
   benches/trim.py stays at the 7-point deck of item 91.

100. **converter_codes' time points follow the logic's edges** (codes deck of tt sample 1, rerun by
   hand with every logic node saved: 11,941 accepted and 3,142 rejected points, 43 s). Grouped by
   the edge that each point follows, they are listed below.

   | what the points follow | clusters | points each | points | share |
   |---|---|---|---|---|
   | CLK falling, CMP_CLK rising (a decision) | 40 | 105 | 4,193 | 35 % |
   | CLK rising, CMP_CLK falling, B moving | 40 | 80-110 | 3,234 | 27 % |
   | SAMPLE rising, with EOC and D | 6 | 220 | 1,343 | 11 % |
   | SAMPLE falling | 5 | 200 | 997 | 8 % |
   | idle CLK edges | 50 | 31 | 1,636 | 14 % |
   | START edges | 10 | 22 | 221 | 2 % |

   After every edge the step restarts near 0.01-0.1 ns and doubles up to the limit, about 18
   points a restart that no tolerance sets: trtol 20 and itl4 30 left the count unchanged to the
   point. The pre-roll and the tail together hold under 8 %, so nothing that keeps the five
   conversions and their CLK can halve the run.
101. **Smooth CLK edges break the co-simulation** (codes deck, tt sample 1, by hand). A CLK written
   as a B-source with raised-cosine edges, to set no breakpoints, made ngspice reject time points
   after d_cosim had run at them: "Error: time reversal in Icarus Shim VPI", 23 times. Logic inputs
   keep their PWL and PULSE sources.
102. **converter_codes drives CLK without the pin's RC** (codes deck of tt sample 1, by hand, and
   converter_codes sims at tt, ss_cold and ff_hot with 2 samples). CLK feeds only sar_ctrl's ideal
   input bridge, and the pin model's 40 ps time constant cost points at every CLK edge while it
   moved the crossings by 28 ps. Driven from its 5 ns source the deck took 11,264 points and 39.2 s
   against 11,941 and 43.0 s. Every code is equal and the sampled VTEMP within 0.010 mV. residue_mv
   moves by up to 0.19 mV (ff_hot sample 1), since it reads TOP at one time point where it rings by
   some 0.3 mV (item 70). Edges and guard keep the pin model.
103. **The residue before a decision does not locate a code edge** (converter_edges at ff_hot, the
   first and last bisection decks rerun by hand with TOP, VCMS and sar_comp's nodes saved). TOP -
   VCMS averaged over 3 us before the deciding CMP_CLK rise gives the array's level to 0.1 mV, but
   sar_comp's clock kicks TOP down by 2 to 17 mV and the plates recover while the pair integrates,
   so the flip lies -0.05 to 1.40 mV from zero residue, up to 0.30 LSB. A secant through the latch's
   differential voltage missed by 0.01 to 0.05 LSB. The edges bench keeps its bisection.
104. **converter_edges bisects k +- 0.5 LSB in five steps** (converter_edges sims at tt, ss_cold and
   ff_hot). Seven transients over k +- 2 LSB reached a bracket of 1/32 LSB; the row's bound is
   0.5 LSB, so five transients over k +- 0.5 LSB reach the same bracket. An end of the window that
   no conversion confirms moves out by 1 LSB with five more transients, so an edge beyond it is
   still found. At tt every edge equals the seven-step figure within 0.001 LSB; a run takes 238 to
   254 s against about 363 s.
105. **At 1 us steps an input within a few hundredths of an LSB of an edge is decided by the
   integrator** (converter_edges at ff_hot, decks rerun by hand). The same inputs decided edge 224
   as 223 in the seven-step run and as 224 in the five-step run, 10 uV apart; at a 0.2 us limit
   both decide 223 and both searches agree within 0.0016 LSB on all six edges. The 1 us limit of
   item 85 thus leaves up to 0.09 LSB of numerical error near an edge: the five-step run reads edge
   224 at -0.391 LSB against -0.299, inside the row's 0.5 LSB. The bench keeps 1 us, since 0.2 us
   costs as much as the old search.
106. **sar_comp's current run spent 60 % of the bench on idle** (sar_comp sim at tt, 2 samples).
   The 1 ms run at 10 ns steps held 100,000 of the bench's 104,000 points, most after the last
   decision. Fix: the run stops at 400 us, by when the current is within 0.5 nA of its idle level,
   and the idle rest of the millisecond is taken at the current of 5-15 us, before the first
   decision. iavg_ua moves from 0.043596 to 0.043543 uA, every other figure is equal, and the
   plain run takes 13.0 s against 29.7 s.
107. **The chain's 0.5 us step limit set a third of its time points** (chain deck at tt, 25 C,
   rerun by hand with `rusage all`: 15,585 accepted and 3,217 rejected points). Fix: steps up to
   2 us, the first START at 60 us in place of 150 us, and the stop at 2.5 ms, 23 us after the third
   EOC falls; VREF5 and the core current are read at 2.49 ms. The deck then takes 11,832 and 3,088
   points and 180 s against 203 s beside it. The codes are equal at tt (-40, 25 and 125 C), ff_hot
   and ss_cold (125 C), and the sampled VTEMP moves by 2 uV at most (chain sims before and after).
   A larger itl4 changes nothing: the rejections are the truncation error's.
108. **Where the chain's points go after that** (the same deck, time vector written out). A
   conversion holds about 2,640 points, about 110 at each CLK edge where the bits and the
   comparator switch, two thirds of the run. An idle CLK period holds 62: at each corner of the
   CLK pin's 5 ns ramp the step restarts at about 20 ps and doubles 17 times to 2 us.
109. **Processor time under load differs by a fifth** (the chain deck of item 107 at 2 us: 141 s
   and 172 s for runs of identical points and iterations, with other jobs on the machine). Costs
   are compared on decks run side by side, or by iterations.
110. **The product trim and the power bench had the same 0.5 us limit** (product_trim sims at tt,
   two seeds, and power sims at tt, before and after). Fix: steps up to 2 us in both, and the power
   bench's first START at 30 us, one CLK period earlier at the same phase. The product trim keeps
   its TRIM (31 and 34), codes and err_c (0.687503 and 0.77956 C), its VTEMPs within 1.0 uV, at 281 s
   a run against about 340 s. The power bench reads idd_ua 42.0624 against 42.0623 uA, in 7,161
   points and 677 s against 8,714 and 726 s; the routed gates' CLK edges at reltol 1e-4 hold what
   is left.
111. **model_converter at ss_cold, -40 C took 22 minutes** (`make model-params`: the run was
   stopped at its 20-minute limit; its deck rerun by hand alone took 22.5 minutes and gave its
   figures). The bench runs outside CI, for `make model-params` alone; its limit is 40 minutes.
   The three parameter files and the model's records were then regenerated on the final cells
   (review table, R22): `make model-test` passes on every corner's file.
112. **Open: one model_converter run stopped on "Timestep too small"** (`make model-parts`:
   model_converter at tt, 25 C, sample 4 of its ten, KLU and Gear, at 488.29 us on sar_dac's node
   shift_c, the sampling gates' level shifter). The other nine samples ran. Not traced yet; the
   record "Siatherm model: error after a one-point trim over model parts" was therefore not
   regenerated and still comes from the older tt parameters. The CI benches of the converter run
   the trapezoidal rule without KLU and met every run in the last full run.

## Measured again: the thin rows, the crossings, the START rate

113. **Open: conversions of inputs below 0.8 V put more than 1.98 V across thin devices of sar_dac
   at every corner** (converter_guard sims at tt, ss_cold and ff_hot on a scratch copy of the bench
   whose input is 0.70 V in place of 1.41 V, all else as committed). Over the whole run the guard
   reads 2.297 V at tt, 2.200 V at ss_cold and 2.350 V at ff_hot, each at xdac.xsp6 at edge 3 of a
   conversion, where the trial of bit 7 ends and 0.70 V drops bit 7 (218.64 us, the first
   conversion, at tt; 1805.56 us, the third, at ss_cold and ff_hot). Its runs at 125 C read 2.217 V
   at tt and 2.048 V at ss_cold. TOP falls to 0.047, 0.002 and 0.083 V. The windows at the trials'
   start and in the reset stay under 1.86 V at tt and ss_cold and read 2.0078 and 2.0102 V at
   ff_hot, as at 1.41 V. Cause, read in the tt deck rerun by hand to 221 us with the plates saved:
   bot7 falls from 1.44 to 0.16 V in 2.5 ns through its ground switch while bot6, whose reference
   PMOS has just turned on, is meant to rise. TOP falls from 0.85 to 0.05 V, and bot6 is dragged to
   -0.50 V and bot4 to -0.27 V under gate_p at VCCD: 2.299 V across XSP6. bot6 then takes 28 ns to
   rise through its reference PMOS, so a falling plate is ten times faster than a rising one. The
   guard at 1.41 V keeps bits 7 and 6 in every conversion and never sees it. Not mended: the bit
   switches need slower, break-before- make edges or thick oxide (item 90); rows
   converter_thin_whole_run, converter_thin_at_start and converter_thin_in_reset stay in
   signoff/pending.

114. **Open: at the crossings of R's corner against the devices', the part lies beyond TRIM's
   reach** (tempco, trim and product_trim sims on signoff/crossings.toml at ff_high_res and
   ss_low_res, RSEL 4; trim with its nominal run and 20 seeds, product_trim with 2 seeds). tempco
   repeats item 45: at ff_high_res VTEMP reaches 1.5358 V, VREF5 drifts 260.95 ppm/C and the core
   current is 2.89 uA at 25 C, under the alive window's 3 uA; at ss_low_res VTEMP falls to 0.0656 V
   and VREF5 drifts 321.2 ppm/C. The trim bench's nominal run at ff_high_res reads VTEMP(25 C)
   0.7984 V, 21.3 C warm, and still 0.6863 V at TRIM 0, 10.4 steps (5.2 C) above the nominal 25 C
   code edge at 0.65 V; at ss_low_res it reads 0.4915 V, 23.0 C cold, and 0.5998 V at TRIM 63, 14.4
   steps (7.3 C) under the edge. The search stops with "the code edge is outside TRIM 0..63" in
   every run at both, so every trim row fails there, and the error after the best TRIM is at least
   5.2 and 7.3 C at 25 C alone. The product trim stops the same way on the macro's codes: code 110
   at TRIM 0 at ff_high_res and code 96 at TRIM 63 at ss_low_res, against the edge of code 104, in
   both seeds. Cause: R's corner moves the core current off M1's ZTC and shifts VTEMP by more than
   TRIM's 63 steps of about 0.5 C can take back. Not mended: RSEL re-centres R (item 45), but the
   trim does not set it. The rows stand in signoff/pending.

115. **A START every 14 CLK races busy's fall** (sar_ctrl's RTL in Icarus, a scratch testbench with
   a 20 ns START every 13, 14 and 15 CLK at six phases of CLK, six STARTs each). sar_ctrl holds the
   START capture flop clear while busy, and busy falls at edge 11. For a START caught just after a
   CLK rising edge, edge 11 comes 14 CLK after it, so the next START at 14 CLK rises as busy falls.
   The RTL's flops switch at the edge itself, so there every START at 14 and 15 CLK converted, from
   0.4 ns after the edge on, and at 13 CLK three of six. In gates busy falls a clock-to-output delay
   after the edge, and a START near it is lost; a host clocked by CLK launches START there. The same
   scratch testbench on the routed netlist with the kit's cell models at 0.1 ns a cell (as `make
   flow-test` runs it) converted 3 of 6 at 14 CLK for a START 1 ps before, 1 ps after and 50 ps
   after a CLK rising edge, and 6 of 6 from 0.4 ns after it; at 15 CLK every phase converted 6 of 6.
   Its trace at 14 CLK: START rises at 1144409.176 ns, busy falls 0.1 ns later, and the capture
   flop's clear is still low, so capture stays 0; at 15 CLK busy has fallen a whole CLK before START
   rises. Fix: the datasheet gives 15 CLK, 2.18 kS/s, as the highest rate, and sar_ctrl's testbench
   gains a rate case, five STARTs every 15 CLK at 1 ps after CLK rising, at mid period and 1 ps
   before CLK rising, each of which must convert (`make rtl-test` and `make flow-test`: 156 cases
   pass; the same case with 13 CLK fails in the RTL).

116. **Open: a reset 30 ns before a CLK rise pulls TOP below ground at tt and ss_cold**
   (converter_guard sims on scratch copies of the bench with only the reset moved within the trial
   of bit 0: 12.599017 CLK after the second START, 30 ns before the CLK rise that ends the trial, at
   tt, ss_cold and ff_hot; 12.05 and 11.65 CLK at tt). At 30 ns before the rise the reset window
   reads TOP at -0.355 V and 2.190 V across a thin device at tt (-0.375 V and 2.426 V at 125 C), and
   -0.366 V and 2.260 V at ss_cold at xdac.xrp4 (-0.384 V and 2.252 V at 125 C); ff_hot is unchanged
   at 2.0103 V. At 12.05 and 11.65 CLK, tt reads 1.854 V and TOP 0.345 V, near the committed 12.3
   CLK's 1.853 V and 0.360 V in the README's full run. Cause, read in the tt deck rerun by hand to
   1440.2 us: RST_N falls at 1439.2995 us and SAMPLE rises 7 ns later, but sar_dac's ren, which
   holds the bit switches on, falls only 33 ns after SAMPLE. The CLK rise at 1439.3287 us clears B
   at 1439.3358 us, 3.7 ns before ren falls, so the plates of code 0xE3 drop under a TOP held only
   through the top-plate switch: TOP reaches -0.355 V and bot4 -0.409 V. The guard lands its one
   reset at a phase that misses this, so the rows converter_top_in_reset and converter_thin_in_reset
   read it as met at tt and ss_cold. Not mended: sar_ctrl would clear B only once SAMPLE has been
   high at an earlier CLK edge, and the guard would sweep its reset's phase.
