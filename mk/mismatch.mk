.PHONY: mismatch-bench mismatch-settling mismatch-pump-shares mismatch-pump-shares-ff mismatch-equal-sources mismatch-cmp-swap test-mismatch

# the fixed-seed mismatch run at tt, as the sign-off runs it (about 4.3 CPU minutes)
mismatch-bench: ; $(PYTHON) -m benches.mismatch --corner tt
# the lock equation against the loop bench's settling run, seeded and nominal side by side (not in the sign-off)
mismatch-settling: ; $(PYTHON) -m benches.mismatch --settling --corner tt
test-mismatch: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_mismatch.py
# each pump device's share of the UP/DN mismatch spread, for the design note
mismatch-pump-shares: ; $(PYTHON) -m benches.mismatch --pump-shares --corner tt
# the same at ff -40 c, at the loop bench's lock level and pump code there
mismatch-pump-shares-ff: ; $(PYTHON) -m benches.mismatch --pump-shares --corner ff --level 0.3851 --code 9
# the comparator of every seed with both inputs through the filter's source impedance, for the design note
mismatch-equal-sources: ; $(PYTHON) -m benches.mismatch --equal-sources --corner tt
# the comparator of every seed with its swap gates and swap inverter left nominal, for the design note
mismatch-cmp-swap: ; $(PYTHON) -m benches.mismatch --cmp-nominal swap --corner tt
