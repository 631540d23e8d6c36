# Review status

One line for each finding of the design review (the findings and their fixes are in the
design-review table, doc/design_review.rst). The result is the last run's, named in the column.

| Finding | What shows it | Last result |
|---|---|---|
| DR1 stack does not fit under VTOP | sensor bench vsense_min_v at slow; supply bench over 3.0 to 3.6 V | RESULT_DR1 |
| DR2 comparator polarity | current bench (a whole conversion) cmp_at_release, row cmp_low_at_release | RESULT_DR2 |
| DR3 span under half the codes | rows window_low, window_high, span_half (sweep_fast); sensor bench span_mv | RESULT_DR3 |
| DR4 error budgets do not close | sweep_fast error at each of eight temperatures; sensor bench dev_code_c; model err_fine_abs_c | RESULT_DR4 |
| DR5 ramp INL rule | ramp bench inl_lsb at every corner | RESULT_DR5 |
| DR6 conversion length and overflow code | logic testbench (rtl/tb), conversion lengths 1024 and 256 clocks and the overflow codes; tests/test_ctrl.py | RESULT_DR6 |
| DR7 comparator high at release | logic testbench underflow cases; the transistor conversion with VSENSE below the ramp start is not built yet | RESULT_DR7 |
| DR8 start-up bench cannot fail | startup bench from the zero-current state and a 1 ms supply ramp; the planted fault "start-up device removed" is not built yet | RESULT_DR8 |
| DR9 range change misreads temperature | trim tests per range (tests/test_trim.py); logic testbench range-change case | RESULT_DR9 |
| DR10 OFFSET overflows | trim test with fast-corner numbers (tests/test_trim.py) | RESULT_DR10 |
| DR11 CI time | CI prints each configuration's run time; the command benches run their conversions four at a time | RESULT_DR11 |
| DR12 ramp leakage at 120 C | ramp bench leak_pct | RESULT_DR12 |
