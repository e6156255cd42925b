# Test inputs

The netlists, raw files and wrdata files here are written for the unit tests in `tests/`. Two are simulator output, made by the deck beside them: `lv_stress/ngspice/stress.raw` by `ngspice -b run.sp` in that folder, and `measure/tian_loop.txt` by `ngspice -b tian_loop.sp`. The rest are typed by hand.

The layouts of `test_kit_rules.py` are drawn in memory with KLayout's Python module and written to a temporary folder, so none is stored here.
