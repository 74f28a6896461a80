.PHONY: ring-bench tuning-plot test-ring

ring-bench:
	$(PYTHON) -m benches.ring --corner tt --temp -40
	$(PYTHON) -m benches.ring --corner tt --temp 125
	$(PYTHON) -m benches.ring --corner ss --temp -40
	$(PYTHON) -m benches.ring --corner ss --temp 125
	$(PYTHON) -m benches.ring --corner ff --temp -40
	$(PYTHON) -m benches.ring --corner ff --temp 125
tuning-plot: ; $(PYTHON) -m benches.ring --corner tt --plot doc/plots/tuning_tt.png
test-ring: ; $(PYTHON) -m pytest -q tests/test_ring_measure.py tests/test_ring_bench.py
