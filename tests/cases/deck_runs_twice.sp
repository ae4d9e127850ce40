* rc: a deck that asks for its transient twice under ngspice -b

vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p

.tran 10p 10n
.meas tran tout trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1

.control
set num_threads=1
run
.endc
.end
