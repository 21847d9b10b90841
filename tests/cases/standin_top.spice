* Stand-in upper level for the trim tests, included by the stand-in template through $ROOT
* as bench/mixer.sp includes spice/ulu_fold.spice.
.subckt standin_top rfp rfn lop lon ifp ifn vdd vss code=8
xcore rfp rfn lop lon ifp ifn vdd vss standin_core code={code}
.ends standin_top
