raw reader test: one small transient written as a binary and as an ASCII raw file
* tests only: a sine through a divider, and a supply whose current is written as i(vsup)
vsup vdd 0 1.2
rload vdd 0 1k
vs a 0 sin(0.1 0.05 100meg)
r1 a b 1k
r2 b 0 2k
c1 b 0 1p
.control
set num_threads=1
tran 20p 12n 0 50p
write pair_bin.raw time v(a) v(b) v(vdd) i(vsup)
set filetype=ascii
write pair_ascii.raw time v(a) v(b) v(vdd) i(vsup)
.endc
.end
