weldclk bias start-up, trim and power-down
* ----------------------------------------------------------------------------
* bias.sp  bias start-up into the DAC, ring and pulse loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models, kit cells, weldclk_bias, weldclk_dac, weldclk_header and weldclk_pulse
* come from the signoff header

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tramp  = 20n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* the operating point takes the DC value, the transient the ramp
vsupply  vdd     0  dc {vdd}  pwl(0 0 {tramp} {vdd})
vt0      t0_in   0  dc 0
vt1      t1_in   0  dc 0
vt2      t2_in   0  dc {vdd}

* control cells share the ramping supply
xbuf_en   vdd    0 0 vdd vdd  en      sky130_fd_sc_hd__buf_2
xbuf_t0   t0_in  0 0 vdd vdd  t0      sky130_fd_sc_hd__buf_2
xbuf_t1   t1_in  0 0 vdd vdd  t1      sky130_fd_sc_hd__buf_2
xbuf_t2   t2_in  0 0 vdd vdd  t2      sky130_fd_sc_hd__buf_2
xbuf_off  0      0 0 vdd vdd  en_off  sky130_fd_sc_hd__buf_2
xbuf_hi   vdd    0 0 vdd vdd  high    sky130_fd_sc_hd__buf_2
xbuf_lo   0      0 0 vdd vdd  low     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
* copy a at the swept trim (4 in the transient) with the DAC at full scale,
* copy b at trim 0 with the DAC at mid scale, copy off held off by en; settle
* is high in all three, as the logic holds it through the bias wait
vdut_a   vdd     vdd_a    0
xdut_a   vdd_a   0 en  t0 t1 t2     ring_a dac_a pulse_a  high  weldclk_bias
vdut_b   vdd     vdd_b    0
xdut_b   vdd_b   0 en  low low low  ring_b dac_b pulse_b  high  weldclk_bias
voff     vdd     vdd_off  0
xoff     vdd_off 0 en_off t0 t1 t2  ring_off dac_off pulse_off  high  weldclk_bias

* ----------------------------------------------------------------------------
* Ring current source
* ----------------------------------------------------------------------------
* The whole ring would oscillate through the 10 us run, so an NMOS diode holds
* each rail near its running level in place of the stages, and a smaller one
* stands in for the replica stage on rail_det. settle is high, as the logic
* holds it through the bias wait.
.subckt bias_ring_load vdd vss ib_ring idac settle
xheader  vdd vss ib_ring idac settle rail rail_det  weldclk_header
XMRL     rail      rail      vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  ad=11.6  as=11.6  pd=80.58  ps=80.58
XMRD     rail_det  rail_det  vss  vss  sky130_fd_pr__nfet_01v8  w=5   l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
.ends

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ammeters between each bias output and its load
vring_a   ring_la   ring_a    0
vdac_a    dac_a     dac_la    0
vpulse_a  pulse_a   pulse_la  0
vidac_a   idac_la   idac_a    0
xdac_a    vdd 0 dac_la  high high high high high high  high high high  idac_a  weldclk_dac
xring_a   vdd 0 ring_la idac_la  high  bias_ring_load
xpulse_a  vdd 0 low pulse_la low low low  inj_a injb_a det_clk_a  weldclk_pulse

vring_b   ring_lb   ring_b    0
vdac_b    dac_b     dac_lb    0
vpulse_b  pulse_b   pulse_lb  0
vidac_b   idac_lb   idac_b    0
xdac_b    vdd 0 dac_lb  low low low low low high  low low low  idac_b  weldclk_dac
xring_b   vdd 0 ring_lb idac_lb  high  bias_ring_load
xpulse_b  vdd 0 low pulse_lb low low low  inj_b injb_b det_clk_b  weldclk_pulse

vring_off ring_loff ring_off  0
xdac_off  vdd 0 dac_off  high high high high high high  high high high  idac_off  weldclk_dac
xring_off vdd 0 ring_loff idac_off  high  bias_ring_load
xpulse_o  vdd 0 low pulse_off low low low  inj_o injb_o det_clk_o  weldclk_pulse

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* gear, because trap rang at two time steps in the ammeter currents at ff, -40 C
.options method=gear klu

.control
* operating point, copy a at trim 4
op
set ring_op = $&i(vring_a)
set ring_b_op = $&i(vring_b)
set dac_b_op = $&i(vdac_b)
set idac_b_op = $&i(vidac_b)
set pulse_b_op = $&i(vpulse_b)
set vsup = $&v(vdd)

* trim sweep
foreach trim 0 1 2 3 4 5 6 7
  let b2 = floor($trim / 4)
  let b1 = floor($trim / 2) - 2 * b2
  let b0 = $trim - 2 * floor($trim / 2)
  let v0 = b0 * $vsup
  let v1 = b1 * $vsup
  let v2 = b2 * $vsup
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  op
  let ua = i(vring_a) * 1e6
  echo "ib_ring_ua_trim$trim = $&ua"
  set ring_trim$trim = $&ua
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vsup

* supply ramp
* The outputs settle within 1.4 us. A 20 us run gave the same figures but for
* the off copy's leakage, which still creeps.
tran 5n 10u 0 10n
meas tran ring_end    avg i(vring_a)    from=8u  to=10u
meas tran dac_end     avg i(vdac_a)     from=8u  to=10u
meas tran idac_end    avg i(vidac_a)    from=8u  to=10u
meas tran pulse_end   avg i(vpulse_a)   from=8u  to=10u
meas tran ring_b_end  avg i(vring_b)    from=8u  to=10u
meas tran dac_b_end   avg i(vdac_b)     from=8u  to=10u
meas tran idac_b_end  avg i(vidac_b)    from=8u  to=10u
meas tran pulse_b_end avg i(vpulse_b)   from=8u  to=10u
meas tran off_sup     avg i(voff)       from=8u  to=10u
meas tran off_ring    avg i(vring_off)  from=8u  to=10u

* ----------------------------------------------------------------------------
* Start time
* ----------------------------------------------------------------------------
* the last sample outside 5 % of the final value, before the window that
* gives the final value
let early = time lt 8e-6
let late_ring  = (abs(i(vring_a) / ring_end - 1) gt 0.05) * time * early
let late_dac   = (abs(i(vdac_a) / dac_end - 1) gt 0.05) * time * early
let late_idac  = (abs(i(vidac_a) / idac_end - 1) gt 0.05) * time * early
let late_pulse = (abs(i(vpulse_a) / pulse_end - 1) gt 0.05) * time * early
let late_ring_b  = (abs(i(vring_b) / ring_b_end - 1) gt 0.05) * time * early
let late_dac_b   = (abs(i(vdac_b) / dac_b_end - 1) gt 0.05) * time * early
let late_idac_b  = (abs(i(vidac_b) / idac_b_end - 1) gt 0.05) * time * early
let late_pulse_b = (abs(i(vpulse_b) / pulse_b_end - 1) gt 0.05) * time * early
let start_ring_us  = (max(vecmax(late_ring), vecmax(late_ring_b)) - 20e-9) * 1e6
let start_dac_us   = (max(vecmax(late_dac), vecmax(late_dac_b)) - 20e-9) * 1e6
let start_idac_us  = (max(vecmax(late_idac), vecmax(late_idac_b)) - 20e-9) * 1e6
let start_pulse_us = (max(vecmax(late_pulse), vecmax(late_pulse_b)) - 20e-9) * 1e6
let start_us = max(start_ring_us, max(start_dac_us, start_idac_us))

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* every output of both copies must land on its operating point
let settle = ring_end / $ring_op
let miss = abs(settle - 1)
let miss = max(miss, abs(ring_b_end / $ring_b_op - 1))
let miss = max(miss, abs(dac_b_end / $dac_b_op - 1))
let miss = max(miss, abs(idac_b_end / $idac_b_op - 1))
let miss = max(miss, abs(pulse_b_end / $pulse_b_op - 1))
let start_ok = 0
if $ring_op > 10e-6
  if miss < 0.02
    let start_ok = 1
  end
end
let ib_ring_ua  = ring_end * 1e6
let ib_dac_ua   = dac_end * 1e6
let ib_pulse_ua = pulse_end * 1e6
let idac_ua     = idac_end * 1e6
let ib_off_ua   = (abs(off_sup) + abs(off_ring)) * 1e6
echo "start_ok = $&start_ok"
echo "start_us = $&start_us"
echo "start_ring_us = $&start_ring_us"
echo "start_dac_us = $&start_dac_us"
echo "start_idac_us = $&start_idac_us"
echo "start_pulse_us = $&start_pulse_us"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "idac_ua = $&idac_ua"
echo "ib_pulse_ua = $&ib_pulse_ua"
echo "ib_off_ua = $&ib_off_ua"
let trim_ratio = $ring_trim7 / $ring_trim0
echo "trim_ratio = $&trim_ratio"
.endc

.end
