solve parts case with an open control block
r1 vdd 0 1k
.control
op
.end
