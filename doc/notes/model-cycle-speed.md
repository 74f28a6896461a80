# Model: a hop took 231 CPU seconds

The first cycle-by-cycle loop advanced the filter, the regulator's poles and the ring's phase over each piece with `scipy.linalg.expm` of the augmented state matrix, and found each divider edge by bisection, fifty matrix exponentials an edge. One hop of 375 reference cycles at tt took 231 CPU seconds, so the 42 ordered pairs of one scenario would have taken hours.

The linear part of the state matrix (the two filter capacitors and the regulator's poles) does not change between pieces, only the pump current and the ring's linearisation do. Its eigenvalues are now found once per parameter set, each piece is solved in closed form from them (with series for the eigenvalue at zero), the divider edge is found by Newton's method on the phase, whose slope is the frequency, and the per-piece arithmetic runs on Python floats. Coincident regulator poles are moved a part in 10^5 apart so that the matrix is never defective. The same hop now takes 0.14 CPU seconds, and the test against the matrix exponential agrees to 10^-9.
