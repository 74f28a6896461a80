.PHONY: bench-cp pulse-cp standby-cp test-cp

bench-cp: ; $(PYTHON) -m benches.cp --window --corner tt --corner ss --corner ff
pulse-cp: ; $(PYTHON) -m benches.cp --pulse --corner tt --corner ss --corner ff
standby-cp: ; $(PYTHON) -m benches.cp --standby --corner tt --corner ss --corner ff
test-cp: ; $(PYTHON) -m pytest -q tests/test_cp_measure.py
