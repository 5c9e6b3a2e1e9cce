runner case: a divider whose ratio comes from a control script found through $ROOT
V1 top 0 1
R1 top mid 3k
R2 mid 0 1k
.control
op
source $ROOT/tests/cases/runner_root.ngs
print ratio
.endc
.end
