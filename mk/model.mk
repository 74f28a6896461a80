.PHONY: test-model
test-model: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_loopmodel.py
