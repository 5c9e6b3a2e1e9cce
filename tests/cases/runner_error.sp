runner case: an error in the control block, after which the figure is still printed
V1 top 0 1
R1 top 0 1k
.control
op
let broken = nosuchfunction(1)
echo "ratio = 0.5"
.endc
.end
