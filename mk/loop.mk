.PHONY: review-release review-timing behavioural

review-release: ; $(PYTHON) -m benches.loop --corner tt --release
review-timing: ; $(PYTHON) -m benches.loop --corner tt --cycles 120 && $(PYTHON) -m benches.loop --corner ss --cycles 120
behavioural: ; $(PYTHON) -m benches.behavioural --corner tt
