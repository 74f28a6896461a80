PYTHON ?= python3
SETUP := build/setup.done

.PHONY: all loop loop-transistors test unit signoff pending

all: loop

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

loop: $(SETUP)
	$(PYTHON) -m benches.settling --corner tt --plot doc/plots/lock_tt.png

# the single 800 ns run with every block on transistors, about two CPU hours
loop-transistors: $(SETUP)
	$(PYTHON) -m benches.loop --corner tt --plot doc/plots/lock_tt_transistors.png

test: unit pending signoff

unit: $(SETUP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed 's/^/  /'

signoff: $(SETUP)
	signoff run signoff/coctile.toml

include $(wildcard mk/*.mk)
