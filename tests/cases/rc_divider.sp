* rc_divider  two resistors and a capacitor for the session tests
v1 a 0 1
r1 a b 1k
r2 b 0 3k
c1 b 0 1n
.end
