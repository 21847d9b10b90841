ulu-fold nf bench
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulu_fold.spice
.param alo={sqrt(8*50*1e-3)/2}
.param arf={sqrt(8*50*1e-3*10**(-30/10))/2}
.option method=gear reltol=1e-4
xdut rfp rfn lop lon ifp ifn gp gn vcmfb vcmfb trim3 trim2 trim1 trim0 vdd vss ulu_fold_open
vsup vdd 0 {vdd}
vgnd vss 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* one differential RF source for .noise (vin), and the transient's antiphase tones in series with it
vin sr1 sr1t dc 0 ac 1
vr1 sr1t 0 sin(0 {arf} 5.8g)
vr2 sr2 0 sin(0 {-arf} 5.8g)
rr1 sr1 rfp 25
rr2 sr2 rfn 25
vl1 sl1 0 sin(0 {alo} 5.7g)
vl2 sl2 0 sin(0 {-alo} 5.7g)
rl1 sl1 lop 25
rl2 sl2 lon 25
* held LO: gp, gn through 25 ohm from bench sources
vgp sgp 0 0.7
vgn sgn 0 0.7
rgp sgp gp 25
rgn sgn gn 25
rif ifp ifn 2k
cifp ifp vss 0.5p
cifn ifn vss 0.5p
.control
set num_threads=1
* conversion gain Gc with the LO running and the gate drives cut off
alter rgp = 1e12
alter rgn = 1e12
tran 2p 25n 0 5p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let t = time
let w = (t ge 15n)
let n = mean(w)
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ic = mean(w*vif*cos(2*pi*100e6*t))
let is = mean(w*vif*sin(2*pi*100e6*t))
let rc = mean(w*vrf*cos(2*pi*5.8e9*t))
let rs = mean(w*vrf*sin(2*pi*5.8e9*t))
let gcv = sqrt(ic*ic + is*is)/sqrt(rc*rc + rs*rs)
let gcdb = 20*log10(gcv)
echo "nf_gc_db = $&gcdb"
set gcs = "$&gcv"
destroy all
* Noise with the quad held at the gate bias +-0.3 V. ngspice has no periodic noise analysis, so
* this is an estimate, and it reads low by the noise the switches inject while the LO crosses.
alter vr1 dc = 0
* the quad's own gate bias, read with the gate drives still open
op
let vg = (v(gp) + v(gn))/2
alter rgp = 25
alter rgn = 25
let vga = vg + 0.3
let vgb = vg - 0.3
set vgh = "$&vga"
set vgl = "$&vgb"
set worst = -1
set bad = 0
* F_DSB = 1 + S_rf/S_src + S_if/(2 Gc^2 S_src), S_src the 50 ohm source's EMF noise
let ssrc = 4*1.380649e-23*300.15*50
set ss = "$&ssrc"
set k = 0
foreach state phase_a phase_b
  if $k = 0
    alter vgp dc = $vgh
    alter vgn dc = $vgl
  else
    alter vgp dc = $vgl
    alter vgn dc = $vgh
  end
  * S_rf input-referred at 5.8 GHz, S_if at the IF output at 100 MHz
  noise v(ifp,ifn) vin lin 1 5.8g 5.8g
  let srf = inoise_spectrum^2
  set srfs = "$&srf"
  destroy all
  noise v(ifp,ifn) vin lin 1 100meg 100meg
  let sif = onoise_spectrum^2
  let srf = $srfs
  let f = 1 + srf/$ss + sif/(2*$gcs*$gcs*$ss)
  let nf = 10*log10(f)
  let nrf = 10*log10(1 + srf/$ss)
  echo "nf_dsb_db_$state = $&nf"
  echo "nf_rf_side_db_$state = $&nrf"
  if $worst < 0
    set worst = "$&nf"
  else
    let wo = $worst
    if nf > wo
      set worst = "$&nf"
    end
  end
  destroy all
  let kn = $k + 1
  set k = "$&kn"
end
echo "nf_dsb_db = $worst"
.endc
.end
