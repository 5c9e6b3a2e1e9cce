runner case: a figure printed twice with different values
V1 top 0 1
R1 top 0 1k
.control
op
echo "ratio = 0.5"
echo "ratio = 0.6"
.endc
.end
