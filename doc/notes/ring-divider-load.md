# Ring bench: operating point fails with the divider as load

With the divider block on `clkdiv`, every ring-bench run stopped in its operating point: gmin stepping, source stepping and the transient operating point all failed and left every node at NaN. The divider alone converges (clock low, reset high), and the same deck with a transistor copy of the divider's clock input converges at once. The buffer's inputs are capacitively coupled, so at dc its self-biased inverters sit at their trip point and `clkdiv` rests near mid-supply, where the divider's latches and TSPC stages have no defined state. Holding the reset high or forcing `clkdiv` low with an initial condition did not help. The bench therefore loads `clkdiv` with a copy of the clock-gated devices of the divider's two prescaler cells (four PMOS and four NMOS of 2 fins each), which is the load the buffer sees.
