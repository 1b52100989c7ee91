one-pole loop gain of 10 with its pole at 49 khz
v1 a 0 dc 0 ac 1
g1 0 b a 0 10m
r1 b 0 1k
c1 b 0 3.2482n
.control
set num_threads=1
ac dec 20 100 100meg
set wr_singlescale
set wr_vecnames
let t = v(b)
wrdata loop.txt real(t) imag(t)
.endc
.end
