test-measure: ; $(PYTHON) -m pytest -q tests/test_measure.py tests/test_plots.py
