* rcc_ref time reference check
* Run from the project root with the kit start-up line set ngbehavior=hsa in a .spiceinit, as signoff does; without it t_R reads about 10% long.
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

* PH AND RESET DRIVE
* phn is the complement of PH: a normal window of {window} from 20 ns, an expiry window of 80 ns from 60 ns,
* and a new window from 160 ns that must clear REF.
VPH phn 0 PWL(0 0 20n 0 20.1n {vdd} {20n+window} {vdd} {20.1n+window} 0
+ 60n 0 60.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd})
XDRV phn 0 0 vlogic vlogic ph sky130_fd_sc_hd__inv_2
VRS rsn 0 PWL(0 0 5n 0 5.1n {vdd})
XRST rsn 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2

* DUT AND LOAD
XDUT vdd 0 ph rst_n trim0 trim1 trim2 ref rcc_ref
XLOAD ref 0 0 vlogic vlogic ref_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let vhalf = vsup/2
tran 10p 180n 0 20p

* normal window
meas tran ref_max_window_v max v(ref) from=20n to=58n
meas tran q_window integ i(VDD) from=19n to=58n
let e_window_fj = -q_window*vsup*1e15

* full expiry, hold and clear
meas tran t_r trig v(ph) val=$&vhalf fall=2 targ v(ref) val=$&vhalf rise=1
meas tran ref_hold_min_v min v(ref) from=139n to=160n
meas tran t_clear trig v(ph) val=$&vhalf fall=3 targ v(ref) val=$&vhalf fall=1
meas tran q_expiry integ i(VDD) from=59n to=159n
meas tran v_cr_trip find v(xdut.cr) when v(xdut.so)=$&vhalf fall=1
let t_r_ns = t_r*1e9
let t_clear_ns = t_clear*1e9
let e_expiry_fj = -q_expiry*vsup*1e15

print t_r_ns e_window_fj e_expiry_fj ref_max_window_v ref_hold_min_v t_clear_ns v_cr_trip
.endc

.end
