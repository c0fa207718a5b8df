* rc: one measurement that succeeds, one that cannot (the output never reaches 1.7 V)
vsrc src 0 pwl(0 0 1n 0 1.1n 1.8)
r1 src out 1k
c1 out 0 1p
.control
tran 10p 5n
meas tran m0 trig v(src) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "RES m0 $&m0"
meas tran m1 trig v(src) val=0.9 rise=1 targ v(out) val=1.9 rise=1
echo "RES m1 $&m1"
.endc
.end
