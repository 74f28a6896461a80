.PHONY: logic-bench test-logic logic-ring-table logic-fault

logic-bench: ; $(PYTHON) -m benches.logic
test-logic: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_plant.py
logic-ring-table: ; $(PYTHON) -m tests.logic.ring_table
# the logic fault applied to a copy under build/, where the bench must count failures
logic-fault:
	rm -rf build/logic-fault && mkdir -p build/logic-fault
	git ls-files -z | xargs -0 cp --parents -t build/logic-fault
	cd build/logic-fault && patch -p1 < ../../tests/faults/logic_lock_slack.patch && $(PYTHON) -m benches.logic
