# Divider: first edge after a release out of place

In the ten reference cycles on transistors at ss, the first feedback edge after the release came 495 ps after its place, against 30 ps expected, about 1.4 output cycles late at 3.0 GHz. The release (rst falling, from the reference flop) fell 0.03 of a clk cycle before a rising clk edge. The TSPC cells took rst directly, so a release that close to an edge left the first evaluation half done. The count then started on that edge or on the next, and the delay of the partly recovered cells came on top. In lock the release always falls within a few tens of picoseconds of a rising clk edge, because the reference edge and the feedback edge coincide, so the loop released its divider at exactly the worst phase.

rst now passes through a two-stage synchroniser of set-reset latches clocked on the falling clk edge inside `div`. rst still sets the divider at once. Its release reaches the TSPC cells just after the second falling clk edge that follows it, half a cycle before the rising edge that starts the count, so the cells always recover fully before their first evaluation. The counter resets to 0 instead of 7, which shortens the first output cycle by one prescaled cycle and makes up the synchroniser's two clk cycles. The first feedback edge then lands within half a clk cycle of N clk cycles after the release, plus the clk-to-fb delay. A release that falls at a falling clk edge moves the first edge by one whole clk cycle, and in lock that is half a cycle away from where the release falls.
