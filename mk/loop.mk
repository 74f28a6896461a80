.PHONY: review-release review-timing behavioural model-transistors

review-release: ; $(PYTHON) -m benches.loop --corner tt --release
review-timing: ; $(PYTHON) -m benches.loop --corner tt --cycles 120 && $(PYTHON) -m benches.loop --corner ss --cycles 120
behavioural: ; $(PYTHON) -m benches.behavioural --corner tt
model-transistors: ; $(PYTHON) -m benches.loop --corner tt --stop 500 --plot doc/plots/lock_tt_500ns.png
