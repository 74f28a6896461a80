.PHONY: dac-supply

dac-supply: ; for corner in tt ss ff; do $(PYTHON) -m benches.dac --linearity --corner $$corner || exit 1; done

# the current into the filter with the buffer idle, at every corner and both temperature ends
.PHONY: dac-idle
dac-idle: ; for corner in tt ss ff; do for temp in -40 125; do $(PYTHON) -m benches.dac --idle --corner $$corner --temp $$temp || exit 1; done; done
