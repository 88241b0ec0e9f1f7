# Calibrate test inputs

typical/cal.dat is written by make_cases.py (`python3 tests/cases/calibrate/make_cases.py` from the project root), which also builds the variants that the tests write to a temporary folder. Like the calibrate testbench, which stops once CALDONE passes 1.75 V, the file ends at the top of CALDONE's rising edge. The test test_cases_are_current fails when the committed file no longer matches its generator.
