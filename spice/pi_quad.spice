* pi_quad: the four interpolators of the I and Q paths
*
* Four separate pi instances with one path each, so that the drawn block can place them as a
* common centroid. The earlier input of each pair goes to the branch that en switches off.

.subckt pi_quad a ab b bb c cb n0 p0 en ck0 ck90 ck180 ck270 vdd vss

* dummies at the ends of the drawn row, inputs tied high
xdummy_left vdd vdd en dummy_left vdd vss pi
xdummy_right vdd vdd en dummy_right vdd vss pi

* I
xck0 a b en ck0 vdd vss pi
xck180 ab bb en ck180 vdd vss pi

* Q
xck90 c n0 en ck90 vdd vss pi
xck270 cb p0 en ck270 vdd vss pi

.ends pi_quad
