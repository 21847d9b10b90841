ulu-fold cmfb bench: IF common-mode loop gain by Tian's method, LO held balanced, in phase A and in phase B
* The macro with its CMFB loop cut at the amplifier output (ulu_fold_open): a 0 V probe source vi from the
* amplifier output (a) to the steered loads' gates (b), and a current probe ii into b. Two AC runs per
* state: voltage injection (Tv = -v(a)/v(b)) and current injection (Ti = i(vi)/(1 - i(vi))); the loop gain
* is T = (Tv Ti - 1)/(Tv + Ti + 2), and the margin is 180 deg plus the phase of T where |T| = 1.
* LO held (design review DR3): the LO pins sit at zero through 25 ohm, and gp, gn are driven through
* 25 ohm from bench sources at the quad's gate bias (read from an operating point) and +-0.3 V.
* RF pins at zero through 25 ohm; IF pins loaded with 2 kohm differential and 0.5 pF each; code 1000.
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulu_fold.spice
.option method=gear reltol=1e-4
xdut rfp rfn lop lon ifp ifn gp gn a b trim3 trim2 trim1 trim0 vdd vss ulu_fold_open
vsup vdd 0 {vdd}
vgnd vss 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
rr1 rfp 0 25
rr2 rfn 0 25
rl1 lop 0 25
rl2 lon 0 25
vgp sgp 0 0.7
vgn sgn 0 0.7
rgp sgp gp 25
rgn sgn gn 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
vi b a dc 0 ac 1
ii 0 b dc 0 ac 0
.control
set num_threads=1
* gate bias of the quad: the replica node vbl, read twice so that no current flows in the gate resistors
op
let vg = v(xdut.xcore.xquad.vbl)
alter vgp dc = vg
alter vgn dc = vg
op
let vg = v(xdut.xcore.xquad.vbl)
let vifcm = (v(ifp) + v(ifn))/2
echo "cmfb_gate_bias_v = $&vg"
echo "cmfb_if_cm_v = $&vifcm"
let vga = vg + 0.3
let vgb = vg - 0.3
set vg0 = "$&vg"
set vgh = "$&vga"
set vgl = "$&vgb"
set pmw = 1000
set bad = 0
set k = 0
foreach state balanced phase_a phase_b
  if $k = 0
    alter vgp dc = $vg0
    alter vgn dc = $vg0
  end
  if $k = 1
    alter vgp dc = $vgh
    alter vgn dc = $vgl
  end
  if $k = 2
    alter vgp dc = $vgl
    alter vgn dc = $vgh
  end
  op
  let ifcm = (v(ifp) + v(ifn))/2
  echo "if_cm_v_$state = $&ifcm"
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 1meg 20g
  let tv = -v(a)/v(b)
  set pv = "$curplot"
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 1meg 20g
  let iv = i(vi)
  let ti = iv/(1 - iv)
  let tl = (ti*{$pv}.tv - 1)/(ti + {$pv}.tv + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let t0db = tdb[0]
  echo "t0_db_$state = $&t0db"
  let fc = -1
  meas ac fc when tdb=0 fall=1
  if fc > 0
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let fcm = fc/1e6
    echo "pm_deg_$state = $&pm"
    echo "fc_mhz_$state = $&fcm"
    let pmold = $pmw
    if pm < pmold
      set pmw = "$&pm"
    end
  else
    echo "cmfb: no crossover in state $state: margin void"
    set bad = 1
  end
  let kn = $k + 1
  set k = "$&kn"
end
if $bad eq 0
  echo "pm_deg = $pmw"
end
.endc
.end
