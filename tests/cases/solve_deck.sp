solve parts case
.include header.spice
r1 vdd 0 1k
.control
dc vdd 0 1.2 0.005
echo "sweep_end = 1.2"
.endc
.end
