* weldclk_detector timing offset and clock-to-output delay

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells and weldclk_detector come from signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param lead       = 0      $ d source edge minus clk source edge
.param clk_first  = 1n     $ d low here, clears early
.param clk_test   = 5n
.param edge       = 100p

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vdd   vdd          0  {vdd}
Vmid  supply_half  0  {vdd/2}

Vclk  clk_src  0  pwl(0 0  {clk_first} 0  {clk_first+edge} {vdd}  3n {vdd}  {3n+edge} 0
+                    {clk_test} 0  {clk_test+edge} {vdd})
Vd    d_src    0  pwl(0 0  {clk_test+lead} 0  {clk_test+lead+edge} {vdd})

* same cell on both pins, about 50 ps edges at the detector
Xclkdrv  clk_src  0  0  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_2
Xddrv    d_src    0  0  vdd  vdd  d    sky130_fd_sc_hd__clkbuf_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut  vdd  0  clk  d  early  weldclk_detector

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
Xflop  vdd  early  0  0  vdd  vdd  flop_q  sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap

* Steps of up to 5 ps move each sample's offset by at most one bisection step
* against 1 ps steps, at a quarter of the run time.
.tran 1p 7.2n 0 5p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control

* clock to output, d 200 ps ahead
alterparam lead = -200p
reset
run
meas tran early_before find v(early) at=4n
meas tran clk_rise   when v(clk)=v(supply_half)   rise=2
meas tran early_rise when v(early)=v(supply_half) rise=1 td=4n
let clk_to_q = (early_rise - clk_rise) * 1e12
if early_before < 0.2
  echo "clk_to_q_ps = $&clk_to_q"
end

* bisection on how far d leads clk
* The first run has no lead, and the next ones step out from it by 18.75 ps,
* doubling each time, until the decision flips. Every bracket found that way
* is one of the halvings of -300 to 300 ps, so halving it on to 600 ps / 4096
* ends on the same bounds as the full bisection, in fewer runs near the middle.
* The bounds are shell variables because every run starts a new plot.
set lead_low   = -300e-12
set lead_high  = 300e-12
set lead_mid   = 0
set reach      = 18.75e-12
set low_moved  = 0
set high_moved = 0
set searching  = 1
while $searching gt 0
  alterparam lead = $lead_mid
  reset
  run
  meas tran early_end find v(early) at=7n
  if early_end > 0.9
    set lead_low = "$lead_mid"
    set low_moved = 1
  else
    set lead_high = "$lead_mid"
    set high_moved = 1
  end

  let stepping = (($low_moved + $high_moved) eq 1) and ($reach lt 299e-12)
  let width = ($lead_high) - ($lead_low)
  if stepping
    let lead_next = $reach * ($low_moved - $high_moved)
    let reach_next = 2 * $reach
    set reach = "$&reach_next"
    set lead_mid = "$&lead_next"
  else
    if width lt 0.2e-12
      set searching = 0
    else
      let lead_next = ($lead_low + $lead_high) / 2
      set lead_mid = "$&lead_next"
    end
  end
end

* boundary referred to the pins
meas tran clk_pin when v(clk)=v(supply_half) rise=2
meas tran d_pin   when v(d)=v(supply_half)   rise=1
let pin_skew = d_pin - clk_pin - $lead_mid
let offset = -(($lead_low + $lead_high) / 2 + pin_skew) * 1e12
let bracketed = ($lead_low gt -299e-12) and ($lead_high lt 299e-12)
if bracketed
  echo "offset_ps = $&offset"
end
.endc

.end
