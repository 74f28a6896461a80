.PHONY: slope-rule slope-levels

# the rule's fit and its candidates' worst preset errors from the committed levels table
slope-rule: ; $(PYTHON) -m benches.slopes
# the ring at every band and the temperature reading at every point first, about 12 CPU minutes
slope-levels: ; $(PYTHON) -m benches.slopes --measure
