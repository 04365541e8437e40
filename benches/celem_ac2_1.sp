edra_ac2_1 part of the celem bench, to join celem.sp when edra_ac2_1 is in the library

* Inputs change every 2 ns with 50 ps edges at the source, each through its own
* edra_inv_1 driver, so every source is the complement of the input it drives.
* Y drives one edra_inv_1.
.param e=50p

Vdd vdd 0 {vdd}

* A and B of edra_ac2_1
* A rises at 8, 12 and 18 ns and falls at 10, 14 and 20 ns.
* B rises at 2 and 6 ns and falls at 4 and 16 ns.
VA2 sa2 0 PWL(0 {vdd} 8n {vdd} {8n+e} 0 10n 0 {10n+e} {vdd} 12n {vdd} {12n+e} 0
+ 14n 0 {14n+e} {vdd} 18n {vdd} {18n+e} 0 20n 0 {20n+e} {vdd})
VB2 sb2 0 PWL(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 6n {vdd} {6n+e} 0
+ 16n 0 {16n+e} {vdd})

* edra_ac2_1
XaA sa2 0 0 vdd vdd aa edra_inv_1
XaB sb2 0 0 vdd vdd ab edra_inv_1
Xa aa ab 0 0 vdd vdd ay edra_ac2_1
XaL ay 0 0 vdd vdd al edra_inv_1

.control
set num_threads=1
tran 1p 40n 0 5p
let vs = vecmax(v(vdd))

* held Y = 0 with B toggling, held Y = 1 with A toggling
meas tran a1 max v(ay) from=1.9n to=5.9n > /dev/null
meas tran a2 min v(ay) from=9.9n to=15.9n > /dev/null
let ahold = vector(2)
let ahold[0] = a1 / vs
let ahold[1] = (vs - a2) / vs

* from Y = 1 to A = B = 0, with B falling last and with A falling last
meas tran s1 min v(ay) from=16n to=17.9n > /dev/null
meas tran s2 min v(ay) from=20n to=21.9n > /dev/null
let switches = 0
if s1 < 0.1 * vs
  if s2 < 0.1 * vs
    let switches = 1
  end
end

let ac2hold = vecmax(ahold)
echo celem: ac2_1 windows $&ahold, lowest Y after A = B = 0 $&s1 V and $&s2 V
echo ac2_1_hold = $&ac2hold
echo ac2_1_switches = $&switches
.endc
.end
