edra_inv_1 sizing sweep, tpLH / tpHL at fanout four, tt 1.8 V 25 C
* ngspice -b benches/inv_sizing.sp | grep 'wn ='   (ngspice expands $PDK_ROOT in .lib)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wn=0.42 wp=1.03
.temp 25

* m on an instance of this subcircuit does not reach the devices inside, so the
* number of copies is passed down as mm
.subckt inv a y vdd mm=1
XMN y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={mm} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={mm} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

VDD vdd 0 1.8
VIN in 0 PULSE(0 1.8 100p 60p 60p 600p 1.4n)

* shaping stage, fanout-four driver, device under test, its four loads and theirs
X0 in s vdd inv
X1 s a vdd inv
X1L s sl vdd inv mm=3
Xdut a y vdd inv
Xl1 y z vdd inv mm=4
Xl2 z w vdd inv mm=16

.control
foreach wnv 0.42 0.45 0.50 0.65
 foreach wpv 1.00 1.03 1.06 1.12
  alterparam wn=$wnv
  alterparam wp=$wpv
  reset
  tran 1p 1.5n
  meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  let lh = tplh*1e12
  let hl = tphl*1e12
  let r = tplh/tphl
  echo "wn = $wnv wp = $wpv tplh_ps = $&lh tphl_ps = $&hl ratio = $&r"
 end
end
.endc
.end
