runner case: a divider that prints its ratio
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
op
let ratio = v(mid) / v(top)
print ratio
.endc
.end
