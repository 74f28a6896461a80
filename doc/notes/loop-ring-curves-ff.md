# Loop bench: the ring curves of band 2 at ff

Under `signoff sim signoff/coctile.toml loop --corner ff` the band walk stopped in the ring bench's `curves()` for band 2 at VCTRL = 0.36 and 0.42 V, with 'mean supply current is −1.05e−08 A; it must be drawn from the supply'. The divider's supply drew no current in the run at 0.36 V, which the ring bench sizes from the run at 0.42 V before it, so the divider had not started. The same call reproduced the stop by hand (−2.2 nA), while a call for each level alone ran through at both (2.543 GHz at 0.36 V, 3.642 GHz at 0.42 V). The cause lies in the ring bench's sizing of its second run and was not traced further. The loop bench now calls `curves()` once a level, which costs one more starting run a band.
