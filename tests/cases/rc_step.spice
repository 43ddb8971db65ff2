RC step record for the table reader

* 1 ns time constant
vin in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p

.control
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata rc_step.txt v(out) v(in)
.endc

.end
