# Test cases

Every file in this folder except this one and generate.py is written by generate.py. You regenerate them from the repository root with `python3 -m tests.cases.generate`, and a test fails if a committed file differs from what the generator writes.

The good cases come from the ideal loop in tests/ideal_modulator.py with a -6 dBFS tone at 6.4 MHz.

| File | Contents | Expected result |
|---|---|---|
| ideal_codes.txt | 4096 codes | the tone reads -6 dBFS within 0.1 dB after 96 start-up codes |
| ideal_run.txt | the first 512 clocks as columns n, x1, v and u | the fitted notch lands at 6.415 MHz within 2 kHz |
| truncated_codes.txt | the header promises 4096 codes and 1000 follow | fails at line 1001 |
| missing_header_codes.txt | the codes without their header line | fails at line 1 |
| garbled_codes.txt | line 11 holds 3.5 | fails at line 11 |
| out_of_range_codes.txt | line 21 holds 8 | fails at line 21 |
| truncated_run.txt | the table cut in the middle of line 301 | fails at line 301 |
| garbled_run.txt | line 41 holds 0.1.2 in column x1 | fails at line 41 |

Run the tests from the repository root with `python3 -m pytest tests`, so that the lasso_notch package is found.
