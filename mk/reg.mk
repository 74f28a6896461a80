.PHONY: review-reg track-reg step-reg standby-reg test-reg

review-reg: ; $(PYTHON) -m benches.reg --review
track-reg:
	$(PYTHON) -m benches.reg --track --corner tt
	$(PYTHON) -m benches.reg --track --corner ss
	$(PYTHON) -m benches.reg --track --corner ff
step-reg:
	$(PYTHON) -m benches.reg --step --corner tt
	$(PYTHON) -m benches.reg --step --corner ss
	$(PYTHON) -m benches.reg --step --corner ff
test-reg: ; $(PYTHON) -m pytest -q tests/test_reg_measure.py
standby-reg:
	$(PYTHON) -m benches.reg --standby --corner tt
	$(PYTHON) -m benches.reg --standby --corner ss
	$(PYTHON) -m benches.reg --standby --corner ff
.PHONY: hreg-reg
hreg-reg:
	$(PYTHON) -m benches.reg --hreg --corner tt
	$(PYTHON) -m benches.reg --hreg --corner ss
	$(PYTHON) -m benches.reg --hreg --corner ff
