.PHONY: bench-pfd bench-div
bench-pfd: ; for corner in tt ss ff; do $(PYTHON) -m benches.pfd --corner $$corner || exit 1; done
bench-div: ; for corner in tt ss ff; do $(PYTHON) -m benches.div --corner $$corner --parts ratios release || exit 1; done; $(PYTHON) -m benches.div --corner ss --parts toggle
