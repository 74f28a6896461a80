.PHONY: dac-supply

dac-supply: ; for corner in tt ss ff; do $(PYTHON) -m benches.dac --linearity --corner $$corner || exit 1; done
