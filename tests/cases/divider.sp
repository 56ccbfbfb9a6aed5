* resistor divider for the session tests
.param upper=1k
V1 a 0 1
R1 a b {upper}
R2 b 0 1k
.end
