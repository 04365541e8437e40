C-elements: held output under a toggling input, and edra_ac2_1 against its keeper

* Inputs change every 2 ns with 50 ps edges at the source. Each input has its own
* edra_inv_1 driver, so every source below is the complement of the input it
* drives. Every output drives one edra_inv_1, the lightest load a C-element sees.
* The parts for edra_c2r_1 and edra_ac2_1 wait in celem_c2r_1.sp and
* celem_ac2_1.sp until those cells are in the library.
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

* edra_c2_1
XcA sa 0 0 vdd vdd ca edra_inv_1
XcB sb 0 0 vdd vdd cb edra_inv_1
Xc ca cb 0 0 vdd vdd cy edra_c2_1
XcL cy 0 0 vdd vdd cl edra_inv_1

.control
set num_threads=1
tran 1p 40n 0 5p
let vs = vecmax(v(vdd))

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
let c2hold = vecmax(chold)
echo celem: c2_1 windows $&chold
echo c2_1_hold = $&c2hold
.endc
.end
