# Convert test inputs

Every .dat file here except ngspice_format.dat is written by make_cases.py (`python3 tests/cases/make_cases.py` from the project root). ngspice_format.dat is written by `ngspice -b ngspice_format.sp` in this folder, and shows the layout that wrdata gives with wr_singlescale and wr_vecnames. The test test_cases_are_current fails when a file no longer matches its generator.

power_blocks/run.sp is written by hand: a few lines of each level of a convert run deck, in the shape that the sign-off writes, for the deck rewrite of khuta.power_blocks.

budget/run.sp is a settle run deck as the sign-off writes it, and budget/cells.spice holds a few lines of each block that khuta.budget splits, written by hand in the shape of the extracted netlists. budget/budget.dat is written by budget_cases.py (`python3 tests/cases/budget_cases.py`).
