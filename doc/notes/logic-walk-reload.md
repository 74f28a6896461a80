# Logic: the walk returned the reference code unmoved

The first run of `drift_rule_matches_the_reference`, the arithmetic unit alone against `coctile.driftrule`, matched every slope and curvature but no corrected code: each walk returned its reference code, as if the reading had not moved.

The walk is two signed multiplies in turn, the curvature by the move and then (slope 2^4 + curve d) by the move. At the last step of the first, the unit moves the product into its operand register and loads the accumulator with the reference code and the half step of the rounding. The same load ran again at the last step of the second multiply, since it was keyed on the operation alone, and wrote over the product.

The load is now keyed on the first multiply, and the bench matches every one of its 416 points, the saturated slopes and curvatures included.
