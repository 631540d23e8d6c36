# Review status

One line for each finding of the design review; the findings and their fixes are in the project's
Design review. The result is that of the last run, named in the column.

| Finding | What shows it | Last result |
|---|---|---|
| DR1 stack does not fit under VTOP | sensor bench vsense_min_v at slow; supply bench over 3.0 to 3.6 V | vsense_min_v 0.19 V at slow (at least 0.15 V); supply shift 0.05 to 0.11 C (CI run of 4c2b2ae) |
| DR2 comparator polarity | current bench (a whole conversion) cmp_at_release, row cmp_low_at_release | cmp_at_release 0 at all three corners (CI run of 4c2b2ae) |
| DR3 span under half the codes | rows window_low, window_high, span_half (sweep_fast); sensor bench span_mv | window_low and window_high met, span_half 0.356 at fast: open (CI run of 4c2b2ae) |
| DR4 error budgets do not close | sweep_fast error at each of eight temperatures; sensor bench dev_code_c; model err_fine_abs_c | fast error after trim 0.65, 1.09, 1.88 C; dev_code_c 0.04 to 0.72 C; the model waits for the model issue (CI run of 4c2b2ae) |
| DR5 ramp INL rule | ramp bench inl_lsb at every corner | inl_lsb 0.017 to 0.050 (CI run of 4c2b2ae) |
| DR6 conversion length and overflow code | logic testbench (rtl/tb), conversion lengths 1024 and 256 clocks and the overflow codes; tests/test_ctrl.py | failures 0, reset_unknowns 0 (pytest in the CI run of 4c2b2ae) |
| DR7 comparator high at release | logic testbench underflow cases; the transistor conversion with VSENSE below the ramp start is not built yet | logic testbench underflow cases pass (pytest in the CI run of 4c2b2ae); the transistor case is pending |
| DR8 start-up bench cannot fail | startup bench from the zero-current state and a 1 ms supply ramp; the planted fault "start-up device removed" | settle 2.50 to 2.77 us; the planted fault startup_removed is caught (40 us, CI run of 4c2b2ae) |
| DR9 range change misreads temperature | trim tests per range (tests/test_trim.py); logic testbench range-change case | trim tests pass (pytest in the CI run of 4c2b2ae); the logic testbench's range-change case passes |
| DR10 OFFSET overflows | trim test with fast-corner numbers (tests/test_trim.py) | passes (pytest in the CI run of 4c2b2ae) |
| DR11 CI time | CI prints each configuration's run time; the command benches run their conversions four at a time | signoff/limos.toml took 250 s; .ci/run 4 min 22 s in all (CI run of 4c2b2ae) |
| DR12 ramp leakage at 120 C | ramp bench leak_pct | leak_pct at most 0.016% (fast corner, 120 C; CI run of 4c2b2ae) |
