edra_mutex_1 sizing sweep: metastability time constant and grant drive at tt, ss and ff
* ngspice -b benches/mutex_sizing.sp | grep '^corner'   (from the repository root)
*
* wn is the NAND pull-down, wp the request pull-ups and the filter pfets (one diffusion
* strip), wpx the cross-coupled pull-ups and wfn the filter nfets (the other strip).
* The frame bounds them. wn stops at 0.97 um, where the nfet diffusion is 0.34 um from
* the nwell (diff/tap.9), and wpx at 1.03 um, where the pfet's own nwell meets the row's.
* The input pins sit in the gate band of the first strip on tracks 4 and 5, which needs
* wp of at most 0.69 um. Pins on tracks 3 and 4 would take wn down to 0.65 um instead,
* as the last size shows. Layout parasitics come on top of the tau printed here.
*
* The kit's corner is chosen when a netlist is read, and circbyline lowercases a .lib
* path, so each corner's .lib line goes into a file under build/ that the netlist
* includes.

.control
set num_threads=1
shell mkdir -p build
set models = build/mutex_sizing_models.sp

compose supplies values 1.8 1.6 1.95
compose temps values 25 100 (-40)

* wn wp wpx wfn, one size a column
compose size_wn  values 0.97 0.97 0.97 0.97 0.97 0.84 0.65
compose size_wp  values 0.55 0.42 0.65 0.55 0.55 0.55 1.00
compose size_wpx values 1.03 1.03 1.03 1.03 0.84 1.03 1.03
compose size_wfn values 0.42 0.42 0.42 0.55 0.42 0.42 0.42

let corner_index = 0
foreach corner tt ss ff
  let supply = supplies[corner_index]
  let temp = temps[corner_index]
  let half = supply / 2
  let low = supply * 0.2
  let high = supply * 0.8
  set half = "$&half"
  set low = "$&low"
  set high = "$&high"
  set supply = "$&supply"

  echo .lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $corner > $models
  circbyline * mutex sizing at $corner
  circbyline .include $models
  circbyline .temp $&temp
  circbyline .param supply=$supply wn=0.97 wp=0.55 wpx=1.03 wfn=0.42
  circbyline .param t1=200p t2=200.1p t3=10n t4=10n cload=20f
  circbyline .subckt mutex r1 r2 g1 g2 vdd
  circbyline xn1 m1 r1 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
  circbyline xn2 n1 n2 m1 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
  circbyline xn3 m2 r2 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
  circbyline xn4 n2 n1 m2 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
  circbyline xp1 n1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
  circbyline xp2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx} l=0.15 ad={0.29*wpx} as={0.29*wpx} pd={2*wpx+0.58} ps={2*wpx+0.58}
  circbyline xp3 n2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
  circbyline xp4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpx} l=0.15 ad={0.29*wpx} as={0.29*wpx} pd={2*wpx+0.58} ps={2*wpx+0.58}
  circbyline xp5 g1 n1 n2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
  circbyline xn5 g1 n1 0 0 sky130_fd_pr__nfet_01v8 w={wfn} l=0.15 ad={0.29*wfn} as={0.29*wfn} pd={2*wfn+0.58} ps={2*wfn+0.58}
  circbyline xp6 g2 n2 n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
  circbyline xn6 g2 n2 0 0 sky130_fd_pr__nfet_01v8 w={wfn} l=0.15 ad={0.29*wfn} as={0.29*wfn} pd={2*wfn+0.58} ps={2*wfn+0.58}
  circbyline .ends
  circbyline vdd vdd 0 {supply}
  circbyline v1 r1 0 pwl(0 0 {t1} 0 {t1+50p} {supply} {t3} {supply} {t3+50p} 0)
  circbyline v2 r2 0 pwl(0 0 {t2} 0 {t2+50p} {supply} {t4} {supply} {t4+50p} 0)
  circbyline x1 r1 r2 g1 g2 vdd mutex
  circbyline c1 g1 0 {cload}
  circbyline c2 g2 0 {cload}
  circbyline .end

  let size_index = 0
  while size_index < length(size_wn)
    let wn = size_wn[size_index]
    let wp = size_wp[size_index]
    let wpx = size_wpx[size_index]
    let wfn = size_wfn[size_index]
    alterparam wn=$&wn
    alterparam wp=$&wp
    alterparam wpx=$&wpx
    alterparam wfn=$&wfn

    * resolution time after the later request, R1 ahead by 0.1 ps, 0.01 ps and 1 fs.
    * The schematic is symmetric, so the requests balance at zero skew.
    alterparam t3=10n
    alterparam t4=10n
    set resolution = ( )
    foreach skew 1e-13 1e-14 1e-15
      alterparam t2={200p+$skew}
      reset
      tran 1p 3n
      meas tran grant when v(g1)=$half rise=1
      meas tran request when v(r2)=$half rise=1
      meas tran loser max v(g2)
      let resolved = grant - request
      set resolution = ( $resolution $&resolved )
      let glitch = loser / $supply
      set glitch = "$&glitch"
    end
    let tau_first = ($resolution[2] - $resolution[1]) / ln(10) * 1e12
    let tau_second = ($resolution[3] - $resolution[2]) / ln(10) * 1e12
    set tau = ( $&tau_first $&tau_second )

    * grant drive: R1 alone, R2 waits, R1 leaves, R2 leaves
    alterparam t2=1.2n
    alterparam t3=2.2n
    alterparam t4=3.2n
    reset
    tran 1p 4.2n
    meas tran rise_delay trig v(r1) val=$half rise=1 targ v(g1) val=$half rise=1
    meas tran rise_start when v(g1)=$low rise=1
    meas tran rise_end when v(g1)=$high rise=1
    meas tran fall_delay trig v(r1) val=$half fall=1 targ v(g1) val=$half fall=1
    meas tran fall_start when v(g1)=$high fall=1
    meas tran fall_end when v(g1)=$low fall=1
    meas tran wait_delay trig v(r1) val=$half fall=1 targ v(g2) val=$half rise=1
    let rise_ps = rise_delay * 1e12
    let rise_slew_ps = (rise_end - rise_start) * 1e12
    let fall_ps = fall_delay * 1e12
    let fall_slew_ps = (fall_end - fall_start) * 1e12
    let wait_ps = wait_delay * 1e12
    echo corner $corner wn $&wn wp $&wp wpx $&wpx wfn $&wfn tau_ps $tau rise_ps $&rise_ps rise_slew_ps $&rise_slew_ps fall_ps $&fall_ps fall_slew_ps $&fall_slew_ps wait_ps $&wait_ps glitch $glitch
    let size_index = size_index + 1
  end
  let corner_index = corner_index + 1
end
.endc
.end
