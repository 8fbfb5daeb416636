* weldclk_pulse pulse width and det_clk timing on the running ring

* ----------------------------------------------------------------------------
* pulse.sp  pulse width and det_clk timing on the running ring
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells and the weldclk blocks are supplied by signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param en_level  = 1
.param pw0_level = 0
.param pw1_level = 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vkit  vkit  0  {vdd}

* 50 MHz reference through a clock-tree buffer
Vref     ref_src  0  pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
Xrefbuf  ref_src  0  0  vkit  vkit  ref  sky130_fd_sc_hd__clkbuf_4

* pulse controls, each through a kit buffer
Ven      en_src   0  {en_level*vdd}
Vpw0     pw0_src  0  {pw0_level*vdd}
Vpw1     pw1_src  0  {pw1_level*vdd}
Xenbuf   en_src   0  0  vkit  vkit  inj_en  sky130_fd_sc_hd__buf_2
Xpw0buf  pw0_src  0  0  vkit  vkit  pw0     sky130_fd_sc_hd__buf_2
Xpw1buf  pw1_src  0  0  vkit  vkit  pw1     sky130_fd_sc_hd__buf_2

* fixed codes through two kit cells: trim 4, band 4, code 126, N = 16
Xhigh  0     0  0  vkit  vkit  high  sky130_fd_sc_hd__inv_1
Xlow   vkit  0  0  vkit  vkit  low   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut  vdd 0 ref ib_pulse inj_en pw0 pw1 inj injb det_clk  weldclk_pulse

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The running ring carries the injection switch between its swinging p1 and
* n1, and the bias block feeds ib_pulse. The header's settle is held high so
* that its gate line follows the ring's start within the run.
Xbias  vdd 0 high low low high ib_ring ib_dac ib_pulse low  weldclk_bias
Xdac   vdd 0 ib_dac high high high high low low low high high idac  weldclk_dac
Xheader  vdd 0 ib_ring idac high rail rail_det  weldclk_header
Xring  vdd 0 rail low low low low high high high inj injb outp outn tapp tapn  weldclk_ring
Xbuf   vdd 0 outp outn clk_out  weldclk_buffer
Ctree  clk_out  0  180f

* divider reload on inj, detector on det_clk, the logic's input cells
Xdiv       vdd 0 tapp tapn inj low low low low high div_out  weldclk_divider
Xdet       vdd 0 det_clk div_out early  weldclk_detector
Xearly_in  early    0  0  vkit  vkit  early_q  sky130_fd_sc_hd__inv_1
Xdiv_in    div_out  0  0  vkit  vkit  div_in   sky130_fd_sc_hd__buf_1

* ring started off its metastable point
.ic v(xring.p1)={vdd} v(xring.n1)=0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap
* The second reference edge is timed, clear of the start-up. The step is
* capped at 10 ps. Against a 5 ps cap, which took twice as long, no width or
* det_clk delay moved by more than 0.7 ps.
.tran 2p 24n 0 10p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control

* width and det_clk delay at each setting
foreach setting 0 1 2 3
  let pw0_value = $setting % 2
  let pw1_value = floor($setting / 2)
  alterparam pw0_level = $&pw0_value
  alterparam pw1_level = $&pw1_value
  reset
  run
  let half = v(vdd)[0] / 2

  meas tran inj_rise_$setting  when v(inj)=$&half     rise=2
  meas tran inj_fall_$setting  when v(inj)=$&half     fall=2
  meas tran det_rise_$setting  when v(det_clk)=$&half rise=2

  let width_ps = (inj_fall_$setting - inj_rise_$setting) * 1e12
  let delay_ps = (det_rise_$setting - (inj_rise_$setting + inj_fall_$setting) / 2) * 1e12
  set width_$setting = $&width_ps
  set delay_$setting = $&delay_ps
  echo "width_pw{$setting}_ps = $&width_ps"
  echo "det_delay_pw{$setting}_ps = $&delay_ps"
end

* The half-width replica must hold det_clk at a fixed delay from the pulse centre.
let track_ps = $delay_1 - $delay_0
echo "det_track_pw1_ps = $&track_ps"
let track_ps = $delay_2 - $delay_0
echo "det_track_pw2_ps = $&track_ps"
let track_ps = $delay_3 - $delay_0
echo "det_track_pw3_ps = $&track_ps"

* widest setting, still loaded
meas tran det_first  when v(det_clk)=$&half  rise=1
meas tran det_end    when v(det_clk)=$&half  fall=1
meas tran injb_fall  when v(injb)=$&half     fall=2
meas tran injb_rise  when v(injb)=$&half     rise=2
let det_high = (det_end - det_first) * 1e12
let lead_skew = (injb_fall - inj_rise_3) * 1e12
let trail_skew = (injb_rise - inj_fall_3) * 1e12
echo "det_clk_high_ps = $&det_high"
echo "inj_lead_skew_ps = $&lead_skew"
echo "inj_trail_skew_ps = $&trail_skew"

* disabled, with the ring still running
alterparam en_level = 0
reset
run
meas tran inj_peak  max v(inj)      from=1n to=24n
meas tran injb_dip  min v(injb)     from=1n to=24n
meas tran det_peak  max v(det_clk)  from=1n to=24n
let injb_drop = v(vdd)[0] - injb_dip
echo "disabled_inj_max_v = $&inj_peak"
echo "disabled_injb_drop_v = $&injb_drop"
echo "disabled_det_clk_max_v = $&det_peak"
.endc

.end
