Design review
=============

The plan was reviewed three times, by readers who had only the requirements and the plan. The first
round found DR1 to DR12, the second R2-1 and R2-2, and the review of the amendment after the first cut
R3-1 to R3-5. Each row gives the failing case, its severity, the fix (or why there is none), the test or
run that covers it, and the result of its last run. "CI of 6813248" and "CI of 27b6e06" are `.ci/run` on a
fresh clone of those commits, with the core extracted and five corners (typ, slow, fast, ff_wcs, ss_bcs);
the second adds the model, the logic and the flow.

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
