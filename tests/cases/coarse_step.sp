measurement test: a transient whose step (20 ps) is over the 5.75 ps bound of a 5.8 GHz run
* tests only
vs a 0 sin(0 0.01 100meg)
r1 a 0 1k
.control
set num_threads=1
tran 20p 25n 0 20p
write coarse.raw time v(a)
.endc
.end
