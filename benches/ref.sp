ref: reference delay t_R from PH falling to REF rising, CR starting discharged, at each trim code
.include ../build/xschem/rcc_ref.spice
.include ../build/xschem/rcc_dff.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param trim0=0 trim1=0 trim2=1
.param edge=100p
.csparam vsup={vdd}

* SUPPLIES
* The drivers and the load sit on their own supply, so the VDD charge is the reference's alone.
vvdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* TRIM
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}

* PH AND RESET THROUGH KIT CELLS
* ph_n is PH's complement: a 10 ns window from 20 ns, a 150 ns window from 60 ns, and a new window from 230 ns.
vph ph_src 0 pwl(0 0 20n 0 {20n+edge} {vdd} 30n {vdd} {30n+edge} 0
+ 60n 0 {60n+edge} {vdd} 210n {vdd} {210n+edge} 0 230n 0 {230n+edge} {vdd})
xph ph_src 0 0 vlogic vlogic ph sky130_fd_sc_hd__inv_1
vrst rst_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xrst rst_src 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_1

* DEVICE AND NEXT STAGE
* REF clocks the shadow flip-flop, which toggles as in the comparator.
xref vdd 0 ph rst_n trim0 trim1 trim2 ref rcc_ref
xshadow vlogic 0 shadow_n ref rst_n shadow shadow_n rcc_dff

.control
set num_threads=1
let vhalf = vsup/2
save v(ph) v(ref) v(xref.cr) v(xref.so) i(vvdd)

* DEFAULT TRIM
tran 10p 250n 0 20p
meas tran t_r trig v(ph) val=$&vhalf fall=2 targ v(ref) val=$&vhalf rise=1
meas tran v_trip find v(xref.cr) when v(xref.so)=$&vhalf fall=1
meas tran ref_window_max max v(ref) from=20n to=59n
meas tran ref_hold_min min v(ref) from=209n to=230n
meas tran ref_cleared find v(ref) at=240n
meas tran q_window integ i(vvdd) from=19n to=59n
meas tran q_expiry integ i(vvdd) from=59n to=229n
let t_r_ns = t_r*1e9
let e_window_fj = -q_window*vsup*1e15
let e_expiry_fj = -q_expiry*vsup*1e15
echo "t_r_ns = $&t_r_ns"
echo "v_trip_v = $&v_trip"
echo "ref_window_max_v = $&ref_window_max"
echo "ref_hold_min_v = $&ref_hold_min"
echo "ref_cleared_v = $&ref_cleared"
echo "e_window_fj = $&e_window_fj"
echo "e_expiry_fj = $&e_expiry_fj"

* TRIM CODES
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam trim2 = $b2
      alterparam trim1 = $b1
      alterparam trim0 = $b0
      reset
      tran 10p 250n 0 20p
      meas tran t_code trig v(ph) val=$&vhalf fall=2 targ v(ref) val=$&vhalf rise=1
      let t_code_ns = t_code*1e9
      echo "t_r_ns_trim$b2$b1$b0 = $&t_code_ns"
    end
  end
end
rusage everything
.endc
.end
