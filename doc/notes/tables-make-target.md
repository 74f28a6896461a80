# make tables did nothing

`make tables` first reported that the target was up to date and ran nothing, because `tables/` is a directory with the target's name. `mk/tables.mk` declares the target phony, so it always runs the sweep.
