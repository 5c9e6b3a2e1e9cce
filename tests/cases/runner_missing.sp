runner case: a run that prints another figure than the one asked for
V1 top 0 1
R1 top 0 1k
.control
op
echo "other = 0.5"
.endc
.end
