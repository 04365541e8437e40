edra_c2r_1 reset: delay from RESET_B to Y with A = B = 1, and whether the reset holds Y low

* Inputs change every 2 ns with 50 ps edges at the source, each through its own
* edra_inv_1 driver, so every source is the complement of the input it drives.
* RESET_B falls at 6 ns with A = B = 1. While it is low, A and B fall and rise
* again, so the reset must hold Y against both inputs high twice, once as it
* arrives and once after it. RESET_B rises at 16 ns.
.param e=50p

Vdd vdd 0 {vdd}
VA sa 0 PWL(0 {vdd} 2n {vdd} {2n+e} 0 8n 0 {8n+e} {vdd} 12n {vdd} {12n+e} 0)
VB sb 0 PWL(0 {vdd} 4n {vdd} {4n+e} 0 10n 0 {10n+e} {vdd} 14n {vdd} {14n+e} 0)
VR sr 0 PWL(0 0 6n 0 {6n+e} {vdd} 16n {vdd} {16n+e} 0)

XdA sa 0 0 vdd vdd a edra_inv_1
XdB sb 0 0 vdd vdd b edra_inv_1
XdR sr 0 0 vdd vdd reset_b edra_inv_1
Xdut a b reset_b 0 0 vdd vdd y edra_c2r_1
Cload y 0 10f

.control
set num_threads=1
tran 1p 20n 0 5p
let vs = vecmax(v(vdd))
let half = vs / 2
let tenth = vs / 10
let twentieth = vs / 20

* Y must be up before RESET_B falls, or the delay means nothing.
meas tran yset min v(y) from=5.5n to=6n > /dev/null
if yset < 0.9 * vs
  echo reset: Y is not up with A = B = 1 before RESET_B falls
  quit 1
end

* The reset holds Y low if Y, once under a twentieth of VDD, stays under a
* tenth until RESET_B rises. A Y that never falls that far has lost, and then
* the delay is not printed, which fails its row.
meas tran ylow min v(y) from=6n to=16n > /dev/null
let wins = 0
if ylow < twentieth
  meas tran tr when v(reset_b)=$&half fall=1 > /dev/null
  meas tran ty when v(y)=$&tenth fall=1 > /dev/null
  meas tran tdown when v(y)=$&twentieth fall=1 > /dev/null
  meas tran ypeak max v(y) from=$&tdown to=16n > /dev/null
  let delay = (ty - tr) * 1e9
  if ypeak < tenth
    let wins = 1
  end
  echo reset: highest Y from a twentieth of VDD down to RESET_B rising $&ypeak V
  echo c2r_1_ns = $&delay
else
  echo reset: Y stays above a twentieth of VDD while RESET_B is low
end
echo c2r_1_wins = $&wins
.endc
.end
