.PHONY: spur-bench test-spur

spur-bench:
	$(PYTHON) -m benches.spur --corner tt
	$(PYTHON) -m benches.spur --corner ss
	$(PYTHON) -m benches.spur --corner ff
test-spur: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_spur.py
