runner case: a figure whose value is not a number
V1 top 0 1
R1 top 0 1k
.control
op
echo "ratio = 0.5.1"
.endc
.end
