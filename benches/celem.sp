C-elements: held output under a toggling input, and edra_ac2_1 against its keeper

* Inputs change every 2 ns with 50 ps edges at the source. Each input has its own
* edra_inv_1 driver, so every source below is the complement of the input it
* drives. Every output drives one edra_inv_1, the lightest load a C-element sees.
.param e=50p

Vdd vdd 0 {vdd}

* A and B of edra_c2_1 and edra_c2r_1
* A rises at 6, 10, 16 and 26 ns and falls at 8, 14, 22 and 32 ns.
* B rises at 2, 12, 20 and 34 ns and falls at 4, 18 and 24 ns.
VA sa 0 PWL(0 {vdd} 6n {vdd} {6n+e} 0 8n 0 {8n+e} {vdd} 10n {vdd} {10n+e} 0
+ 14n 0 {14n+e} {vdd} 16n {vdd} {16n+e} 0 22n 0 {22n+e} {vdd} 26n {vdd} {26n+e} 0
+ 32n 0 {32n+e} {vdd})
VB sb 0 PWL(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 12n {vdd} {12n+e} 0
+ 18n 0 {18n+e} {vdd} 20n {vdd} {20n+e} 0 24n 0 {24n+e} {vdd} 34n {vdd} {34n+e} 0)

* RESET_B of edra_c2r_1, low from the start, toggled at 28 and 36 ns while Y = 0
VR sr 0 PWL(0 {vdd} 1n {vdd} {1n+e} 0 28n 0 {28n+e} {vdd} 30n {vdd} {30n+e} 0
+ 36n 0 {36n+e} {vdd} 38n {vdd} {38n+e} 0)

* A and B of edra_ac2_1
* A rises at 8, 12 and 18 ns and falls at 10, 14 and 20 ns.
* B rises at 2 and 6 ns and falls at 4 and 16 ns.
VA2 sa2 0 PWL(0 {vdd} 8n {vdd} {8n+e} 0 10n 0 {10n+e} {vdd} 12n {vdd} {12n+e} 0
+ 14n 0 {14n+e} {vdd} 18n {vdd} {18n+e} 0 20n 0 {20n+e} {vdd})
VB2 sb2 0 PWL(0 {vdd} 2n {vdd} {2n+e} 0 4n 0 {4n+e} {vdd} 6n {vdd} {6n+e} 0
+ 16n 0 {16n+e} {vdd})

* edra_c2_1
XcA sa 0 0 vdd vdd ca edra_inv_1
XcB sb 0 0 vdd vdd cb edra_inv_1
Xc ca cb 0 0 vdd vdd cy edra_c2_1
XcL cy 0 0 vdd vdd cl edra_inv_1

* edra_c2r_1
XrA sa 0 0 vdd vdd ra edra_inv_1
XrB sb 0 0 vdd vdd rb edra_inv_1
XrR sr 0 0 vdd vdd rr edra_inv_1
Xr ra rb rr 0 0 vdd vdd ry edra_c2r_1
XrL ry 0 0 vdd vdd rl edra_inv_1

* edra_ac2_1
XaA sa2 0 0 vdd vdd aa edra_inv_1
XaB sb2 0 0 vdd vdd ab edra_inv_1
Xa aa ab 0 0 vdd vdd ay edra_ac2_1
XaL ay 0 0 vdd vdd al edra_inv_1

* A mismatch sample serves only switch_ac2_1, whose windows end at 21.9 ns, so such a
* run stops there and measures nothing else. The hold rows take no samples.
.csparam mismatch={MC_MM_SWITCH}

.control
set num_threads=1
* The step is held to 10 ps. Against 5 ps it reads the held outputs' peaks up to 1.5 %
* lower at ff and takes half the time, which the 90 samples of switch_ac2_1 need.
if mismatch = 0
  tran 1p 40n 0 10p
else
  tran 1p 22n 0 10p
end
let vs = vecmax(v(vdd))

* edra_ac2_1 from Y = 1 to A = B = 0, with B falling last and with A falling last
meas tran s1 min v(ay) from=16n to=17.9n > /dev/null
meas tran s2 min v(ay) from=20n to=21.9n > /dev/null
let switches = 0
if s1 < 0.1 * vs
  if s2 < 0.1 * vs
    let switches = 1
  end
end
* The higher of the two lows, as a share of VDD, shows how near a sample came to the
* limit of switches.
let low = s1 / vs
if s2 > s1
  let low = s2 / vs
end
echo celem: ac2_1 lowest Y after A = B = 0 $&s1 V and $&s2 V
echo ac2_1_switches = $&switches
echo ac2_1_switch_low = $&low

if mismatch = 0
* held Y = 0 of edra_c2_1, B then A toggling
meas tran c1 max v(cy) from=1.9n to=5.9n > /dev/null
meas tran c2 max v(cy) from=5.9n to=11.9n > /dev/null
* held Y = 1, A then B toggling
meas tran c3 min v(cy) from=13.9n to=17.9n > /dev/null
meas tran c4 min v(cy) from=17.9n to=21.9n > /dev/null
let chold = vector(4)
let chold[0] = c1 / vs
let chold[1] = c2 / vs
let chold[2] = (vs - c3) / vs
let chold[3] = (vs - c4) / vs

* edra_c2r_1, the same four windows, then RESET_B toggling with A = 1 and with B = 1
meas tran r1 max v(ry) from=1.9n to=5.9n > /dev/null
meas tran r2 max v(ry) from=5.9n to=11.9n > /dev/null
meas tran r3 min v(ry) from=13.9n to=17.9n > /dev/null
meas tran r4 min v(ry) from=17.9n to=21.9n > /dev/null
meas tran r5 max v(ry) from=27.9n to=31.9n > /dev/null
meas tran r6 max v(ry) from=35.9n to=39.9n > /dev/null
let rhold = vector(6)
let rhold[0] = r1 / vs
let rhold[1] = r2 / vs
let rhold[2] = (vs - r3) / vs
let rhold[3] = (vs - r4) / vs
let rhold[4] = r5 / vs
let rhold[5] = r6 / vs
* edra_ac2_1, held Y = 0 with B toggling, held Y = 1 with A toggling
meas tran a1 max v(ay) from=1.9n to=5.9n > /dev/null
meas tran a2 min v(ay) from=9.9n to=15.9n > /dev/null
let ahold = vector(2)
let ahold[0] = a1 / vs
let ahold[1] = (vs - a2) / vs

let c2hold = vecmax(chold)
let c2rhold = vecmax(rhold)
let ac2hold = vecmax(ahold)
echo celem: c2_1 windows $&chold
echo celem: c2r_1 windows $&rhold
echo celem: ac2_1 windows $&ahold
echo c2_1_hold = $&c2hold
echo c2r_1_hold = $&c2rhold
echo ac2_1_hold = $&ac2hold
end
.endc
.end
