# Siatherm review table

The project's answer to each finding of the design review of the architecture (Siatherm design
review, "Findings", R1-R9) and to each case of the second review of the plan (issue 4, cases 1-3):
the test or run that answers it, and what that run showed. "Full run" is `signoff run
signoff/siatherm.toml` as CI runs it (the full run of 2026-12-23, 06:54-07:11 UTC; its figures are the README's); a "sim" is `signoff sim signoff/siatherm.toml BENCH
--corner C`. Nothing here was judged by reading alone unless it says so.

| finding | answered by | what the run showed |
|---|---|---|
| R1 offset before trim beyond the trim's +-16 C | vref_div gives VX from VREFADC (no corner move); tempco prints vtemp25_v and the RSEL steps at every corner; trim prints err_before_c over 20 seeds | VTEMP(25 C) at TRIM 32: 0.589 / 0.654 / 0.711 V at ss_cold / tt / ff_hot (tempco, full run): -9 to +8 C from nominal before mismatch. Error before trim over 20 seeds (trim, full run): tt -1.8..+3.0 C at 25 C, ss_cold -11.2..-6.4 C, ff_hot +6.4..+11.2 C: inside the trim's +-16 C (TRIM codes chosen 7..52). VTEMP per RSEL step at 25 C: 5.6-6.6 mV (0.8-0.9 C) at RSEL 0, 3, 5, 7 over the corners |
| R2 nonlinearity 2.3-6.9 C | flat VX; the sense diode alone sets the curve; tempco prints inl_c and the bows of VREF5, VREF18, VSENSE | nonlinearity 1.06 / 1.11 / 1.13 C at ss_cold / tt / ff_hot (full run; limit 1.5, the plan's budget 1.0 is not met). Bows at tt: VSENSE 2.07 mV, VREF5 9.6 mV, VREF18 2.0 mV; VREF5's bow no longer enters VTEMP. VSENSE's bow comes from the loop current's own bow (Siatherm design notes, item 4) |
| R3 ZTC drift 155-270 ppm/C | the ZTC sweep solves the closed loop with the kit's R(T) at five process/res corners ("ZTC sweep of the Siatherm core", sections 2-3); tempco prints vref5_drift_ppm_c | VREF5 box drift 44.9 / 51.6 / 47.8 ppm/C at ss_cold / tt / ff_hot (tempco, full run), inside the stretch 120. The sweep's table gives 48-155 ppm/C over five process/res corners for the chosen size, 155 at tt with high res (not a sign-off corner) |
| R4 trim through the 8-bit code loses up to 1 C | the trim bench searches the code edge on VTEMP (alter in one run) and prints err_c, the error before trim, the code chosen and the step's drift; sar_comp prints its offset over 20 seeds | err_c after trim over 20 seeds: 0.86 / 2.08 / 2.07 C worst at tt / ss_cold / ff_hot (full run; limit 3, stretch 2 missed in 2 of 60 runs). The TRIM step is 3.60 mV (0.51 C) at 25 C but drifts 4.8-7.3 % between -40 and 125 C (step_drift_pct): Rf follows R's temperature coefficient while the core current is held flat, so far-from-mid codes lose up to about 0.9 C at the ends; the plan's 0.3 C for it is not met (Siatherm design notes, item 37). Comparator offset sigma 0.30 mV over 20 seeds (sar_comp, full run) |
| R5 VTEMP above 1.8 V on thin-oxide switches | sar_limiter; startup prints the highest thin-side voltage in both supply orders, and its excess over VCCD | highest thin-side voltage 1.64 V (startup, ss_cold) and 1.98 V with the input at 3.6 V and VCCD 1.98 V (limiter, ff_hot): inside the 1.98 V of the highest VCCD. Not met: for about a microsecond while VCCD ramps in 1 us with VDDA on, the thin side stands 0.51-0.80 V above VCCD (thin_over_vccd_v, pending) |
| R6 benches blind to a dead core | tempco, supply, chain, power and trim print alive; startup covers ramps, orders and a dip; stuck forces stuck states by .ic at RSEL 0, 4, 7 with a control run that stays dead | alive = 1 in tempco, trim (60 runs), chain (9 runs) and power, and in supply at 3.0 and 3.6 V (signoff sim supply at ss_cold; every corner in CI's run); the core starts after 1 us and 10 ms ramps, both supply orders and the dip, and leaves the .ic stuck state at RSEL 0, 4, 7, at every corner; with the start-up held off it stays dead (VREF5 0.014 V at tt). Two stuck states were found and fixed on the way (Siatherm design notes, items 11-12) |
| R7 RSEL switches with 0.15-0.18 V overdrive | the switched segments sit at R's M2 end (about 0.85 V): 2.1 V of gate drive at 3.0 V; W/L 120 each; tempco prints the VTEMP step per RSEL code at RSEL 0, 3, 5, 7 | RSEL steps of VTEMP at 25 C are even: 5.6-6.6 mV a code at RSEL 0, 3, 5, 7 over the corners (tempco, full run). Not yet shown: no bench prints the switch's Ron at ss, -40 C, 3.0 V against 0.1 % of R, nor its leakage at 125 C (pending, rsel-switch-ron) |
| R8 top-plate droop at 125 C | VCMS is VCM sampled behind a switch like the top plate's, on a like capacitance; sar_dac prints droop_lsb at 125 C | droop 0.013-0.030 LSB at 125 C (sar_dac, full run; budget 0.2) |
| R9 no headroom for a PMOS-input op1 at 3.0 V | op1 has an NMOS input pair and wide-swing cascodes; op1_loop prints op1's tail, folding and mirror headroom and the core mirror's at every corner | at ss_cold (3.0 V, -40 C): op1's tail Vds 0.30 V, folding sources' Vsd 0.31 V, NMOS mirror Vds 0.19 V, the core mirror's Vsd 0.16 V (op1_loop, full run); op1 gain 77 dB there, phase margin 69.9 deg. The core mirror's 0.16 V is near its saturation voltage at -40 C: the least margin in the core |
| issue 4, case 1: the code misses +-3 C while the trim row passes | the trim bench also prints code_err_c: the ideal converter's code after trim, decoded at the code's centre through the nominal transfer, at -40, 25 and 125 C; a project row holds it to 3 C over 20 seeds at every corner. Not yet judged: the real converter's own error (chain's ideal_err_lsb covers it at nominal devices only) | code_err_c 1.08 / 1.95 / 2.38 C worst at tt / ss_cold / ff_hot over 20 seeds (full run; row trim_code_error, bound 3). VTEMP's own share (err_c) is up to 2.08 C, so the plan's 2.1 C for VTEMP is just met. Still open: the real converter's error over mismatch (pending, converter-code-accuracy) |
| issue 4, case 2: START asynchronous, no capture or synchroniser | sar_ctrl captures START's rising edge in a flop clocked by START, passes it through two flops on CLK, then clears it; edges during a conversion are ignored. Its testbench sends a 1 us START at 64 CLK phases, a 20 ns one, START during each phase of a conversion, and resets | sar_ctrl's testbench: 152 cases, 0 failures (full run, row sar_ctrl_testbench); the co-simulation converts three known inputs exactly (sar_cosim). Fixed |
| issue 4, case 3: VREFADC drives the unpowered core rail | sar_dac feeds its reference through a thick PMOS gated by an inverter on VREFADC whose input is VCCD, off while VCCD is off; startup (VDDA and VREFADC first, VCCD 200 us later) prints VREFADC's current while VCCD is off, and a project row holds it to 5 uA | VREFADC draws 3.75-4.52 uA while VCCD is off (startup, full run), which is the divider's own current; the array's part is under 0.001 uA (sar_dac's iref_vccd_off_ua). Fixed |

Issue 4 asked for its cases in a review document of its own; they are entered here, in the
project's one review table, in the project's words.
