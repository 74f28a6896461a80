# Loop: kit cells without their parasitic networks

The first deck that used a kit cell through `coctile.ngspice.kit_cells` stopped with an unknown subcircuit `PM_BUFx12f_ASAP7_75t_R%A`. Each cell of the kit netlist calls one extracted parasitic network per net, and these networks are separate subcircuits named `PM_<cell>%<net>` that the function did not copy. It now copies every `PM_<cell>%` subcircuit ahead of the cell itself, with the same renaming of the devices.
