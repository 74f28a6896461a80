.PHONY: noise-bench noise-corners test-noise

noise-bench: ; $(PYTHON) -m benches.noise --corner ss
noise-corners:
	$(PYTHON) -m benches.noise --corner tt
	$(PYTHON) -m benches.noise --corner ss
	$(PYTHON) -m benches.noise --corner ff
test-noise: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_noise.py
