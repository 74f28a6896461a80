.PHONY: bench-pfd bench-div
# the detector at every corner and both temperature ends, and at tt 25 C, on the pump's switch array
bench-pfd:
	$(PYTHON) -m benches.pfd --corner tt
	for corner in tt ss ff; do for temp in -40 125; do $(PYTHON) -m benches.pfd --corner $$corner --temp $$temp || exit 1; done; done
bench-div: ; for corner in tt ss ff; do $(PYTHON) -m benches.div --corner $$corner --parts ratios release || exit 1; done; $(PYTHON) -m benches.div --corner ss --parts toggle
