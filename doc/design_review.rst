=======================
Siatherm review table
=======================

1. Scope
========

This table answers each finding of the project's design reviews: R1 to R9 from the review of the
architecture, C1 to C3 from the second review of the architecture, R10 to R13 from the review of the
first cut, and R14 to R18 from the review of the built macro. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that shows it. "Full run" is ``signoff run signoff/siatherm.toml`` as CI runs it (the
run named in the README's results); a "sim" is ``signoff sim signoff/siatherm.toml BENCH --corner C``.
Severity is high where a limit or the device's safety was at stake, medium where a budget was.

2. Findings
===========

The findings and their answers follow.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - finding
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R1
     - Offset before trim beyond the trim's 16 C: VX taken from VREF5 carried R's corner into VTEMP.
     - high
     - VX from vref_div, a ratio of like resistors off VREFADC.
     - tempco prints vtemp25_v at every corner; trim prints err_before_c over 20 seeds (full run).
   * - R2
     - Nonlinearity estimated at 2.3-6.9 C.
     - high
     - Flat VX; the sense diode alone sets the curve.
     - tempco's inl_c at every corner against 1.5 C (full run).
   * - R3
     - ZTC drift 155-270 ppm/C when M1 is sized at a fixed current.
     - high
     - The ZTC sweep solves the closed loop with the kit's R(T) at each corner.
     - tempco's vref5_drift_ppm_c at every corner (full run); the sweep's table, "ZTC sweep of the
       Siatherm core".
   * - R4
     - Trim through the 8-bit code loses up to 1 C; the trim step drifted with temperature.
     - high
     - The trim bench searches the code edge on VTEMP; trim_dac's unit is VH over thirty Rf units,
       so a step is a ZTC voltage times ratios of like devices; comparator offset sigma held to
       0.5 mV.
     - trim's err_c over 20 seeds, step_drift_pct (row trim_step_drift, 1 %), sar_comp's offset
       over 20 seeds (full run).
   * - R5
     - VTEMP above 1.8 V on the thin sampling gate.
     - high
     - sar_limiter, cut off while VCCD is off.
     - startup's max_thin_side_v and limiter's vout_max_thin_v against 1.98 V (full run). Open:
       thin_over_vccd_v while VCCD ramps (pending).
   * - R6
     - Benches blind to a dead core.
     - high
     - Every bench that judges VTEMP or a code prints alive; startup and stuck force ramps, dips
       and stuck states; a control run stays dead; startup prints VREF5's peak-to-peak.
     - startup, stuck, tempco, supply, chain, power (full run); row startup_ripple, 1 mV.
   * - R7
     - RSEL switches with 0.15-0.18 V of overdrive.
     - medium
     - Switched segments at R's M2 end, W/L 120.
     - rsel prints ron_pct against 0.1 % of R at every corner and leak_pct at 125 C (full run).
   * - R8
     - Top-plate droop at 125 C.
     - medium
     - VCMS sampled behind a switch like the top plate's, on the array's own units.
     - sar_dac's droop_lsb at 125 C (full run).
   * - R9
     - No headroom for a PMOS-input op1 at 3.0 V.
     - high
     - NMOS input pair and wide-swing cascodes.
     - op1_loop prints every headroom at every corner (full run).
   * - C1
     - The code could miss 3 C while the trim row passed.
     - high
     - The trim bench decodes the ideal code after trim; the converter bench converts code centres
       over 20 seeds at every corner.
     - trim's code_err_c (row trim_code_error) and converter_codes' code_error_lsb (row
       converter_code_accuracy, 1 LSB), full run.
   * - C2
     - START asynchronous, no capture or synchroniser.
     - high
     - START captured in a flop clocked by START, passed through two flops on CLK.
     - sar_ctrl's testbench, 0 failures (locked row sar_ctrl_testbench, full run).
   * - C3
     - VREFADC drives the unpowered core rail.
     - high
     - sar_dac's reference passes a thick PMOS that is off while VCCD is off.
     - startup's iref_vccd_off_ua against 5 uA (full run).
   * - R10
     - TOP at -0.36 V as a conversion starts, 2.32 V on the comparator's thin input device.
     - high
     - B takes its trial code a CLK before SAMPLE falls; the ground switches return through a soft
       ground; bits 7-5 switches four times wider.
     - converter_guard prints top_min_start_v (row converter_top_at_start, -0.2 V) and
       thin_max_start_v (row converter_thin_at_start, 1.98 V) at every corner (full run).
   * - R11
     - Reset after a conversion leaves TOP at -0.5 V.
     - high
     - Reset holds SAMPLE high: the top-plate and VCMS switches close and the array tracks.
     - converter_guard's top_min_reset_v and thin_max_reset_v at 125 C (rows
       converter_top_in_reset and converter_thin_in_reset), full run.
   * - R12
     - VCMS unlike the array at the cap corners, 0.55 LSB with the comparator's kick.
     - medium
     - VCMS holds on 256 of the array's own units.
     - converter_edges prints edge_err_lsb, six edges in situ at every corner (row
       converter_edges, 0.5 LSB), full run.
   * - R13
     - VREF5 and VREF18 leave the macro with no load limit.
     - medium
     - A limit of 10 pF, gate loads only, in the pins table ("Siatherm blocks: ports, levels and
       budgets", section 6).
     - op1_loop with 10 pF on both pins and on each alone, in pm_min_deg (locked rows
       loop_phase_margin and loop_phase_margin_tt), full run.
   * - R14
     - The code follows VREFADC at about 0.28 LSB/mV; a reference drifting with temperature adds
       error that no trim at 25 C removes.
     - medium
     - The sensitivity and the reference stability that +-3 C needs are stated in the datasheet's
       electrical characteristics and counted in the error budget ("Siatherm blocks: ports, levels
       and budgets", section 8).
     - vrefadc prints the code's shift for VREFADC 1.6 V +-0.5 % at -40, 25 and 125 C at every
       corner (row vrefadc_sensitivity, 0.35 LSB/mV), full run.
   * - R15
     - At the crossing corners the part lies beyond TRIM's reach.
     - high
     - Not answered: the trim does not set RSEL.
     - tempco and trim on signoff/crossings.toml, run outside CI: at RSEL 4 the search leaves
       TRIM 0..63 at ff_high_res and ss_low_res, and VTEMP's window and VREF5's drift miss there
       ("Siatherm design notes", item 114); the rows stand in signoff/pending.
   * - R16
     - The agreement row compared the chain with a refit of itself; the model shipped tt alone.
     - high
     - model/params-tt.txt, params-ss_cold.txt and params-ff_hot.txt are generated by `make
       model-params` from the benches model_afe and model_converter and committed; the chain reads
       the file of its corner and measures nothing for the model.
     - chain's code_err_lsb at -40, 25 and 125 C at every corner (row chain_agreement), full run. With op3's planted fault the row misses by 12 LSB (sim on a patched copy, "Siatherm
       design notes", item 75).
   * - R17
     - The sampling switches nearly turned off near 1 V at ss, -40 C, VCCD 1.62 V: one ss_cold part
       converted 128 as 133.
     - high
     - Thick nfet_g5v0d10v5 sampling switches whose gate swings to VDDA through sar_dac's own level
       shifter, beside the thin PMOS: under 7.6 kOhm over 0.1-1.5 V with mismatch. sar_ctrl keeps
       SAMPLE high while idle.
     - sar_dac prints sample_shortfall_lsb, plates from 0 V and 1.6 V to 0.1, 0.8, 1.0 and 1.5 V
       at 61 us (row dac_sample_shortfall, 0.25 LSB); converter_codes over 20 seeds at every corner
       (row converter_code_accuracy, 1 LSB), full run.
   * - R18
     - The thin-oxide rows judged windows and missed the worst event; the plates floated at
       SAMPLE's rise; the phases' gap at SAMPLE's fall was 0.3 ns.
     - high
     - sar_comp runs on an internal rail a threshold below VCCD; sar_dac's bit switches open only
       once the sampling gates conduct and close a margin after they are off.
     - converter_guard prints the largest thin-device voltage over the whole run (row
       converter_thin_whole_run, 1.98 V) beside the start and reset windows; sar_dac prints
       gap_fall_ns (row dac_phase_gap, 3 ns), full run. The thin rows stay open at ff_hot after
       three attempts ("Siatherm design notes", items 88 to 90).

