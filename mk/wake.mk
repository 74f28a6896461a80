.PHONY: wake-bench wake-whole wake-through wake-through-cold wake-through-hot test-wake

WAKE_CORNER ?= tt
WAKE_TEMP ?= 125
# the held nodes and the preset at the point's supply and the ends of the specification's range, the presets from
# the window's far codes and the start-up, about 2 CPU minutes
wake-bench: ; $(PYTHON) -m benches.wake --corner $(WAKE_CORNER) --temp $(WAKE_TEMP)
# the whole IP's wake on transistors at the point's supply, about 6 CPU minutes at ss 125 C
wake-whole: ; $(PYTHON) -m benches.wake --corner $(WAKE_CORNER) --temp $(WAKE_TEMP) --whole
# the whole IP's wake through the release and 20 reference cycles past it at ss -40 C and ss 125 C, 51 and 40 CPU
# minutes and one core each under make -j2; with WAKE_MODEL, a folder of model parameters named as
# ss_-40C.json, the model's wake beside each
WAKE_MODEL ?=
through = $(PYTHON) -m benches.wake_release --corner ss --temp $(1) $(if $(WAKE_MODEL),--parameters $(WAKE_MODEL)/ss_$(1)C.json)
wake-through: wake-through-cold wake-through-hot
wake-through-cold: ; $(call through,-40)
wake-through-hot: ; $(call through,125)
test-wake: ; $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_wake.py
