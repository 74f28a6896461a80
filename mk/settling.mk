.PHONY: settling settling-corners settling-cold lock-fault

settling: ; $(PYTHON) -m benches.settling --corner tt
settling-corners: ; $(PYTHON) -m benches.settling --corner ss && $(PYTHON) -m benches.settling --corner ff
# the loop bench at ss -40 C, where the pump current is lowest
settling-cold: ; $(PYTHON) -m benches.settling --corner ss --temp -40

# the pump fault on a copy: the loop bench at tt prints the lock time that the sign-off's fault check holds to
# lock_typical
lock-fault:
	rm -rf build/fault-lock && mkdir -p build/fault-lock
	rsync -a --exclude build ./ build/fault-lock/
	cd build/fault-lock && patch -p1 < tests/faults/lock_pump_steering.patch
	cd build/fault-lock && $(PYTHON) -m benches.settling --corner tt
