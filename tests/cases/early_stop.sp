measurement test: a transient that stops at 20 ns, before the end of the 15 to 25 ns window
* tests only: the raw file is well formed, but covers half the window
vs a 0 sin(0 0.01 100meg)
r1 a 0 1k
.control
set num_threads=1
tran 5.7p 20n 0 5.7p
write early.raw time v(a)
.endc
.end
