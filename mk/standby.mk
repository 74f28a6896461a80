.PHONY: standby-sequence standby-bench test-standby

standby-sequence: ; $(PYTHON) -m tests.logic.standby_sequence
standby-bench: ; $(PYTHON) -m benches.standby --corner tt
test-standby: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_standby.py
