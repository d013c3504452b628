Resistive divider for the scripts/ngrun tests
R1 top mid {1k*res_scale}
R2 mid 0   {1k*res_scale}
V1 top 0   {vdd}
.control
op
print v(mid)
.endc
.end
