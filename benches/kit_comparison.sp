edra against the kit: edra_c2_1 beside sky130_fd_sc_hd__maj3_1 with X fed back, edra_mutex_1 beside two cross-coupled sky130_fd_sc_hd__nand2_1

* Run from the repository root after the extractions that reports/kit_comparison.md
* lists, so that both sides carry Magic's wiring capacitance:
*   ngspice -b benches/kit_comparison.sp
* benches/kit_energy.py runs the C-element part again and splits its energy.
* the files of the kit's tt section one by one, which ngspice reads in a
* fraction of a second where .lib takes about ten
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include build/extracted/edra_inv_1.spice
.include build/extracted/edra_c2_1.spice
.include build/extracted/edra_mutex_1.spice
.include build/extracted/sky130_fd_sc_hd__maj3_1.spice
.include build/extracted/sky130_fd_sc_hd__nand2_1.spice
.temp 25
.param vdd=1.8 e=50p arrive=0.4n cse=0.45f csk=2.85f

Vdd vdd 0 {vdd}

* C-elements
* A and B go through one full cycle with B last, from 2 to 10 ns, and one with A
* last, from 10 to 18 ns. Each cell has its own edra_inv_1 drivers, so the sources
* are the complements of the inputs, and its own supply, so that its charge is
* its own. Both cells are built twice, with 10 fF on Y and with no load. The
* cells load their drivers differently, so cse and csk on the input nets bring
* the rising edge at each cell's pins to 50 ps from 20 % to 80 %.
VA sa 0 PWL(0 {vdd} 2n {vdd} {2n+e} 0 6n 0 {6n+e} {vdd} 12n {vdd} {12n+e} 0
+ 16n 0 {16n+e} {vdd})
VB sb 0 PWL(0 {vdd} 4n {vdd} {4n+e} 0 8n 0 {8n+e} {vdd} 10n {vdd} {10n+e} 0
+ 14n 0 {14n+e} {vdd})

Vce ce 0 {vdd}
XceA sa 0 0 vdd vdd cea edra_inv_1
XceB sb 0 0 vdd vdd ceb edra_inv_1
Xce cea ceb 0 0 ce ce cey edra_c2_1
Csce1 cea 0 {cse}
Csce2 ceb 0 {cse}
Cce cey 0 10f

Vck ck 0 {vdd}
XckA sa 0 0 vdd vdd cka edra_inv_1
XckB sb 0 0 vdd vdd ckb edra_inv_1
Xck cka ckb ckx 0 0 ck ck ckx sky130_fd_sc_hd__maj3_1
Csck1 cka 0 {csk}
Csck2 ckb 0 {csk}
Cck ckx 0 10f

Vue ue 0 {vdd}
XueA sa 0 0 vdd vdd uea edra_inv_1
XueB sb 0 0 vdd vdd ueb edra_inv_1
Xue uea ueb 0 0 ue ue uey edra_c2_1
Csue1 uea 0 {cse}
Csue2 ueb 0 {cse}

Vuk uk 0 {vdd}
XukA sa 0 0 vdd vdd uka edra_inv_1
XukB sb 0 0 vdd vdd ukb edra_inv_1
Xuk uka ukb ukx 0 0 uk uk ukx sky130_fd_sc_hd__maj3_1
Csuk1 uka 0 {csk}
Csuk2 ukb 0 {csk}

* latches
* Both get the requests of benches/mutex.sp, each from its own pair of sources.
* The kit's latch is n1 = !(R1 & n2), n2 = !(R2 & n1), each output loaded by
* one edra_inv_1 as edra_mutex_1's grants are.
V1e s1e 0 PWL(0 {vdd} {arrive} {vdd} {arrive+e} 0)
V2e s2re 0 PWL(0 {vdd} {arrive} {vdd} {arrive+e} 0)
Vfe s2e s2re DC 0
Xm1e s1e 0 0 vdd vdd r1e edra_inv_1
Xm2e s2e 0 0 vdd vdd r2e edra_inv_1
Xme r1e r2e 0 0 vdd vdd g1e g2e edra_mutex_1
Xl1e g1e 0 0 vdd vdd l1e edra_inv_1
Xl2e g2e 0 0 vdd vdd l2e edra_inv_1

V1k s1k 0 PWL(0 {vdd} {arrive} {vdd} {arrive+e} 0)
V2k s2rk 0 PWL(0 {vdd} {arrive} {vdd} {arrive+e} 0)
Vfk s2k s2rk DC 0
Xm1k s1k 0 0 vdd vdd r1k edra_inv_1
Xm2k s2k 0 0 vdd vdd r2k edra_inv_1
Xn1k r1k n2k 0 0 vdd vdd n1k sky130_fd_sc_hd__nand2_1
Xn2k r2k n1k 0 0 vdd vdd n2k sky130_fd_sc_hd__nand2_1
Xl1k n1k 0 0 vdd vdd l1k edra_inv_1
Xl2k n2k 0 0 vdd vdd l2k edra_inv_1

.control
set num_threads=1

* C-elements
tran 1p 18n 0 5p
let vs = vecmax(v(vdd))
let half = vs / 2
let low = 0.2 * vs
let high = 0.8 * vs

* delay from the last input at the pin, B last then A last
meas tran ebr trig v(ceb) val=$&half rise=1 targ v(cey) val=$&half rise=1 > /dev/null
meas tran ebf trig v(ceb) val=$&half fall=1 targ v(cey) val=$&half fall=1 > /dev/null
meas tran ear trig v(cea) val=$&half rise=2 targ v(cey) val=$&half rise=2 > /dev/null
meas tran eaf trig v(cea) val=$&half fall=2 targ v(cey) val=$&half fall=2 > /dev/null
meas tran kbr trig v(ckb) val=$&half rise=1 targ v(ckx) val=$&half rise=1 > /dev/null
meas tran kbf trig v(ckb) val=$&half fall=1 targ v(ckx) val=$&half fall=1 > /dev/null
meas tran kar trig v(cka) val=$&half rise=2 targ v(ckx) val=$&half rise=2 > /dev/null
meas tran kaf trig v(cka) val=$&half fall=2 targ v(ckx) val=$&half fall=2 > /dev/null

* edges at the pins and at the outputs, 20 % to 80 %
meas tran epin trig v(ceb) val=$&low rise=1 targ v(ceb) val=$&high rise=1 > /dev/null
meas tran kpin trig v(ckb) val=$&low rise=1 targ v(ckb) val=$&high rise=1 > /dev/null
meas tran epinf trig v(ceb) val=$&high fall=1 targ v(ceb) val=$&low fall=1 > /dev/null
meas tran kpinf trig v(ckb) val=$&high fall=1 targ v(ckb) val=$&low fall=1 > /dev/null
meas tran eyr trig v(cey) val=$&low rise=1 targ v(cey) val=$&high rise=1 > /dev/null
meas tran eyf trig v(cey) val=$&high fall=1 targ v(cey) val=$&low fall=1 > /dev/null
meas tran kxr trig v(ckx) val=$&low rise=1 targ v(ckx) val=$&high rise=1 > /dev/null
meas tran kxf trig v(ckx) val=$&high fall=1 targ v(ckx) val=$&low fall=1 > /dev/null

* Supply charge of each full cycle, less leakage from the quiet 0.4 ns before
* the cycle, and less the load's C V^2 where the cell charges it
let cycle = 8e-9
let cload = 10e-15
meas tran qce1 integ i(vce) from=1.9n to=9.9n > /dev/null
meas tran qce2 integ i(vce) from=9.9n to=17.9n > /dev/null
meas tran lce1 avg i(vce) from=1.5n to=1.9n > /dev/null
meas tran lce2 avg i(vce) from=9.5n to=9.9n > /dev/null
meas tran qck1 integ i(vck) from=1.9n to=9.9n > /dev/null
meas tran qck2 integ i(vck) from=9.9n to=17.9n > /dev/null
meas tran lck1 avg i(vck) from=1.5n to=1.9n > /dev/null
meas tran lck2 avg i(vck) from=9.5n to=9.9n > /dev/null
meas tran que1 integ i(vue) from=1.9n to=9.9n > /dev/null
meas tran que2 integ i(vue) from=9.9n to=17.9n > /dev/null
meas tran lue1 avg i(vue) from=1.5n to=1.9n > /dev/null
meas tran lue2 avg i(vue) from=9.5n to=9.9n > /dev/null
meas tran quk1 integ i(vuk) from=1.9n to=9.9n > /dev/null
meas tran quk2 integ i(vuk) from=9.9n to=17.9n > /dev/null
meas tran luk1 avg i(vuk) from=1.5n to=1.9n > /dev/null
meas tran luk2 avg i(vuk) from=9.5n to=9.9n > /dev/null
let ece1 = ((lce1 * cycle - qce1) * vs - cload * vs * vs) * 1e15
let ece2 = ((lce2 * cycle - qce2) * vs - cload * vs * vs) * 1e15
let eck1 = ((lck1 * cycle - qck1) * vs - cload * vs * vs) * 1e15
let eck2 = ((lck2 * cycle - qck2) * vs - cload * vs * vs) * 1e15
let eue1 = (lue1 * cycle - que1) * vs * 1e15
let eue2 = (lue2 * cycle - que2) * vs * 1e15
let euk1 = (luk1 * cycle - quk1) * vs * 1e15
let euk2 = (luk2 * cycle - quk2) * vs * 1e15
let leak = -(lce1 + lce2) / 2 * 1e12

let ebr = ebr * 1e12
let ebf = ebf * 1e12
let ear = ear * 1e12
let eaf = eaf * 1e12
let kbr = kbr * 1e12
let kbf = kbf * 1e12
let kar = kar * 1e12
let kaf = kaf * 1e12
let epin = epin * 1e12
let kpin = kpin * 1e12
let epinf = epinf * 1e12
let kpinf = kpinf * 1e12
let eyr = eyr * 1e12
let eyf = eyf * 1e12
let kxr = kxr * 1e12
let kxf = kxf * 1e12
echo c2_delay_b_rise_ps = $&ebr
echo c2_delay_b_fall_ps = $&ebf
echo c2_delay_a_rise_ps = $&ear
echo c2_delay_a_fall_ps = $&eaf
echo maj3_delay_b_rise_ps = $&kbr
echo maj3_delay_b_fall_ps = $&kbf
echo maj3_delay_a_rise_ps = $&kar
echo maj3_delay_a_fall_ps = $&kaf
echo c2_pin_b_rise_slew_ps = $&epin
echo maj3_pin_b_rise_slew_ps = $&kpin
echo c2_pin_b_fall_slew_ps = $&epinf
echo maj3_pin_b_fall_slew_ps = $&kpinf
echo c2_y_slew_rise_ps = $&eyr
echo c2_y_slew_fall_ps = $&eyf
echo maj3_x_slew_rise_ps = $&kxr
echo maj3_x_slew_fall_ps = $&kxf
echo c2_cycle_b_last_fj = $&ece1
echo c2_cycle_a_last_fj = $&ece2
echo maj3_cycle_b_last_fj = $&eck1
echo maj3_cycle_a_last_fj = $&eck2
echo c2_cycle_no_load_b_last_fj = $&eue1
echo c2_cycle_no_load_a_last_fj = $&eue2
echo maj3_cycle_no_load_b_last_fj = $&euk1
echo maj3_cycle_no_load_a_last_fj = $&euk2
echo c2_leakage_pa = $&leak
destroy all

* Latches
* The balance point of each latch is found as in benches/mutex.sp, then eight
* skews from it, four decades on each side, give the resolution times for the
* fit. edra_mutex_1 has resolved when a grant crosses VDD/2, the kit's latch when
* n1 and n2 are VDD/2 apart. The time step and reltol are those of mutex.sp.
option reltol=1e-4
setplot const
let fitskew = vector(8)
let fitskew[0] = 1e-14
let fitskew[1] = 1e-15
let fitskew[2] = 1e-16
let fitskew[3] = 1e-17
let fitskew[4] = -1e-14
let fitskew[5] = -1e-15
let fitskew[6] = -1e-16
let fitskew[7] = -1e-17
let nfit = length(fitskew)
let quantum = 0.1e-12
let ncoarse = 8
let nfine = 22
let start2 = ncoarse
let start3 = start2 + nfine
let nrun = start3 + nfit
let pw = @v1e[pwl]
let ramp = (pw[3] - pw[5]) / (pw[4] - pw[2])
let fitres = vector(nfit)
let taus = vector(2)
let latch = 0

while latch < 2
  let lo = -10e-12
  let hi = 10e-12
  let base = 0
  let flo = 0
  let fhi = 0
  let fbal = 0
  let tres = 0
  let k = 0
  while k < nrun
    let coarse = base
    let fine = 0
    if k < start2
      let coarse = floor((lo + hi) / 2 / quantum + 0.5) * quantum
    end
    if k >= start2
      let fine = (flo + fhi) / 2
    end
    if k >= start3
      let fine = fbal + fitskew[k - start3]
    end
    let pw2 = pw
    let pw2[2] = pw[2] + coarse
    let pw2[4] = pw[4] + coarse
    if latch = 0
      alter @v2e[pwl] = pw2
      alter vfe dc = ramp * fine
    else
      alter @v2k[pwl] = pw2
      alter vfk dc = ramp * fine
    end
    tran 1p 2n 0 5p

    let vs = vecmax(v(vdd))
    let half = vs / 2
    if latch = 0
      let g1 = v(g1e)
      let g2 = v(g2e)
      let ra = v(r1e)
      let rb = v(r2e)
    else
      let g1 = (v(n2k) - v(n1k) + abs(v(n2k) - v(n1k))) / 2
      let g2 = (v(n1k) - v(n2k) + abs(v(n1k) - v(n2k))) / 2
      let ra = v(r1k)
      let rb = v(r2k)
    end
    let either = (g1 + g2 + abs(g1 - g2)) / 2
    let winner = 0
    if vecmax(g1) > half
      let winner = 1
    end
    if vecmax(g2) > vecmax(g1)
      if vecmax(g2) > half
        let winner = 2
      end
    end
    let const.tres = 0
    if winner > 0
      meas tran tgrant when either=$&half rise=1 > /dev/null
      meas tran tr1 when ra=$&half rise=1 > /dev/null
      meas tran tr2 when rb=$&half rise=1 > /dev/null
      let const.tres = tgrant - (tr1 + tr2 - abs(tr1 - tr2)) / 2
    end
    if winner = 0
      if k < start2
        let const.lo = coarse
        let const.hi = coarse
        let const.k = start2 - 1
      else
        if k < start3
          let const.flo = fine
          let const.fhi = fine
          let const.k = start3 - 1
        else
          echo kit_comparison: latch $&latch undecided at a skew of $&fine s from its balance point
          quit 1
        end
      end
    end
    if k < start2
      if winner = 1
        let const.hi = coarse
      end
      if winner = 2
        let const.lo = coarse
      end
    else
      if k < start3
        if winner = 1
          let const.fhi = fine
        end
        if winner = 2
          let const.flo = fine
        end
      else
        let const.fitres[k - start3] = tres
      end
    end
    destroy all
    let k = k + 1
    if k = start2
      let base = lo
      let flo = -quantum
      let fhi = hi - lo + quantum
    end
    if k = start3
      let fbal = (flo + fhi) / 2
    end
  end

  * fit with one intercept for each winner
  let lx = ln(abs(fitskew))
  let x1 = lx[0,3]
  let x2 = lx[4,7]
  let y1 = fitres[0,3]
  let y2 = fitres[4,7]
  let dx1 = x1 - mean(x1)
  let dx2 = x2 - mean(x2)
  let taus[latch] = -1e12 * (mean(dx1 * (y1 - mean(y1))) + mean(dx2 * (y2 - mean(y2)))) / (mean(dx1 * dx1) + mean(dx2 * dx2))
  print fitskew fitres
  let latch = latch + 1
end
let taue = taus[0]
let tauk = taus[1]
echo mutex_tau_ps = $&taue
echo nand2_latch_tau_ps = $&tauk
.endc
.end
