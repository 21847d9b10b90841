raw reader test: an operating point, whose raw file has no time vector
* tests only
vs a 0 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
op
write op.raw v(a) v(b)
.endc
.end
