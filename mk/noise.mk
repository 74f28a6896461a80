.PHONY: noise-bench noise-corners noise-fault test-noise

noise-bench: ; $(PYTHON) -m benches.noise --corner ss --plot doc/plots/isf_ss.png
noise-corners:
	$(PYTHON) -m benches.noise --corner tt
	$(PYTHON) -m benches.noise --corner ss
	$(PYTHON) -m benches.noise --corner ff

# the jitter fault on a copy: its noise runs, then the model bench's jitter at ss
noise-fault:
	rm -rf build/fault-jitter && mkdir -p build/fault-jitter
	rsync -a --exclude build ./ build/fault-jitter/
	cd build/fault-jitter && patch -p1 < tests/faults/jitter_regulator_tail.patch
	cd build/fault-jitter && $(PYTHON) -m benches.noise --corner ss
	cd build/fault-jitter && $(PYTHON) -m benches.model --corner ss --jitter

test-noise: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_noise.py
