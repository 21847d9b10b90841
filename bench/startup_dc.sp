ulu-fold start-up DC check with leakage on every node
vsup vdd 0 {vdd}
vss vss 0 0
.include $ROOT/spice/core.spice
.include $ROOT/spice/ref.spice
.include $ROOT/spice/blocks.spice
* ref and its next stages as in ulu_fold, trim at code 1000, igm through an ammeter
xref igmr iq icm il vdd vss vss vss vss vdd vss ref
vagm igmr igm 0
xcore rfp rfn lop lon ifp ifn gp gn vcmfb igm iq il vss vdd vss core
xcmfb ifp ifn vcmfb icm vss vdd vss cmfb
rr1 rfp 0 25
rr2 rfn 0 25
rl1 lop 0 25
rl2 lon 0 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
* gshunt puts 0.3 nS from every node to ground, the devices' inner nodes included, so a net carries
* about 0.3 nS for each device terminal on it. With the start-up sensing vn alone, this leakage held the
* reference off at ss_cold.
.option method=gear reltol=1e-4 gshunt=0.3n
* the off state: cascodes off, vcn low, vp at vdd, start-up released
.nodeset v(xref.xbias.vcn)=0 v(xref.xbias.vp)={vdd} v(xref.xbias.sd)=0
.control
set num_threads=1
* ngspice applies gshunt only at the end of gmin stepping, so the first plain iteration is skipped
* (a direct solution would carry no leakage). Gmin stepping then walks the leakage down from about
* 1 mS to gshunt, and an off state that survives the walk is the one returned. A failed operating
* point must not fall back on a transient, which could start the reference and hide the off state:
* that fallback is cut to 1 ns.
optran 0 1 1 1n 1n 0
set last = "$curplot"
op
strcmp same "$last" "$curplot"
if $same = 1
  echo startup_dc: the operating point failed: iref_ua void
else
  let i = 1e6*i(vagm)*4/20
  let vcn = v(xref.xbias.vcn)
  let vp = v(xref.xbias.vp)
  let vn = v(xref.xbias.vn)
  let sd = v(xref.xbias.sd)
  echo "vcn_v = $&vcn"
  echo "vp_v = $&vp"
  echo "vn_v = $&vn"
  echo "sd_v = $&sd"
  echo "iref_ua = $&i"
end
.endc
.end
