* weldclk_pulse pulse width and det_clk delay at each width setting

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells, weldclk_pulse and weldclk_detector come from signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param en_level         = 1
.param pw0_level        = 0
.param pw1_level        = 0
.param ib_pulse_nominal = 10u

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vdd   vdd       0  {vdd}
Vmid  ring_mid  0  {vdd/2}

* 50 MHz reference through a clock-tree buffer
Vref  ref_src  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Xrefbuf  ref_src  0  0  vdd  vdd  ref  sky130_fd_sc_hd__clkbuf_4

* controls through kit cells
Ven   en_src   0  {en_level*vdd}
Vpw0  pw0_src  0  {pw0_level*vdd}
Vpw1  pw1_src  0  {pw1_level*vdd}
Xenbuf   en_src   0  0  vdd  vdd  en   sky130_fd_sc_hd__buf_2
Xpw0buf  pw0_src  0  0  vdd  vdd  pw0  sky130_fd_sc_hd__buf_2
Xpw1buf  pw1_src  0  0  vdd  vdd  pw1  sky130_fd_sc_hd__buf_2

* bias current, sourced as the bias block will
Ibias  vdd  ib_pulse  {ib_pulse_nominal}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut  vdd  0  ref  ib_pulse  en  pw0  pw1  inj  injb  det_clk  weldclk_pulse

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* ring injection transmission gate, both ends at the ring's mid rail
XMinjn  ring_mid  inj   ring_mid  0    sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMinjp  ring_mid  injb  ring_mid  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* divider load input, taken as one retiming flop
Xloadff  0  inj  0  0  vdd  vdd  load_q  sky130_fd_sc_hd__dfxtp_1

* detector on det_clk
Xdivbuf   0    0      0  vdd  vdd  div_out  sky130_fd_sc_hd__buf_2
Xdet      vdd  0      det_clk  div_out  early  weldclk_detector
Xearlyff  0    early  0  0    vdd  vdd  early_q  sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap
* 24 ns, so that the second det_clk edge of the widest setting lies inside the run
.tran 2p 24n

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control

* The null figure is the loop bench's transistor fit at tt, pw = 01 (pulse
* centre to the natural tapp edge that gets no correction, plus tapp to
* div_out). Only tt is judged against it, the other corners are for reference.
let null_delay = 453e-12

foreach setting 0 1 2 3
  let pw0_value = $setting % 2
  let pw1_value = floor($setting / 2)
  alterparam pw0_level = $&pw0_value
  alterparam pw1_level = $&pw1_value
  reset
  run

  * zeroed first, so that a failed measure shows as an absurd figure
  let inj_rise = 0
  let inj_fall = 0
  let det_rise = 0
  meas tran inj_rise  when v(inj)=v(ring_mid)     rise=2
  meas tran inj_fall  when v(inj)=v(ring_mid)     fall=2
  meas tran det_rise  when v(det_clk)=v(ring_mid) rise=2

  let width = (inj_fall - inj_rise) * 1e12
  let det_delay = (det_rise - (inj_rise + inj_fall) / 2) * 1e12
  let null_skew = det_delay - const.null_delay * 1e12
  echo "width_pw{$setting}_ps = $&width"
  echo "det_delay_pw{$setting}_ps = $&det_delay"
  echo "null_skew_pw{$setting}_ps = $&null_skew"
end

* det_clk high time, first reference cycle of the widest pulse
let det_first = 0
let det_end = 0
meas tran det_first when v(det_clk)=v(ring_mid) rise=1
meas tran det_end   when v(det_clk)=v(ring_mid) fall=1
let det_high = (det_end - det_first) * 1e12
echo "det_clk_high_ps = $&det_high"

* inj and injb crossings, widest pulse
meas tran injb_fall when v(injb)=v(ring_mid) fall=2
meas tran injb_rise when v(injb)=v(ring_mid) rise=2
let lead_skew = (injb_fall - inj_rise) * 1e12
let trail_skew = (injb_rise - inj_fall) * 1e12
echo "inj_lead_skew_ps = $&lead_skew"
echo "inj_trail_skew_ps = $&trail_skew"

* disabled, every output must stay at rest
alterparam en_level = 0
reset
run
meas tran inj_peak   max v(inj)
meas tran injb_dip   min v(injb)
meas tran det_peak   max v(det_clk)
let excursion = inj_peak + (v(vdd)[0] - injb_dip) + det_peak
echo "disabled_excursion_v = $&excursion"
.endc

.end
