# dac: operating point with the buffer idle

With `preset` and `presetc1` low, VCTRL and `vc1` are connected only to capacitors and to off switches, so they have no DC path. The operating point then failed in gmin and source stepping, and the 64-code sweep ran for over ten minutes before it was stopped. The linearity sweep now keeps `preset` high, so the buffer holds both nodes and every point converges in a few seconds. It also gives the buffer's static error at every code. The string current with the buffer idle and the current with `en` low come from a short transient instead.
