.PHONY: tsense-bench tsense-read test-tsense

tsense-bench: ; $(PYTHON) -m benches.tsense
# the read through the comparator by hand at tt and ss, each corner at its own temperature
tsense-read: ; $(PYTHON) -m benches.tsense --read --corner tt && $(PYTHON) -m benches.tsense --read --corner ss
test-tsense: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_tsense.py
