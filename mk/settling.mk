.PHONY: settling settling-corners

settling: ; $(PYTHON) -m benches.settling --corner tt
settling-corners: ; $(PYTHON) -m benches.settling --corner ss && $(PYTHON) -m benches.settling --corner ff
