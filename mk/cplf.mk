.PHONY: bench-cp window-cp-cold pulse-cp standby-cp test-cp

bench-cp: ; $(PYTHON) -m benches.cp --window --corner tt --corner ss --corner ff
# the pump window at ss -40 C, where the pump current is lowest and its wake slowest
window-cp-cold: ; $(PYTHON) -m benches.cp --window --corner ss --temp -40
pulse-cp: ; $(PYTHON) -m benches.cp --pulse --corner tt --corner ss --corner ff
standby-cp: ; $(PYTHON) -m benches.cp --standby --corner tt --corner ss --corner ff
test-cp: ; $(PYTHON) -m pytest -q tests/test_cp_measure.py
