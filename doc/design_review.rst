Design review
=============

The plan was reviewed twice before it was built, by readers who had only the requirements and the plan.
The first round found DR1 to DR12, the second round R2-1 and R2-2. Each row gives the failing case, its
severity, the fix (or why there is none) and the test or run that covers it. The status of each test is
kept in the Review status table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow, -20 C, 3.0 V the 2N1P stack with NMOS bodies on VSS needs more than VTOP, so VSENSE and the codes sit at 0; a well on VDDA moves VSENSE with the supply.
     - high
     - Each stack body on its own source (PMOS in its own n-well, NMOS in isolbox), stack and sink in weak inversion, VTOP from a DC sweep at slow, -20 C.
     - sensor bench vsense_min_v; supply bench
   * - DR2
     - With INP = VRAMP the inverting down-shifter holds CMP high through reset, so every code reads 0.
     - high
     - INP = VSENSE, INN = VRAMP.
     - row cmp_low_at_release
   * - DR3
     - The full scale of 1.54 V against a 0.6 V span fills 39% of the codes, and the R/C corners were left out of the window.
     - high
     - Full scale about 1.6 times the typical span; window and span judged at every corner.
     - rows window_low, window_high, span_half
   * - DR4
     - Trim quantisation carried to -20 C and rppd's temperature coefficient push the fast error to 3.5-4 C and the fine model to 2.2 C.
     - high
     - The string resistors' temperature coefficient is set on purpose (rhigh with rppd) and cancels both the rppd term and the stack's curvature in the code.
     - sweep_fast errors at eight temperatures; sensor dev_code_c
   * - DR5
     - An output resistance of 30 times the span time droops the ramp current by 3.3%, 1.1-1.5 LSB of INL.
     - medium
     - Rout C at least 150 times the span time, cascoded units, switches after the cascodes.
     - ramp bench inl_lsb
   * - DR6
     - 32 reset clocks plus 1024 counts make 52.8 us, and 1024 does not fit CODE[9:0].
     - medium
     - RST high while idle, released on the clock after START; overflow gives 2^N - 1 with OVF.
     - logic testbench
   * - DR7
     - A comparator already high at release gives no edge, so the coldest reading becomes the hottest.
     - high
     - Stop on the level of the synchronised CMP; high in the last reset clock gives CODE 0 with UDF.
     - logic testbench
   * - DR8
     - A start-up bench that starts from every node at 0 V starts the loop without the start-up device.
     - medium
     - Start from the zero-current state and from a 1 ms supply ramp; removing the start-up device must fail the bench.
     - startup bench; planted fault (not built yet)
   * - DR9
     - One word pair for both ranges misreads by about 5 C, since the latency does not scale by 4.
     - medium
     - GAIN and OFFSET per range; RANGE latched at START.
     - trim tests; logic testbench
   * - DR10
     - OFFSET referenced to code 0 leaves Q8.8 at the fast corner.
     - medium
     - Mid-scale reference with 24-bit accumulation, in Python and in the readout alike.
     - trim tests
   * - DR11
     - About 100 whole conversions take 50-150 CPU minutes.
     - medium
     - Command benches run their conversions in a pool, one folder and one thread each; faults aimed at short benches.
     - CI run time
   * - DR12
     - Off-current of the reset and steering switches grows about 1000 times from 27 to 120 C, a slope error of up to 0.3%.
     - medium
     - Reset switch at L = 1 um with its gate at VSS, leakage held below 0.05% of the fine current.
     - ramp bench leak_pct
   * - R2-1
     - Fast transistors with slow resistors and capacitors: the full scale shrinks while the sensor's offset grows, so readings above about 76 C overflow. The locked corners never cross passives with transistors.
     - high
     - Open. The first cut already reaches code 254 of 255 at the slow corner and fills only 36% of the codes at the fast corner, so the window needs a full-scale trim (a static ramp-capacitor trim chosen before the two-point trim) or a ramp start that follows the stack's offset.
     - sweep_fast at the locked corners; a crossed run of sweep_fast by hand (make crossing), recorded in the design notes
   * - R2-2
     - A supply shift taken from whole codes rounds 2.28 C to 1.82 C and can print 0 for 0.73 C, and differences from 3.3 V miss a total of -1.82 to +1.82 C.
     - medium
     - The supply bench takes the time from the ramp's release to the comparator edge at each supply, converts it with the trimmed gain and prints the largest minus the smallest.
     - supply bench shift_abs_c; tests/test_measure.py
