* running eight-path mixer: 4xLO clock, enable, source resistance and output loads
.param clock_per_lo=4
.include stimulus.spice

xdut vdd 0 en ck_p ck_n rf ip in qp qn mixer8
