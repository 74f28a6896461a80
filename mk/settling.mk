.PHONY: settling settling-corners settling-cold lock-fault

settling: ; $(PYTHON) -m benches.settling --corner tt
settling-corners: ; $(PYTHON) -m benches.settling --corner ss && $(PYTHON) -m benches.settling --corner ff
# the loop bench at ss -40 C, where the pump current is lowest
settling-cold: ; $(PYTHON) -m benches.settling --corner ss --temp -40

# the pump fault on a copy, the closed loop's own catch: the loop bench at tt does not lock and prints a lock time
# over lock_typical's 600 ns; the sign-off catches the fault on the model bench (make pump-fault)
lock-fault:
	rm -rf build/fault-lock && mkdir -p build/fault-lock
	rsync -a --exclude build ./ build/fault-lock/
	cd build/fault-lock && patch -p1 < tests/faults/lock_pump_steering.patch
	cd build/fault-lock && $(PYTHON) -m benches.settling --corner tt

# the loop's lock point by itself at the codes, level and ring current of the loop bench's block runs at tt, at 8 ps
# and the delay nearest the point at 4 ps; argparse takes a negative number in exponent form for an option, so the
# ring current's offset is written in plain decimals
.PHONY: lock-point
lock-point:
	$(PYTHON) -m benches.lock_point --corner tt --level 0.39863 --code 9 --dac-code 36 \
		--ring-current 0.0037186 -0.0010324 --prescaled-delay 29.67 --stage-delay 20.86 --target 1.8

# the loop bench at tt with and without 50 nA from VCTRL to ground planted in a copy's filter; the static phase
# error must move by the leak's I Tref / Icp within 2 ps
.PHONY: lock-leak
lock-leak:
	rm -rf build/fault-leak && mkdir -p build/fault-leak
	rsync -a --exclude build ./ build/fault-leak/
	cd build/fault-leak && patch -p1 < tests/faults/lock_leak.patch
	$(PYTHON) -m benches.settling --corner tt > build/lock-leak-without.log
	cd build/fault-leak && $(PYTHON) -m benches.settling --corner tt > ../lock-leak-with.log
	$(PYTHON) -m benches.lock_leak build/lock-leak-without.log build/lock-leak-with.log
