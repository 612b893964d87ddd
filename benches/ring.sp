ring: held-rail ring oscillator with its level shifter and comparator load
.include ../spice/rcc_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param rail=0

* SUPPLIES
* rail = 0 holds VRING at VDD; the sweep below sets it in volts.
vvdd vdd 0 {vdd}
vvring vring 0 {rail > 0 ? rail : vdd}

* CONTROLS THROUGH KIT CELLS
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
xen en_src 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
vrst rst_src 0 0
xrst rst_src 0 0 vdd vdd tc_rst_n sky130_fd_sc_hd__buf_2
vtrim trim_src 0 0
xtrim trim_src 0 0 vdd vdd trim_n sky130_fd_sc_hd__inv_2

* DEVICE
* Comparator held in reset, so PH stays high and the reference idles as in the ring's own stop state.
xcore vdd 0 vring ring_en tc_rst_n 0 0 trim_n clk_ring finish rcc_core

* COUNTER CLOCK LOAD
xload clk_ring 0 0 vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
xflop clk_tree q_n 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xqinv q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
save v(clk_ring) v(vring)

* RAIL AT VDD
tran 20p 200n
wrdata ring_0 v(clk_ring) v(vring)

* HELD-RAIL SWEEP
* Each window holds several periods at ss, 0 C: the period grows about tenfold a quarter volt near the bottom.
foreach v 1.6 1.4 1.2 1.0 0.9 0.8 0.7 0.6 0.5
  alterparam rail = $v
  reset
  let st = 400e-9*exp(9.2*(1-$v))
  if st < 150e-9
    let st = 150e-9
  end
  let ts = st/4000
  tran $&ts $&st
  wrdata ring_$v v(clk_ring) v(vring)
end
rusage everything
.endc
.end
