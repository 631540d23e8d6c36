Design review
=============

The plan was reviewed six times, by readers who had only the requirements and the plan. The first
round found DR1 to DR12, the second R2-1 and R2-2, the review of the amendment after the first cut
R3-1 to R3-5, the review of the built design R4-1 to R4-8, the review of its amendment R5-1 to R5-5,
the review of the pedestal taps, built for span_half at ff_wcs without a new sensor law, R6-1 and
R6-2, and the review of three changes that the plan does not carry (the reference loop's 0.6 pF on VTOP
and its VBNC port, the comparator's topology, the logic following RANGE through the power-on count),
made after they were built, I12-1 to I12-8. Each row gives the failing case, its severity, the fix (or why there is none), the test or
run that covers it, and the result of its last run. "CI of 6813248" and "CI of 27b6e06" are `.ci/run` on a
fresh clone of those commits, with the core extracted and five corners (typ, slow, fast, ff_wcs, ss_bcs);
the second adds the model, the logic and the flow. "CI of 4c6c6f0" is the same on the redesigned core,
with the pedestal taps and the headroom rows. "CI of b9ca795" is the same with the redesigned reference
loop and comparator, the comparator drawn and extracted, and the range hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 24 14 19

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Last result
   * - DR1
     - At slow, -20 C, 3.0 V the 2N1P stack with NMOS bodies on VSS needs more than VTOP, so VSENSE and the codes sit at 0; a well on VDDA moves VSENSE with the supply.
     - high
     - Each stack body on its own source (PMOS in its own n-well, NMOS in isolbox), stack and sink in weak inversion, VTOP from a DC sweep at slow, -20 C.
     - sensor bench vsense_min_v; supply bench
     - vsense_min_v 0.15 V at ss_bcs, 0.19 V at slow; supply shift 0.09 to 0.11 C (CI of 6813248)
   * - DR2
     - With INP = VRAMP the inverting down-shifter holds CMP high through reset, so every code reads 0.
     - high
     - INP = VSENSE, INN = VRAMP.
     - row cmp_low_at_release
     - cmp_at_release 0 at all five corners (CI of 6813248)
   * - DR3
     - The full scale of 1.54 V against a 0.6 V span fills 39% of the codes, and the R/C corners were left out of the window.
     - high
     - Full scale about 1.6 times the typical span; window and span judged at every corner.
     - rows window_low, window_high, span_half
     - span 0.520 to 0.555, codes 10 to 243 at the five corners (CI of 6813248)
   * - DR4
     - Trim quantisation carried to -20 C and rppd's temperature coefficient push the fast error to 3.5-4 C and the fine model to 2.2 C.
     - high
     - The string resistors' temperature coefficient is set on purpose (rhigh with rppd) and cancels both the rppd term and the stack's curvature in the code.
     - sweep_fast errors at eight temperatures; sensor dev_code_c
     - error after trim 0.43 to 1.62 C; dev_code_c 0.12 to 0.63 C; the model waits for its issue (CI of 6813248)
   * - DR5
     - An output resistance of 30 times the span time droops the ramp current by 3.3%, 1.1-1.5 LSB of INL.
     - medium
     - Rout C at least 150 times the span time, cascoded units, switches after the cascodes.
     - ramp bench inl_lsb
     - inl_lsb 0.065 to 0.147 (CI of 6813248)
   * - DR6
     - 32 reset clocks plus 1024 counts make 52.8 us, and 1024 does not fit CODE[9:0].
     - medium
     - RST high while idle, released on the clock after START; overflow gives 2^N - 1 with OVF.
     - logic testbench; logic bench (row logic_bench: conversion lengths, overflow in both ranges)
     - testbench passes; logic_bench 0 failures (CI of 27b6e06)
   * - DR7
     - A comparator already high at release gives no edge, so the coldest reading becomes the hottest.
     - high
     - Stop on the level of the synchronised CMP; high in the last reset clock gives CODE 0 with UDF.
     - logic testbench; logic bench (underflow on the model); underflow bench (VSENSE pulled below the pedestal)
     - UDF with CODE 0 on transistors at -20 C, five corners (rows underflow_flag, underflow_code); logic_bench 0 failures (CI of 27b6e06)
   * - DR8
     - A start-up bench that starts from every node at 0 V starts the loop without the start-up device.
     - medium
     - Start from the zero-current state and from a 1 ms supply ramp; removing the start-up device must fail the bench.
     - startup bench; planted fault startup_removed
     - settle 2.4 to 5.6 us; startup_removed caught (CI of 6813248)
   * - DR9
     - One word pair for both ranges misreads by about 5 C, since the latency does not scale by 4.
     - medium
     - GAIN and OFFSET per range; RANGE latched at START.
     - trim tests; logic bench (fine, fast, fine in a row, each with its own words)
     - trim tests pass; logic_bench 0 failures (CI of 27b6e06)
   * - DR10
     - OFFSET referenced to code 0 leaves Q8.8 at the fast corner.
     - medium
     - Mid-scale reference with 24-bit accumulation, in Python and in the readout alike.
     - trim tests; readout test against the Python readout on every code of both ranges, fast-corner words included
     - passes (pytest in the CI of 27b6e06)
   * - DR11
     - About 100 whole conversions take 50-150 CPU minutes.
     - medium
     - Command benches run their conversions in a pool, one folder and one thread each; faults aimed at short benches.
     - CI run time
     - signoff/limos.toml 861 s, .ci/run 889 s in all (CI of 6813248)
   * - DR12
     - Off-current of the reset and steering switches grows about 1000 times from 27 to 120 C, a slope error of up to 0.3%.
     - medium
     - Reset switch at L = 1 um with its gate at VSS, leakage held below 0.05% of the fine current.
     - ramp bench leak_pct
     - leak_pct at most 0.010% with every trim unit off (fast and ff_wcs, 120 C; CI of 6813248)
   * - R2-1
     - Fast transistors with slow resistors and capacitors: the full scale shrinks while the sensor's offset grows, so readings above about 76 C overflow. The locked corners never cross passives with transistors.
     - high
     - The pedestal and FSTRIM of R3-1 and R3-2. ff_wcs and ss_bcs are corners of the sign-off, where every row is judged.
     - sweep_fast at the five corners
     - closed by R3-1 and R3-2: ff_wcs fills 0.520 of the codes up to code 243, error 0.43 C (CI of 6813248)
   * - R2-2
     - A supply shift taken from whole codes rounds 2.28 C to 1.82 C and can print 0 for 0.73 C, and differences from 3.3 V miss a total of -1.82 to +1.82 C.
     - medium
     - The supply bench takes the time from the ramp's release to the comparator edge at each supply, converts it with the trimmed gain and prints the largest minus the smallest.
     - supply bench shift_abs_c; tests/test_measure.py
     - shift 0.09 to 0.11 C (CI of 6813248); tests pass
   * - R3-1
     - A capacitor trim only scales codes: with ff devices code(-20 C)/code(120 C) is 0.51, so the span is at most 0.475 of the codes with the top at 247.
     - high
     - The ramp starts from a pedestal: BOT, a resistor of the string's mix carrying four unit currents in both ranges, 0.125 V; the reset shorts VRAMP to BOT, so the plates discharge into each other and the last reset clock reads the comparator at the pedestal.
     - span_half and window rows at the five corners; release bench (make plots, docs/release.png) for VTOP and the restart
     - span 0.520 (ff_wcs) to 0.555 (CI of 6813248). Ramp 0.4 us after a 32-clock restart within 0.05 fine LSB of a long reset at typ, 0.16 at slow; VTOP moves up to 0.25 fine LSB at slow (hand runs on the schematic; the 0.1 LSB target is missed at the slow corners, about 0.04 C)
   * - R3-2
     - ff+wcs overflows at 0.75x C, and trimming from a middle setting clips the 100 C point and picks a false slope (-38 C read at -20 C).
     - high
     - FSTRIM[3:0] adds 1, 2, 4 and 8 of 26 equal MIM units to 11 fixed ones (14.9 to 35.3 pF, 9% step), up-shifted to VDDA; the setting is chosen from two fast conversions at FSTRIM 0; an OVF or UDF trim point or no passing setting fails the trim.
     - trim tests (chosen setting from known codes, setting held by the top of the window, OVF, UDF, no passing setting); sweep_fast at ff_wcs
     - tests pass (pytest in the CI of 6813248); ff_wcs chooses FSTRIM 2, codes 110 to 243, error 0.43 C (CI of 6813248)
   * - R3-3
     - Curvature left in the code (dev_code_c up to 0.72 C) is carried 1.65x to -20 C: 3.2 to 3.4 C against the 3 C row; the rhigh share falls about 9% at bcs.
     - medium
     - dev_code_c held to 0.4 C as a design target by the rhigh share. Three attempts (share 51 to 55.5%, pedestal 0.108 to 0.162 V, Rp of another mix) show that the wcs/bcs spread of the share and the ff offset leave at least 0.58 C at slow or fast; the share stays at 55%.
     - sensor bench dev_code_c at five corners; sweep_fast err_at_minus20_c
     - dev_code_c 0.12 to 0.63 C, the target missed at slow and fast; err_at_minus20_c -1.62 C at slow, within the 3 C row everywhere (CI of 6813248)
   * - R3-4
     - The chosen FSTRIM never reaches the supply, ramp and model benches; an off trim unit's switch leakage reaches VRAMP and the ramp deck never measures it.
     - medium
     - sweep_fast, supply and the mismatch row run the search themselves; the ramp deck runs every trim unit off and on and takes leak_pct with them off, the plates of the off groups held at the top of the fine span; plate resets put every group on BOT during reset.
     - supply, sweep_fast, ramp and model benches; row error_fast_mismatch (4 samples, own FSTRIM each)
     - the model bench chooses the FSTRIM that sweep_fast chooses at each corner (6, 1, 13, 2, 11); supply shift 0.095 to 0.111 C; mismatch error 0.60 to 1.38 C; leak_pct at most 0.010% (CI of 27b6e06)
   * - R3-5
     - TEMP wraps beyond +-128 C, and the readout has no OVF or UDF input.
     - medium
     - TEMP saturates; OVF and UDF read as the ends, in Python and in rtl/limos_readout.sv alike.
     - trim tests with codes beyond 127 C and with OVF and UDF; tests/test_readout.py (the SV readout against the Python readout on every code of both ranges and seven word sets, OVF and UDF forcing, answers worked on paper); logic bench (overflow and underflow read as the ends)
     - tests pass; logic_bench 0 failures (CI of 27b6e06)
   * - R4-1
     - From the zero-current state VTOP falls 0.47 to 0.73 V below VSS: the start-up device pulls VBP down and the Miller network carries it onto VTOP while VBPC holds the pass cascode off. The P diode's n-well on VTOP would inject beside the sensor.
     - high
     - Indirect compensation (Cc from VTOP into the source of the OTA's output cascode), so no capacitor hangs from VBP; the start-up senses FB, pulls VBP and VBPC down together and lifts the cascode bias VBNC.
     - startup bench, VTOP's lowest point from the zero-current state and over the 1 ms supply ramp; project row vtop_at_startup (at least -50 mV, every corner); ref_startup; planted fault startup_removed
     - vtop_at_startup -0.07 to -0.44 mV; ref_startup 6.2 to 15.8 us; the fault caught (200 us at every corner) (CI of b9ca795)
   * - R4-2
     - VSENSE follows VDDA above about 300 kHz (+0.65 dB at 1 MHz, typ, AC): the Miller capacitor hangs from VBP, which follows VDDA above the loop's crossover. supply_shift is static.
     - high
     - Indirect (cascode) compensation of the OTA and 0.6 pF on VTOP (R5-4); the stack's isolbox n-wells moved from VDDA to VTOP; the comparator's input followers in wells on their own sources (the old input pair's well on VDDA coupled VDDA into VSENSE).
     - psrr bench (AC on VDDA); project row sensor_supply_rejection (at least 20 dB, every corner)
     - 23.8 to 25.8 dB, met; the 30 dB target missed by 4.2 to 6.2 dB (CI of b9ca795)
   * - R4-3
     - At ss_bcs VSENSE(-20 C) lies 2.9 to 3.5 sigma above the 0.125 V pedestal (sigma 7 to 9 mV); mismatch was judged at typ only.
     - medium
     - The sink and its diode one common-centroid unit of four times the area in the core. That left sigma at 9.0 mV, because the string's 0.5 um rhigh sections set most of VTOP's spread: they are now 1 um wide at the same resistance, and VTOP is 2.00 V (12 mV higher).
     - sensor bench headroom_mv; rows sensor_headroom (at least 24 mV, ten samples at every corner) and sensor_headroom_sigma (at most 6.0 mV at ss_bcs)
     - sensor_headroom met at every corner, 32 to 48 mV over ten samples at ss_bcs; sensor_headroom_sigma 4.75 mV (CI of 4c6c6f0)
   * - R4-4
     - The slope ratio's sigma is 0.25 to 0.44% on the extracted core, and the fine unit sits off the four units' centroid.
     - medium
     - Each ramp unit two halves of 4.2u/14u (twice the area), drawn in the order D U2 U3 U4 U1 U1 U4 U3 U2 D.
     - rows slope_ratio (ten samples at typ, slow and fast) and slope_ratio_core
     - slope_ratio 3.985 to 4.019; sigma 0.245% (typ), 0.289% (slow), 0.168% (fast), the 0.25% target missed at slow; slope_ratio_core 3.996 (CI of 4c6c6f0)
   * - R4-5
     - RANGE is latched one clock before the release and BOT dips 2 mV: the first fine conversion after fast ones reads up to 0.4 C differently.
     - medium
     - limos_ctrl holds the reset 32 more clocks when START brings a new range; through the power-on count range_q follows RANGE, so a first START with the RANGE held since reset needs no hold; the model's release runs lose their moved-range case; the datasheet drops the caveat.
     - control testbench and logic bench, the reset clocks from START of every conversion (33 after a new range, 1 with the range kept) and the first fine code after a fast one against a steady one; benches/range_change.sp (fast, fine, fine on transistors), run by hand
     - logic_bench 0 failures (CI of b9ca795); range_change at typ, 120 C: fast 208, fine 819 and 819, BOT 3.8 uV apart before the two fine releases (signoff sim at b9ca795)
   * - R4-6
     - The ramp bench reached its operating point only through ngspice's transient fallback in 12 of its runs.
     - medium
     - The trim plates of the bench's fine-current core touched only their capacitors and off switches; they are held at the ramp's 0.5 V. That core and the leakage core then left the ramp deck for an operating-point deck of their own (bench leak, row ramp_leakage).
     - ramp bench run logs
     - no ramp or leak run printed the fallback, 35 ramp runs and 5 leak runs, and signoff printed no note of it (CI of 4c6c6f0)
   * - R4-7
     - The comparator's kick moves VSENSE by about 1 mV before the crossing (slow, 120 C, fast range), about 0.2 C, varying with temperature.
     - medium
     - Each input drives a PMOS follower whose source, drain and well stay still until the crossing, into an NMOS pair whose INP side carries the tail until then; the output stage no longer switches a VBP-biased unit, and OUT's wiring keeps away from the INP side and the bias lines (its edge had kicked VSENSE by 12 mV and VRAMP by 0.54 mV after the decision).
     - conversion and current benches, vsense_move_mv (VSENSE's largest move in the microsecond before the crossing); comparator bench of limos_cmp.toml; ramp_inl
     - 0.02 mV at typ (signoff sim of the current bench at b9ca795); at slow and ss_bcs the window holds the core's release transient (design notes); ramp_inl 0.07 to 0.22 LSB (CI of b9ca795)
   * - R4-8
     - A whole fast conversion simulates to the end of its range (DONE at 5.7 of 15.8 us at code 70); CI took 190 CPU-minutes, against 120 minutes on a 2-core machine.
     - medium
     - Every conversion stops 50 ns after DONE.
     - README conversion times; CI's CPU time
     - 25 s for a fast and 69 s for a fine conversion at typ (README); CI 20 min 5 s and 131 CPU-minutes (CI of 4c6c6f0), after 160 CPU-minutes in the CI of 663558b before the model's block runs and the ramp deck were cut
   * - R5-1
     - The law proposed for the stack current (a flat part plus a weak-inversion part) rises 0.1 %/K cold and 4.2 %/K hot; a law exp(-E/kT) adds no T-squared term at all.
     - high
     - The law is judged by d2(T ln I)/dT2 and VSENSE's deviation on the sensor bench at five corners. Ideal laws put the passing window at 1.9 to 2.6 %/K. Three attempts with kit devices (unlike-TC degeneration of the sink mirror, a strong-inversion level shift, one-sided degeneration of the sink's diode) failed at every corner or at slow and ss_bcs; the cancellation in the code stays.
     - sensor bench dev_c and law_pct_k at five corners; the attempts in the design notes
     - sensor_linearity 3.35 to 3.50 C at the five corners, pending (CI of 4c6c6f0)
   * - R5-2
     - A smaller span under a linear law misses half the codes at ff and ff_wcs at every FSTRIM.
     - medium
     - Pedestal taps chosen with FSTRIM. No law passed, but the headroom fix of R4-3 (VTOP 12 mV higher) and the redrawn core took span_half at ff_wcs to 0.484, since the capacitor's 8% steps fell badly there. PTAP[1:0] adds 0 to 3 steps of 30 mV below Rp, of the string's mix; where the window refuses the setting nearest 55%, the search converts both trim points once more at the top tap and picks tap and setting together (R6-1, R6-2).
     - span_half and window rows at five corners; trim tests for the tap
     - ff_wcs chooses FSTRIM 2 and PTAP 3, span 0.543, codes 86 to 225; the other corners keep PTAP 0 and make no tap conversion (CI of 4c6c6f0)
   * - R5-3
     - A zero-TC string would leave up to 0.5 C of code curvature per 200 ppm/K and break the error budget.
     - medium
     - The rhigh share stays the knob for the code's curvature (60% by resistance at 27 C, unchanged in the 1 um string); dev_code_c target 0.4 C.
     - sensor bench dev_code_c at five corners; error_fast_trimmed; error_fine_model
     - dev_code_c 0.13 to 0.63 C, the target still missed at slow and fast; error_fast_trimmed 0.46 to 1.62 C, error_fine_model 0.22 to 1.21 C (CI of 4c6c6f0)
   * - R5-4
     - A capacitor on VTOP alone needs about 6 pF for -20 dB at 1 MHz and takes the phase margin below 45 deg.
     - medium
     - Indirect (cascode) compensation with 0.6 pF on VTOP: with this compensation 1.35 pF and 2.4 pF took the phase margin to 46 and 31 deg for about 1 dB more rejection (design notes).
     - AC supply-rejection row; ota_phase_margin; ref_startup
     - rejection 23.8 to 25.8 dB; ota_phase_margin 55.8 to 65.5 deg, the 60 deg target missed at typ, slow and ss_bcs; ref_startup 6.2 to 15.8 us (CI of b9ca795)
   * - R5-5
     - A -0.2 V start-up target sits 50 mV from a recorded failure (the isolbox model is made for reverse bias only).
     - medium
     - VTOP at least -50 mV at every corner; the n-wells moved to VTOP once the start-up bench showed it.
     - startup bench, VTOP's minimum, project row at every corner
     - -0.07 to -0.44 mV with the n-wells on VTOP, no ngspice failure (CI of b9ca795)
   * - R6-1
     - The search measured the tap step at T1 only and took it as constant, but a step in codes is the segment's resistance times C over the clock, and the segment's mix has about -1300 ppm/K: at 120 C the step is 0.875 of its 25 C value. A part one code below ff_wcs at 100 C (codes 135, 194; 112 at the top tap) chose FSTRIM 3 and PTAP 2 with 120 C predicted at 246.6 and reading about 249, past the window and window_high's 97%; the lowest-tap rule puts the predicted top as near 247 as the tap grid allows.
     - high
     - The top-tap conversion is made at both trim points and the step is extrapolated with temperature like the codes. The case above then chooses PTAP 3 (120 C at 240.1).
     - trim tests (the case above, steps of 7.67 and 7.0 codes); sweep_fast and supply at ff_wcs
     - trim tests pass; ff_wcs converts at the top tap at 25 and 100 C (112 and 175), chooses FSTRIM 2 and PTAP 3, and reads 225 at 120 C against 247; window_high met at every corner (CI of 4c6c6f0)
   * - R6-2
     - The tap conversion sat at the first trim point given, so `make trim T1=100 T2=25` chose other words than T1=25 T2=100 for the same part; a cold first point at ss_bcs (-20 C) read UDF at the top tap and failed the trim although tap 0 is chosen there.
     - medium
     - Both points are converted at the top tap (R6-1), so the order does not matter; a top-tap conversion that reads UDF leaves PTAP at 0; the tap conversions are made only where the window refuses the setting whose span is nearest 55%, which at the five corners is ff_wcs alone.
     - trim tests (both orders with taps, UDF at the top tap, no tap conversions at typ's codes)
     - trim tests pass; only ff_wcs makes tap conversions, in sweep_fast, supply and model (CI of 4c6c6f0)
   * - I12-1
     - The OTA's cascode bias VBNC is two stacked NMOS diodes, which fall with temperature and process; at ff and 120 C the output-side input device could leave saturation, the loop gain collapse at the hot end only and VTOP sag there, as curvature that the trim cannot remove.
     - medium
     - None needed so far: the ota bench's loop gain at 1 Hz stays above 107 dB at every corner, fast (ff, 120 C) and ff_wcs included, which a triode input device would not allow.
     - ota bench gain_db and pm_deg at five corners; sensor bench and error rows
     - gain_db 107.6 (ff_wcs) to 112.5 dB (ss_bcs); error_fast_trimmed 0.61 to 1.62 C, dev_code_c 0.12 to 0.63 C (CI of b9ca795); at 3.0 V only the slow corner (-20 C) runs, so ff at 120 C and 3.0 V is not simulated
   * - I12-2
     - A cascode in the output leg only would leave the input devices' drains unequal and moving with VDDA, an offset the loop cannot correct.
     - medium
     - Both legs of the OTA are cascoded from VBNC (limos_ota); the -30 dB target is missed and recorded (R4-2).
     - supply bench (supply_shift); psrr bench
     - supply_shift 0.13 to 0.34 C (stretch 0.5 C met); rejection 23.8 to 25.8 dB (CI of b9ca795)
   * - I12-3
     - The phase margin rests on a small VTOP load, partly parasitic; the n-wells on VTOP and the extracted route add to it. VBNC is a new port between limos_ota and limos_bias that the plan's port list lacks.
     - low
     - The ota bench loads the loop with the extracted core, n-wells included; every deck takes VBNC from limos_bias. The plan's port list is not this project's to amend: the closing note asks for it.
     - ota bench at five corners on the extracted core
     - 55.8 to 65.5 deg, row met, target 60 deg missed at three corners (CI of b9ca795)
   * - I12-4
     - The reference settles in up to 16 us but the power-on count is 32 clocks (1.6 us): a first START soon after RST_N converts on an unsettled ramp current and pedestal, unflagged.
     - medium
     - The datasheet asks for RST_N at least 20 us after VDDA reaches 3.0 V; no longer count in the logic.
     - datasheet, operation; no bench converts from the zero-current state
     - open: a usage condition, not checked by a bench
   * - I12-5
     - Start-up is shown for the zero-current state only, not the supply ramp or crossed corners.
     - low
     - The startup bench already runs both starts (zero-current state and the 1 ms supply ramp) at the five corners, the crossed ones ff_wcs and ss_bcs included.
     - startup bench, settle_us and vtop_min_mv over both starts
     - ref_startup 6.2 to 15.8 us, VTOP at least -0.44 mV; the plan's 10 us target missed at slow, typ and ff_wcs (CI of b9ca795)
   * - I12-6
     - The comparator is not shown at the real input levels and corners; a tail out of saturation at the cold end would add a delay drift that the trim cannot remove.
     - low
     - None needed if the benches hold: the whole-circuit benches cross at each corner's VSENSE from -20 to 120 C, the comparator bench at INP 0.15 and 1.1 V.
     - sweep_fast, underflow (bias-off and -20 C cases) at five corners; cmp_delay_fast at typ, slow and fast; the model's comparator runs at -20, 50 and 120 C
     - delay 139 to 171 ns; drift at the fast slope 9 to 15 ns; underflow rows met at five corners (CI of b9ca795)
   * - I12-7
     - A START during the power-on count is not defined: dropped (no DONE) or deferred in a range that keeps following RANGE.
     - medium
     - As built, a START pulse in the count is ignored and a START held high is taken when the count ends; the datasheet says so.
     - control testbench (START toggled in the holds); datasheet, operation
     - open: documented; no testbench case gives START in every power-on clock
   * - I12-8
     - RANGE is sampled by separate flops (range_q and the move flag); an asynchronous RANGE edge at the end of the count could leave them disagreeing.
     - low
     - RANGE and START are synchronous to CLK (datasheet); no synchroniser added.
     - datasheet, operation
     - open: a usage condition
   * - I20-1
     - Fresh tree: `make sim ... TEMP=27` fails; iverilog takes TEMP as its temporary folder.
     - high
     - `unexport TEMP` in both Makefiles.
     - .ci/run: that command first, TMP and TMPDIR unset
     - CODE 119 at typ, 27 C (fresh clone, ee41908 and mend)
   * - I21-1
     - Datasheet quoted older runs' figures; VREF's row gave no stability condition.
     - medium
     - Figures from the named runs; VREF must hold its trim value.
     - reading the datasheet against docs/characteristics.md and the README
     - mended: datasheet, README's logic line
