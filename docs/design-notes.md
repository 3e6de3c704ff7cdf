# Siatherm design notes

Each design failure met, with its cause and its fix, newest last within a block. Figures name the
run that made them: `signoff sim signoff/siatherm.toml BENCH --corner C` (a "sim" below), or the
ZTC sweep (`make ztc`, docs/ztc-table.md).

## ZTC sweep and core sizing (ztc_core)

1. **The ZTC voltages lie 0.41 V apart, not 0.54 V.** Cause: at L = 8 um the kit puts the thick
   nfet_g5v0d10v5's ZTC at 1.31 V and the thin nfet_01v8's at 0.88 V (tt; ZTC sweep, section 1);
   the plan's 1.40 and 0.86 V were estimates. Fix: R was sized from the sweep's loop solution,
   not from the plan's levels.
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
   drift at most 155 ppm/C (59 at tt). Still above the plan's 1.0 C budget; the specification's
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
