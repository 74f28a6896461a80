.PHONY: gain-cp currents-cp

gain-cp: ; $(PYTHON) -m benches.cp --gain --corner tt --corner ss --corner ff
currents-cp: ; $(PYTHON) -m benches.cp --currents --corner tt --corner ss --corner ff
