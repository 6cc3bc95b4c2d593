Design review
=============

The plan was reviewed before design work, and again when its architecture changed. Each reviewer
read only the specification and the plan, worked concrete cases at the worst corner, and reported
the faults that could be shown. The table keeps each failing case, its severity, the fix made to the
design or the reason for none, and the test or run that covers it. R1 to R10 come from the first
review of the plan. S1 to S3 come from a second reading of the plan. V1 to V5 come from the review
of the changed plan (the READY filter, the pass sized for slow and hot, and the static-error floor
at every corner). C1 to C3 are repairs found by a review of the first cut as built,
on the schematic. C4 to C6, M1, M2 and K1 come from the review of the drawn core, M3 from the model's bench, and N1, N3
to N5 from the review of the plan after the specification. B1 to B4 come from the review of the
current-buffer plan (doc/compensation.md), whose reviewer read only the specification, the plan
and its circuits, and simulated them in benches of its own. W1 to W4 come from the review of
the soft start that C3 added to the error amplifier. Its reviewer read only the specification and
the changed plan, and simulated the amplifier in a bench of its own. L1 was found by the
sequencer's testbench, whose reference model was written from the plan's description of the
sequencer. T1 and T2 come from runs of the macro with the sequencer: the wake-up over mismatch,
and power-down with the routed sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With the pass clamped, an ideal load current can only flow backwards through the divider and
       drives VOUT hundreds of volts negative before enable.
     - Blocks the transient rows
     - The bench load (``tb_load`` in ``bench/tb.inc``) scales its current by min(1, V/0.3), and every
       transient bench prints ``vout_before_en``.
     - reg, step, iq, dropout, wakeup, hold (``vout_before_en``)
   * - R2
     - A pass sized for 50 ohm carries only 1.5 mA at Vsd = Vov = 0.15 V at ss_cold.
     - Blocks dropout
     - The pass is sized by current: 400 um at L = 0.15 um needs Vsg of 0.64 V for 2 mA at Vsd
       0.15 V and VDD 1.04 V at ss_cold, so GATE may sit at 0.40 V. Its leakage is about 1.3 uA at
       ff_hot.
     - dropout at ss_cold, pd at ff_hot
   * - R3
     - Clocked synchronisers cost about 6 uA at ff_hot, and a sequencer in d_cosim draws nothing in
       the power-down bench.
     - Blocks ipd
     - One kit clock gate (sg13g2_lgcp_1) in front of every flop, enabled by en or a state other
       than OFF. The pd bench runs the routed sequencer's netlist at transistor level with the
       clock running.
     - pd at ff_hot
   * - R4
     - Driving FB_EA from an ideal source leaves the pole of the divider's tap resistance and the
       amplifier's input capacitance out of the measured loop.
     - The pm row measures another loop
     - Tian's double injection at the feedback net of ``kreslo_core``, with the divider and the
       amplifier's input loading each other.
     - loop at every corner and both loads
   * - R5
     - With VOUT near 0.879 V at ss_cold, power-good has 5 mV of overdrive against about 6 mV of
       combined sigma, and many parts never raise READY.
     - Product failure
     - The static error is held to 10 mV below 0.900 V, and PG is judged in every mismatch sample.
     - pg_mc and vout_floor
   * - R6
     - The 5T's systematic offset, (V_GATE - V_DIODE)/A, is 15 to 24 mV with a short-L pair.
     - Costs the vout margin
     - Pair 4u/4u and mirror 32u/2u. The mirror diode and the pass gate sit within about 0.15 V of
       each other from 50 uA to 2 mA.
     - vout and vout_floor at every corner and line
   * - R7
     - The last exit from the 2 % band fails for a monotonic rise and reports the exit, not the
       re-entry, after an overshoot.
     - Blocks wakeup
     - The figure is the later of READY and the last crossing of each band edge, measured
       separately.
     - wakeup at every corner
   * - R8
     - The light-load unity-gain frequency was close to gm(pass)/C_L at ff_hot.
     - Blocks pm after extraction
     - A fixed tail of half of IB and Cc of 0.8 pF hold the light-load unity-gain frequency at
       2.2 MHz at ff_hot, about a quarter of gm(pass)/C_L at 50 uA.
     - loop at ff_hot and 50 uA
   * - R9
     - Leaving the adaptive mirror off the tail fails no locked row.
     - Blocks the fault check
     - The project row ugf_gain holds the full-load unity-gain frequency to at least 3 times the
       light-load one, and the planted fault aims at it.
     - loop at 2 mA, fault ``adaptive_off.patch``
   * - R10
     - A budget of 21 mV plus 2.5 sigma covers one sample, not the lowest of 30.
     - Costs vout_mc margin
     - Mismatch sigma is budgeted at 4 mV with the static floor at 0.890 V.
     - vout_mc and vout_sigma
   * - S1
     - A permitted 50 uA to 2 mA step pulls VOUT below the 0.873 V trip for longer than a 4-cycle
       filter, so READY falls in normal use.
     - Product failure
     - In READY, ready drops only after pg has been low for 128 cycles (2.56 us).
     - hold (row ready_hold) at every corner
   * - S2
     - At slow, 105 C and 1.08 V the gate floor rises and the pass loses mobility, which no row
       covered.
     - Product failure
     - The pass (400 um) is sized against that corner too.
     - vout_ss_hot and pg_ss_hot
   * - S3
     - The 20 mV static budget outside ss_cold leaves about 6 % of parts without PG at 1.08 V and
       2 mA.
     - Product failure
     - The 0.890 V floor holds at every corner and supply, and PG is judged over mismatch at tt and
       ff_hot at 1.08 V and 2 mA as well.
     - vout_floor and pg_mc_1v08
   * - V1
     - A 5T comparator output falls only to its tail node, near 0.5 V at ff, 105 C and 1.08 V, so a
       minimum inverter after it never switches.
     - Product failure
     - The output stage is a PMOS with a current-source load, sized to the comparator's own mirror,
       so it trips where the two mirror sides are equal at every corner.
     - pg_ss_hot, pg_mc_1v08 at ff_hot
   * - V2
     - A 0.890 V floor taken over the mismatch samples fails about half the time, because the
       lowest of 30 samples sits near 2 sigma below the mean.
     - Blocks a project row
     - vout_floor is judged on the nominal runs only, and the samples are judged by vout_mc and
       pg_mc.
     - vout_floor (no samples)
   * - V3
     - Gate slew after the clamp releases takes longer than 0.35 us with a 1 to 2 uA tail.
     - Costs margin
     - None needed. The rise is Miller-limited near 1 V/us, which still leaves wake-up well inside
       5 us and the 200-cycle timeout.
     - wakeup at every corner
   * - V4
     - The sense ratio is nearer 1/300 than 1/400, because the sense drain sits at the ISNS diode.
     - Minor
     - None needed. The measured sense current (6 uA at 2 mA) sets the tail, and the adaptive cap
       bounds it.
     - loop (ugf_gain, pm)
   * - V5
     - The dropout point lies at VDD near 1.04 V, not 1.08 V.
     - Minor
     - The pass and gate budgets are taken at 1.04 V.
     - dropout at ss_cold
   * - D1
     - With an unlimited adaptive tail, a fully-on pass at start-up feeds the tail more current than
       the mirror load carries, and GATE latches low with VOUT at VDD.
     - Product failure
     - The adaptive mirror's source goes through XMCAP, which caps it at 12 times IB, and the mirror
       load carries the capped tail.
     - reg, step and wakeup start-up at every corner
   * - C1
     - The dropout measure searched for the 1 % fall of VOUT from t = 0, before the supply ramp, and
       read a start-up ring as dropout: 308.6 mV with the pair at 8u/4u (true figure 160.1 mV), and
       308.9 mV with 10 ohm in series with the pass (true 146.2 mV).
     - Wrong figure in a binding row
     - The search starts at the ramp, and no figure is printed when the crossing lies above 1.19 V
       of supply. The 308 mV in doc/failures.md is corrected.
     - dropout at ss_cold, in kreslo and ldo_pass
   * - C2
     - At ss_cold and 2 mA the amplifier's output device (XM2) left saturation before the pass ran
       out of gate drive (0.125 V of Vds against 0.181 V of Vdsat at VDD 1.024 V), and at ss, 105 C
       the loop gain fell to 34 dB. The sizing comments claimed a 0.35 V gate floor with the pair
       saturated and a 28 uA capped tail.
     - Costs dropout margin
     - The gate floor is budgeted as TAIL + Vdsat(XM2). The pass grows to 480 um (sense 1.2 um,
       N = 400) and the pair narrows to 3u/4u. The VDD and VOUT straps add 0.37 and 0.26 ohm,
       figured in the layout script. The comments carry the measured operating points. Dropout at
       ss_cold is 108.6 mV with the three drawn blocks extracted (the corrected bench of C4).
     - dropout (ldo_pass, extracted), pd at ff_hot
   * - C3
     - After clamp release VOUT overshot to 0.995 V at tt and 2 mA, and at 50 uA READY rose with VOUT
       still above 0.918 V (ss_cold 0.945 V peak, ff_hot 0.969 V).
     - Product failure
     - A soft start in the amplifier ramps VREFI, the input of XM2, from the IB diode voltage on a
       copy of IB and snaps it to VREF once PG rises. The peak after release is at most 0.902 V
       at the sign-off corners with the drawn blocks extracted.
     - rows ready_band_low, ready_band_high and release_peak at 50 uA and 2 mA, every corner
   * - C4
     - The dropout measure took its reference at 1.2 V from 4.0 to 5.0 us, while at ss_cold the
       soft start ends near 4.3 us. The reference read 0.8916 V against a settled 0.8957 V, and the
       bench printed 100.8 mV where the specification's definition gives 108.6 mV.
     - Wrong figure in a binding row
     - The supply is held at 1.2 V until 10 us and the reference is taken from 8 to 10 us. No
       figure is printed unless PG is high and VOUT moves less than 1 mV over that window. The ramp
       ends at a fixed 0.8 V, so the tt and ff_hot corners reach the dropout point too. The quoted
       100.8 and 101.2 mV are corrected.
     - dropout at ss_cold, in kreslo and ldo_pass; dropout at tt in ``make``
   * - C5
     - A swept supply bench showed the supply-to-output gain above 0 dB from 2.1 to 7.1 MHz at 50 uA
       (+2.2 dB at 4 MHz) and from 7.1 to 47 MHz at 2 mA (+3.1 dB at 14 MHz), and 5.3 dB of
       rejection at 1 MHz. The Miller capacitor holds GATE to VDD above fu by moving VOUT.
     - Product failure for a ring-oscillator supply
     - Current-buffer compensation (doc/compensation.md): Cc runs from VOUT into CC, the source of
       XCG in a split-length input pair, and a gate snubber damps the local loop. The psrr bench
       sweeps 1 kHz to 100 MHz and three project rows hold the rejection.
     - rows psrr_1meg, psrr_band and psrr_high at 50 uA and 2 mA, every corner; plot_psrr.png
   * - C6
     - At 2 mA and 1.08 V the three adaptive copies (1u/4u) and XMCAP sat in triode at every corner,
       so XMCAP was a 40 mV degeneration that the sense diode did not see and k was about 2.
     - Costs the adaptive bias its ratio
     - Copies and sense diode 8u/4u, k = 4 (M3), the sense diode degenerated by XMSD (one XMCAP
       finger), XMCAP four such fingers. At 2 mA the copies are saturated and carry 97 % of the
       sense current at ss_cold and 100 % at ff_hot, and XMCAP is a 60 mV degeneration that XMSD
       copies. The cap still limits a fully-on pass at start-up.
     - ugf_gain at every corner; wakeup, start, step and release_peak at every corner;
       ``make crossings``
   * - M1
     - The model's VOUT agreement was built in: Vos was taken where the open-loop amplifier puts
       GATE where the pass needs it, so T/(1 + T) moved the answer by about 22 uV, and a model
       with no loop gain passed at tt and ff_hot.
     - The model's row proves nothing
     - Vos and V0 are taken at one fixed gate voltage and the linearised form of N5 carries the
       static error through T. The model bench also prints its line and load regulation beside
       the transistors' own from runs of the macro that it makes itself.
     - model row (err_mv); project rows model_line and model_load at every corner; model tests
   * - M2
     - model/blocks.py extracted gm, gds, r_sense, a_supply and gm_ea with no test. Flipping the
       signs of gds_pass and r_sense and doubling a_supply passed every model test.
     - A wrong parameter would go unseen
     - The extraction is pure functions on the sweep tables, with known-answer tests on synthetic
       sweeps in both directions, a fixed sign convention, and a missing or garbled column that
       must fail.
     - ``make model-test``
   * - N1
     - A capacitor from GATE to VDD does not cure supply rejection in a Miller loop, because it
       enters only through the second pole: 7 to 9 dB at 1 MHz and a peak of -1.4 to -2.2 dB stay.
     - Wrong plan
     - The plan takes current-buffer compensation instead (C5). The trial with a PMOS buffer and
       with a separate common-gate stage are recorded in doc/failures.md.
     - rows psrr_1meg, psrr_band and psrr_high
   * - N3
     - Tripling the fixed tail for noise with k of about 2 drops the full-load over light-load fu
       ratio to about 1.3 to 1.5, under the ugf_gain row.
     - Would break a project row
     - The fixed tail doubled (IB/2 to IB), k grew from 3 to 4 and Cc fell to 1.2 pF, so the ratio
       is 3.24 or more at the sign-off corners. The FB tap's pole (15.9 kOhm against about 0.12 pF
       of pair input) sits near 83 MHz, above five times the full-load fu of 9.9 MHz. The adaptive
       loop gain is 0.45 to 0.79, above the 0.5 bound at tt and ff_hot (M3), and the pair is in
       moderate inversion at the full-load tail (gm/Id 6 to 9), not weak.
     - ugf_gain at every corner; pm at 2 mA
   * - N4
     - The noise budget left out flicker (about 35 uV at 50 uA and 43 uV at 2 mA) and the divider
       (about 20 uV).
     - Wrong budget
     - ``make noise-split`` prints each device group's white and flicker noise at the three
       corners and both loads. The mirror carries 55 to 67 % of the power and the pair 22 to 30 %,
       so the row is held by the mirror's inversion level at full load. Three attempts are
       recorded in doc/failures.md and the noise row stays open with its best figure.
     - noise row (stretch) at every corner; ``make noise-split``; noise split tests
   * - N5
     - VOUT = (VREF + Vos T/(1 + T))/beta gives VREF/beta for Vos = 0 whatever T is, so it cannot see
       the loop gain either.
     - The model's row proves nothing
     - The linearised form VOUT = (VREF + Vos)/beta x T/(1 + T) + V0/(1 + T), with Vos and V0 at one
       fixed gate voltage, and a model test in which a loop gain of 10 moves VOUT by the predicted
       amount.
     - ``make model-test``
   * - K1
     - ``make``, the README's first command, failed in a fresh clone: the dropout bench ramped the
       supply at tt only to 1.0 V, found no 1 % fall, printed no figure, and ``signoff sim`` stopped
       after 5.5 minutes. CI never ran dropout at tt.
     - Broken first command
     - The ramp ends at 0.8 V at every corner (C4), and .ci/run runs ``make`` before ``make test``.
     - .ci/run (``make`` at tt)
   * - B1
     - XCG1 does not give the bottom fingers exactly the same Vds. At ff_hot, 2 mA, XCG sits at
       Vds 0.276 V and XCG1 at 0.224 V with gm/gds near 20, so CC is 3.25 mV above DX, and the
       bottom fingers, near triode, pass that to the input: FB - VREFI is 3.1 mV at 1.32 V and
       4.5 mV at 1.08 V, VOUT 0.9037 and 0.9054 V. The top devices count almost as much as the
       bottom ones in mismatch (0.9 to 1.1 mV of VOUT per mV on XCG's gate).
     - Costs margin
     - No change: 5.4 mV of the 27 mV band, and the model takes the offset from the amplifier's own
       bench. The schematic's comment gives the figure. A replica of GATE on XCG1's drain would
       remove it at the cost of another branch.
     - rows vout, vout_floor and vout_mc (30 samples at ss_cold); the model row
   * - B2
     - The gate floor is worst at ss, 105 C, 1.08 V and 2 mA, not at ss_cold: XCG is in triode there
       (Vds 0.210 V, Vdsat 0.225 V), the DC loop gain falls from 62.5 to 47.3 dB and the full-load
       fu to 4.8 MHz. Rejection at 1 MHz is 18.8 dB at 50 uA and 20.9 dB at 2 mA, and the
       light-load fu is 1.45 MHz, not 2.1 MHz.
     - Costs margin (a corner outside the sign-off set)
     - A smaller Cc (30 um) raises the fu but not the 1 MHz figure at 50 uA (18.5 dB at ss_hot),
       so no change was made. The crossings run the psrr bench at ss_hot and the other five
       crossings, and doc/crossings.md and signoff/pending record what they miss.
     - ``make crossings`` (psrr, loop at ss_hot); vout_ss_hot and pg_ss_hot rows
   * - B3
     - The plan quoted the ratio of bandwidths at ff_hot as 3.31. The reviewer's own bench, broken at
       FB and at the divider input, gives 3.16 either way.
     - Minor
     - The row is held on the project's loop bench, which prints 3.31 at ff_hot from its own two
       runs. The two benches differ in their set-up, and the difference was not traced.
     - ugf_gain at every corner
   * - B4
     - Stale comments: the mirror's comment gave a 12.7 uA tail under a 17 uA cap (measured 54 uA
       and a cap near 72 to 80 uA), XMCAP's gave twice the 2 mA adaptive current (measured 1.37
       times), and ldo_pass's gave the dropout point as 0.984 V and 101 mV (measured 0.995 V and
       104 to 105 mV).
     - Minor
     - Comments corrected with the measured figures.
     - none needed
   * - M3
     - With k = 8 the model bench put the adaptive loop gain (GATE down, sense current up, tail up,
       GATE down) at 0.90 to 1.55 at 2 mA and 1.08 V, above one at tt and ff_hot. The amplifier and
       the sense loop alone were then bistable, the amplifier's open-loop gain changed sign, VOUT
       rose with load (0.4 mV at tt, 1.2 mV at ff_hot), and the model's line regulation missed the
       transistors' by a factor of 9.5 at tt. GATE follows the diode node at balance, so the loop
       gain is about k gm(sense)/(2 gm(mirror)).
     - Costs the stability proof of the loop bench (an unstable inner loop)
     - k = 4 with Cc at 1.2 pF holds the ratio of bandwidths at 3.2 at ff_hot, and the loop gain is
       0.45 to 0.79 (``make model-records``, drawn blocks extracted). The review's bound of 0.5 (N3) is still exceeded at tt and ff_hot, and stays
       open in signoff/pending. Dropout at ss_cold rose from 105 to 126 mV and the undershoot at
       ff_hot from 63 to 81 mV on the schematic.
     - model bench (adaptive_loop); rows model_line, model_load, ugf_gain, dropout, undershoot
   * - W1
     - With the first ramp (a PMOS from VREF with its gate at 0 V), power-good at ss, 105 C, 1.08 V
       and 2 mA rose 3.17 us after release against the 3.2 us timeout, because the ramp entered
       triode near VREF. TIMEOUT rose and wake-up was 4.72 us (wakeup bench at ss_cold, 105 C).
     - Product failure
     - The ramp current is a copy of IB (IB/4) through a PMOS mirror on VREF, which stays saturated
       closer to VREF. Wake-up at ss_hot is 3.78 us and TIMEOUT stays low at every crossing.
     - wakeup at the crossings (``make crossings``)
   * - W2
     - The first ramp current came from a PMOS's own threshold while the gate slews on IB/2, so the
       two did not track. With IB at 1.5 uA at -40 C the reviewer's bench peaked at 0.932 V.
     - Costs the peak margin
     - The ramp current is derived from IB, so the ramp and the gate's slew scale together.
     - release_peak at every corner and the crossings
   * - W3
     - When en falls in READY with PG still high, the snap switch, the precharge switch and the IB
       pull-down are on together and pull VREF down, 79 uA and 0.671 V at ff, 105 C, 1.32 V.
     - Product failure
     - The snap is driven by a NAND of PG and CLAMP_N, so it is off whenever the precharge is on.
     - pd at ff_hot (the path cannot close by construction)
   * - W4
     - The plan gave the ramp current as tens of nA, the ramp as a few hundred ns and the precharge
       as 0.45 to 0.55 V. Simulated, the first ramp drew 0.31 to 0.67 uA, took 1.5 to 3.2 us from
       release to PG, and the precharge sat at 0.30 to 0.48 V.
     - Minor
     - The schematic's comments give the ramp as IB/4 and state no figure that was not measured.
     - none needed
   * - L1
     - The plan enables the sequencer's clock gate with en or a state other than OFF. An en pulse one
       or two cycles long is then caught in the en synchroniser and the clock stops, so the stale 1
       starts the next wake-up one or two cycles early.
     - Minor
     - The RTL holds the enable until the en synchroniser is empty, at the cost of at most two
       clocked cycles after en falls in OFF. The reference model does the same.
     - seq bench (short en pulses, en falling in every state, random episodes)
   * - T1
     - Over 100 mismatch samples at ss_cold and 2 mA, four wake-ups of 4.60 to 4.70 us raised
       TIMEOUT at 4.58 us.
     - Product failure
     - TIMEOUT ends 200 cycles after release, 5.34 us after en, beyond the wake-up limit.
     - timeout_false, timeout_false_mc
   * - T2
     - With the routed sequencer at transistor level, power-down is 5.86 uA at ff_hot: 33 hold
       delay cells, port and clock buffers leak.
     - Blocks ipd
     - Setup-only clock uncertainty, area mapping, no port buffers, sg13g2_buf_1 clock tree:
       4.77 uA.
     - pd at ff_hot
