solve parts case without a control block
r1 vdd 0 1k
.end
