* edra_ac2_1 sizing: keeper fights, hold and mismatch at tt, ss and ff
* ngspice -b benches/ac2_sizing.sp   (from the repository root, 11 minutes on one core)
*
* ngspice cannot switch a .lib section inside one deck, so the control block writes a
* circuit file under build/ for each corner and sources it. The file holds the kit's
* section (the corner's own for the sweep, its _mm section with seed 1 for the 30
* mismatch samples), an .include of this file and a .param vdd after it. The guard on
* ac2_sizing_running keeps this control block from running again inside that include.
* Nothing outside .subckt may use a kit device, because the first read of this file has
* no models.

* Widths are those the layout allows: every nfet 0.42, every pfet 1.00. The pfet row
* holds the keeper pfet and the output pfet in 0.86 um of channel length together.
.param vdd=1.8 wn=0.42 wp=1.00

* first stage, keeper and output inverter; the keeper gate k is a port so that the loop
* can be opened, and off adds an offset between the stage node and the inverter input
.subckt stage a b k s y vdd off lkn=1.15 lpi=0.35
XNA s a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XPB s b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XNK s k 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lkn}
XPK s k vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={0.86-lpi}
Eoff si s off 0 1
XNI y si 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XPI y si vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpi}
.ends

* The loop opened with the keeper fully on against the series pfets (A = B = 0, Y held
* high) and against the nfet on A (A = B = 1, Y held low).
.subckt fights vdd off lkn=1.15 lpi=0.35
Xreset 0 0 vdd s1 y1 vdd off stage lkn={lkn} lpi={lpi}
Xset vdd vdd 0 s2 y2 vdd off stage lkn={lkn} lpi={lpi}
.ends

.subckt cell vdd a b lkn=1.15 lpi=0.35
Xstage a b y s y vdd 0 stage lkn={lkn} lpi={lpi}
.ends

* keeper nfet length against output pfet length, in the order of the lists in .control,
* and the chosen cell closed for its delays
.subckt sweep vdd off a b
Xv1 vdd off fights lkn=0.50 lpi=0.15
Xv2 vdd off fights lkn=0.50 lpi=0.25
Xv3 vdd off fights lkn=0.50 lpi=0.35
Xv4 vdd off fights lkn=0.75 lpi=0.15
Xv5 vdd off fights lkn=0.75 lpi=0.25
Xv6 vdd off fights lkn=0.75 lpi=0.35
Xv7 vdd off fights lkn=1.00 lpi=0.15
Xv8 vdd off fights lkn=1.00 lpi=0.25
Xv9 vdd off fights lkn=1.00 lpi=0.35
Xv10 vdd off fights lkn=1.15 lpi=0.15
Xv11 vdd off fights lkn=1.15 lpi=0.25
Xv12 vdd off fights lkn=1.15 lpi=0.35
Xd vdd a b cell
.ends

* mismatch samples at the chosen lengths
.subckt samples vdd off a b
Xf1 vdd off fights
Xf2 vdd off fights
Xf3 vdd off fights
Xf4 vdd off fights
Xf5 vdd off fights
Xf6 vdd off fights
Xf7 vdd off fights
Xf8 vdd off fights
Xf9 vdd off fights
Xf10 vdd off fights
Xf11 vdd off fights
Xf12 vdd off fights
Xf13 vdd off fights
Xf14 vdd off fights
Xf15 vdd off fights
Xf16 vdd off fights
Xf17 vdd off fights
Xf18 vdd off fights
Xf19 vdd off fights
Xf20 vdd off fights
Xf21 vdd off fights
Xf22 vdd off fights
Xf23 vdd off fights
Xf24 vdd off fights
Xf25 vdd off fights
Xf26 vdd off fights
Xf27 vdd off fights
Xf28 vdd off fights
Xf29 vdd off fights
Xf30 vdd off fights
Xc1 vdd a b cell
Xc2 vdd a b cell
Xc3 vdd a b cell
Xc4 vdd a b cell
Xc5 vdd a b cell
Xc6 vdd a b cell
Xc7 vdd a b cell
Xc8 vdd a b cell
Xc9 vdd a b cell
Xc10 vdd a b cell
Xc11 vdd a b cell
Xc12 vdd a b cell
Xc13 vdd a b cell
Xc14 vdd a b cell
Xc15 vdd a b cell
Xc16 vdd a b cell
Xc17 vdd a b cell
Xc18 vdd a b cell
Xc19 vdd a b cell
Xc20 vdd a b cell
Xc21 vdd a b cell
Xc22 vdd a b cell
Xc23 vdd a b cell
Xc24 vdd a b cell
Xc25 vdd a b cell
Xc26 vdd a b cell
Xc27 vdd a b cell
Xc28 vdd a b cell
Xc29 vdd a b cell
Xc30 vdd a b cell
.ends

Vdd vdd 0 {vdd}
Voff off 0 0

* inputs, 2 ns a step with 50 ps edges
* 2 to 8 ns   B toggles with A = 0, Y held low
* 8 ns       A rises, Y rises against the keeper pfet
* 10 to 16 ns A toggles with B = 1, Y held high
* 16 ns      B falls with A = 0, Y falls against the keeper nfet
VA a 0 PWL(0 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0)
VB b 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)

.control
if $?ac2_sizing_running
else
set ac2_sizing_running
set num_threads=1
set ng_nomodcheck
shell mkdir -p build
set lkns = ( 0.50 0.50 0.50 0.75 0.75 0.75 1.00 1.00 1.00 1.15 1.15 1.15 )
set lpis = ( 0.15 0.25 0.35 0.15 0.25 0.35 0.15 0.25 0.35 0.15 0.25 0.35 )
set chosen = 12
set samples = 30

foreach corner tt ss ff
  set supply = 1.80
  set celsius = 25
  strcmp other $corner ss
  if $other = 0
    set supply = 1.60
    set celsius = 100
  end
  strcmp other $corner ff
  if $other = 0
    set supply = 1.95
    set celsius = -40
  end
  let half = $supply / 2
  set half = "$&half"

  * Margins are in volts. m1 is how far the stage node rises past the inverter's
  * threshold against the keeper nfet, m2 how far it stays below it against the keeper
  * pfet. One offset sweep finds both, as the two outputs cross half supply at -m1 and m2.
  foreach part sweep samples
    set section = {$corner}_mm
    strcmp other $part sweep
    if $other = 0
      set section = $corner
    end
    set run = build/ac2_sizing_{$corner}_{$part}.cir
    echo "* edra_ac2_1 $part at $corner, written by benches/ac2_sizing.sp" > $run
    echo .options seed=1 >> $run
    echo .lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $section >> $run
    echo .temp $celsius >> $run
    echo Xbench vdd off a b $part >> $run
    echo .include ../benches/ac2_sizing.sp >> $run
    echo .param vdd=$supply >> $run
    echo .end >> $run
    source $run

    * sweep at the corner's nominal models, and the delays of the chosen cell with no load
    strcmp other $part sweep
    if $other = 0
      dc voff -2 2 0.005
      let k = 1
      while k <= $chosen
        set kk = "$&k"
        meas dc cross1 when v(xbench.xv{$kk}.y1)=$half
        meas dc cross2 when v(xbench.xv{$kk}.y2)=$half
        let m1 = -cross1
        echo "$corner lkn = $lkns[$kk] lpi = $lpis[$kk] m1 = $&m1 m2 = $&cross2"
        let k = k + 1
      end
      tran 5p 18n
      meas tran tplh trig v(a) val=$half rise=1 targ v(xbench.xd.y) val=$half rise=1
      meas tran tphl trig v(b) val=$half fall=2 targ v(xbench.xd.y) val=$half fall=1
      let lh = tplh * 1e12
      let hl = tphl * 1e12
      echo "$corner lkn = $lkns[$chosen] lpi = $lpis[$chosen] tplh_ps = $&lh tphl_ps = $&hl"
    end

    * mismatch samples: the least margins, the spread of m1, switching and holding
    strcmp other $part samples
    if $other = 0
      dc voff -2 2 0.005
      let worst1 = 10
      let worst2 = 10
      let total = 0
      let squares = 0
      let k = 1
      while k <= $samples
        set kk = "$&k"
        meas dc cross1 when v(xbench.xf{$kk}.y1)=$half
        meas dc cross2 when v(xbench.xf{$kk}.y2)=$half
        let m1 = -cross1
        if m1 < worst1
          let worst1 = m1
        end
        if cross2 < worst2
          let worst2 = cross2
        end
        let total = total + m1
        let squares = squares + m1 * m1
        let k = k + 1
      end
      let mean = total / $samples
      let sigma = sqrt(squares / $samples - mean * mean)
      echo "$corner samples = $samples m1_min = $&worst1 m1_mean = $&mean m1_sigma = $&sigma m2_min = $&worst2"

      * Switching is judged at the end of each step, holding by the peak of the held
      * output in the toggling windows, both as a share of VDD.
      tran 10p 18n
      let rises = 0
      let falls = 0
      let hold_low = 0
      let hold_high = 0
      let k = 1
      while k <= $samples
        set kk = "$&k"
        meas tran high find v(xbench.xc{$kk}.y) at=9.9n
        meas tran low find v(xbench.xc{$kk}.y) at=17.9n
        meas tran peak max v(xbench.xc{$kk}.y) from=1.9n to=7.95n
        meas tran dip min v(xbench.xc{$kk}.y) from=9.9n to=15.95n
        if high > 0.9 * $supply
          let rises = rises + 1
        end
        if low < 0.1 * $supply
          let falls = falls + 1
        end
        let up = peak / $supply
        let down = 1 - dip / $supply
        if up > hold_low
          let hold_low = up
        end
        if down > hold_high
          let hold_high = down
        end
        let k = k + 1
      end
      echo "$corner samples = $samples rises = $&rises falls = $&falls hold_low = $&hold_low hold_high = $&hold_high"
    end
    remcirc
  end
end
end
.endc
.end
