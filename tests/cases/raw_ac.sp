raw reader test: an AC analysis, whose raw file holds complex data
* tests only
vs a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
ac dec 5 1meg 1g
write ac.raw frequency v(a) v(b)
.endc
.end
