* rcc_ref time reference check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/rcc_ref.spice

.param vdd=1.8
.param trim0=0 trim1=0 trim2=1
.param window=20n
.csparam vsup={vdd}

* SUPPLIES
* The PH driver and the REF load sit on their own supply, so the VDD figures are the reference alone.
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* TRIM
VT0 trim0 0 {trim0*vdd}
VT1 trim1 0 {trim1*vdd}
VT2 trim2 0 {trim2*vdd}

* PH DRIVE
* phn is the complement of PH: a normal window of {window} from 20 ns, then an expiry window of 50 ns from 60 ns.
VPH phn 0 PWL(0 0 20n 0 20.1n {vdd} {20n+window} {vdd} {20.1n+window} 0
+ 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
XDRV phn 0 0 vlogic vlogic ph sky130_fd_sc_hd__inv_2

* DUT AND LOAD
XDUT vdd 0 ph trim0 trim1 trim2 ref rcc_ref
XLOAD ref 0 0 vlogic vlogic ref_n sky130_fd_sc_hd__inv_1

.control
let vhalf = vsup/2
tran 10p 140n

* normal window
meas tran ref_max_window_v max v(ref) from=20n to=58n
meas tran q_window integ i(VDD) from=19n to=58n
let e_window_fj = -q_window*vsup*1e15

* full expiry
meas tran t_r trig v(ph) val=$&vhalf fall=2 targ v(ref) val=$&vhalf rise=1
meas tran t_fall trig v(ph) val=$&vhalf rise=2 targ v(ref) val=$&vhalf fall=1
meas tran q_expiry integ i(VDD) from=59n to=138n
meas tran v_cr_trip find v(xdut.cr) when v(ref)=$&vhalf rise=1
meas tran t_reset trig v(ph) val=$&vhalf rise=2 targ v(xdut.so) val=$&vhalf rise=last
let t_r_ns = t_r*1e9
let t_ref_fall_ns = t_fall*1e9
let e_expiry_fj = -q_expiry*vsup*1e15
let t_schmitt_reset_ns = t_reset*1e9

print t_r_ns e_window_fj e_expiry_fj t_ref_fall_ns t_schmitt_reset_ns ref_max_window_v v_cr_trip
.endc

.end
