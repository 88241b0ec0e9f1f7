# Calibrate test inputs

typical/cal.dat is written by make_cases.py (`python3 tests/cases/calibrate/make_cases.py` from the project root), which also builds the variants that the tests write to a temporary folder. The calibrate testbench writes cal.dat when CALDONE passes 1.3 V, and the file here ends at the top of the same rising edge. The test test_cases_are_current fails when the committed file no longer matches its generator.
