edra_mutex_1 arbitration: grant exclusion, losing grant's glitch, metastability time constant

* R2 follows R1 by a skew in two parts. The coarse part, a whole number of
* 0.1 ps, moves R2's breakpoints, which ngspice cannot take closer together than
* its least time step. The rest shifts R2's ramp by a small offset voltage, the
* same as a shift in time while the ramp is linear. Both come in through alter,
* which keeps every digit and needs no reset.
.param edge=50p arrive=0.4n

Vdd vdd 0 {vdd}

* request drivers
V1 s1 0 PWL(0 {vdd} {arrive} {vdd} {arrive+edge} 0)
V2 s2ramp 0 PWL(0 {vdd} {arrive} {vdd} {arrive+edge} 0)
Vfine s2 s2ramp DC 0
Xd1 s1 0 0 vdd vdd r1 edra_inv_1
Xd2 s2 0 0 vdd vdd r2 edra_inv_1

Xdut r1 r2 0 0 vdd vdd g1 g2 edra_mutex_1

* grant loads, fanout one
Xl1 g1 0 0 vdd vdd l1 edra_inv_1
Xl2 g2 0 0 vdd vdd l2 edra_inv_1

.control
set num_threads=1
option reltol=1e-4
setplot const

* coarse sweep through simultaneous arrival
let sweep = vector(8)
let sweep[0] = -50e-12
let sweep[1] = -10e-12
let sweep[2] = -2e-12
let sweep[3] = -0.5e-12
let sweep[4] = 0.5e-12
let sweep[5] = 2e-12
let sweep[6] = 10e-12
let sweep[7] = 50e-12
let nsweep = length(sweep)

* The balance point is found in two bisections. The first moves the coarse skew
* on its 0.1 ps grid. The second holds the coarse skew and moves the fine one,
* because a new set of breakpoints shifts the balance point by more than the
* smallest skew of the fit.
let quantum = 0.1e-12
let ncoarse = 8
let nfine = 22
let lo = -10e-12
let hi = 10e-12
let bracket = 0
let base = 0
let flo = 0
let fhi = 0
let fbal = 0

* skews from the balance point for the fit, four decades on each side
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
let fitres = vector(nfit)

* the check of the fit, a decade apart and between its points
let decskew = vector(2)
let decskew[0] = 3e-16
let decskew[1] = 3e-15
let decres = vector(2)

* phase boundaries
let start1 = nsweep
let start2 = start1 + ncoarse
let start3 = start2 + nfine
let start4 = start3 + nfit
let nrun = start4 + length(decskew)

let pw = @v1[pwl]
let ramp = (pw[3] - pw[5]) / (pw[4] - pw[2])
let worstover = 0
let worstglitch = 0
let tres = 0
let stopped = 0
let k = 0

while k < nrun

  * skew of this run
  let phase = 0
  if k >= start1
    let phase = 1
  end
  if k >= start2
    let phase = 2
  end
  if k >= start3
    let phase = 3
  end
  if k >= start4
    let phase = 4
  end
  let coarse = base
  let fine = 0
  let expect = 0
  if phase = 0
    let coarse = sweep[k]
  end
  if phase = 1
    let coarse = floor((lo + hi) / 2 / quantum + 0.5) * quantum
  end
  if phase = 2
    let fine = (flo + fhi) / 2
  end
  if phase = 3
    let fine = fbal + fitskew[k - start3]
    let expect = 1
    if fitskew[k - start3] < 0
      let expect = 2
    end
  end
  if phase = 4
    let fine = fbal + decskew[k - start4]
    let expect = 1
  end
  let skew = coarse + fine
  let pw2 = pw
  let pw2[2] = pw[2] + coarse
  let pw2[4] = pw[4] + coarse
  alter @v2[pwl] = pw2
  alter vfine dc = ramp * fine

  * The step is held to 5 ps, which puts tau 0.6 % under a 1 ps step at ff.
  * Without a cap, the time step control alone misplaces the balance point, and
  * at the default reltol of 1e-3 the winner flipped back and forth within
  * 1e-15 s of it in one ss sample, so reltol is 1e-4 (set above).
  tran 1p 2n 0 5p

  * grants of this run
  let vs = vecmax(v(vdd))
  let half = vs / 2
  let g1max = vecmax(v(g1))
  let g2max = vecmax(v(g2))
  let both = (v(g1) + v(g2) - abs(v(g1) - v(g2))) / 2
  let either = (v(g1) + v(g2) + abs(v(g1) - v(g2))) / 2
  let over = vecmax(both) / vs
  let lose = (g1max + g2max - abs(g1max - g2max)) / 2 / vs
  let const.worstover = (worstover + over + abs(worstover - over)) / 2
  let const.worstglitch = (worstglitch + lose + abs(worstglitch - lose)) / 2
  let winner = 0
  if g1max > half
    let winner = 1
  end
  if g2max > g1max
    if g2max > half
      let winner = 2
    end
  end

  * resolution time from the first request at the cell
  let const.tres = 0
  if winner > 0
    meas tran tgrant when either=$&half rise=1 > /dev/null
    meas tran tr1 when v(r1)=$&half rise=1 > /dev/null
    meas tran tr2 when v(r2)=$&half rise=1 > /dev/null
    let first = (tr1 + tr2 - abs(tr1 - tr2)) / 2
    let const.tres = tgrant - first
  end

  * An undecided run in a bisection has hit the balance point to within the
  * simulator's reach, and ends that bisection. Anywhere else the bench stops.
  if winner = 0
    if phase = 1
      let const.lo = coarse
      let const.hi = coarse
      let const.k = start2 - 1
    end
    if phase = 2
      let const.flo = fine
      let const.fhi = fine
      let const.k = start3 - 1
    end
    if phase = 0
      echo mutex: neither grant is up 1.6 ns after the requests at a skew of $&skew s
      let const.stopped = 1
    end
    if phase > 2
      echo mutex: neither grant is up 1.6 ns after the requests at a skew of $&skew s
      let const.stopped = 1
    end
  end
  if expect > 0
    if winner <> expect
      echo mutex: G$&winner won at $&skew s, on the wrong side of the balance point
      let const.stopped = 1
    end
  end

  * results by phase
  if phase = 0
    if coarse = lo
      if winner = 2
        let const.bracket = bracket + 1
      end
    end
    if coarse = hi
      if winner = 1
        let const.bracket = bracket + 1
      end
    end
  end
  if phase = 1
    if winner = 1
      let const.hi = coarse
    end
    if winner = 2
      let const.lo = coarse
    end
  end
  if phase = 2
    if winner = 1
      let const.fhi = fine
    end
    if winner = 2
      let const.flo = fine
    end
  end
  if phase = 3
    let const.fitres[k - start3] = tres
  end
  if phase = 4
    let const.decres[k - start4] = tres
  end
  destroy all
  let k = k + 1
  if stopped > 0
    let k = nrun
  end

  * The coarse bisection needs R2 to win at its low end and R1 at its high end,
  * and the fine one starts a step beyond the coarse one's ends.
  if k = start1
    if bracket < 2
      echo mutex: the grants at $&lo s and $&hi s do not bracket the balance point
      let stopped = 1
      let k = nrun
    end
  end
  if k = start2
    let base = lo
    let flo = -quantum
    let fhi = hi - lo + quantum
  end
  if k = start3
    let fbal = (flo + fhi) / 2
  end
end

* A bench that stopped early has still seen any overlap of the grants so far,
* which fails the mutex. Without one it cannot judge, and a non-zero exit
* voids the run.
let exclusive = 0
if worstover < 0.5
  let exclusive = 1
end
if stopped > 0
  if exclusive > 0
    quit 1
  end
  echo exclusive = $&exclusive
  echo glitch = $&worstglitch
  quit 0
end

* fit of resolution time against log skew, one intercept for each winner
let lx = ln(abs(fitskew))
let side = nfit / 2
let x1 = lx[0,side-1]
let x2 = lx[side,nfit-1]
let y1 = fitres[0,side-1]
let y2 = fitres[side,nfit-1]
let dx1 = x1 - mean(x1)
let dx2 = x2 - mean(x2)
let slope = (mean(dx1 * (y1 - mean(y1))) + mean(dx2 * (y2 - mean(y2)))) / (mean(dx1 * dx1) + mean(dx2 * dx2))
let tau = -slope * 1e12
let taudecade = (decres[0] - decres[1]) / ln(10) * 1e12
let balps = (base + fbal) * 1e12
print fitskew fitres
print decskew decres
echo exclusive = $&exclusive
echo glitch = $&worstglitch
echo tau_ps = $&tau
echo tau_decade_ps = $&taudecade
echo balance_ps = $&balps
.endc
.end
