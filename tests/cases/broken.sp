* deck that calls a subcircuit nobody defined
V1 a 0 1
X1 a 0 llano_nothing
.op
.end
