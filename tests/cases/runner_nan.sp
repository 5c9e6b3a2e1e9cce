runner case: a figure printed as nan
V1 top 0 1
R1 top 0 1k
.control
op
echo "ratio = nan"
.endc
.end
