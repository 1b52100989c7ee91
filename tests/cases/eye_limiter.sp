eye of a behavioural limiter fed by the prbs source
.include prbs.inc
r1 prbs a 1k
c1 a 0 80f
b1 b 0 v = 0.3*tanh(60*v(a))
r2 b c 1k
c2 c 0 80f
.control
set num_threads=1
tran 5p 103.4n
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(c)
let inverted = -v(c)
wrdata inverted.txt inverted
.endc
.end
