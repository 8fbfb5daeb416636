* ----------------------------------------------------------------------------
* weldclk_core.spice  clock multiplier core, leaf blocks wired
* ----------------------------------------------------------------------------

.subckt weldclk_core vdd vss ref en t0 t1 t2 b0 b1 b2 b3 b4 b5 b6
+ d0 d1 d2 d3 d4 d5 s0 s1 s2 inj_en pw0 pw1 r0 r1 r2 r3 r4 settle boost early div_out clk_out

* ----------------------------------------------------------------------------
* Bias and fine DAC
* ----------------------------------------------------------------------------
Xbias   vdd vss en t0 t1 t2 ib_ring ib_dac ib_pulse boost  weldclk_bias
Xdac    vdd vss ib_dac d0 d1 d2 d3 d4 d5 s0 s1 s2 idac  weldclk_dac

* ----------------------------------------------------------------------------
* Ring, injection and output
* ----------------------------------------------------------------------------
Xheader vdd vss ib_ring idac settle rail rail_det  weldclk_header
Xring   vdd vss rail b0 b1 b2 b3 b4 b5 b6 inj injb outp outn tapp tapn  weldclk_ring
Xpulse  vdd vss ref ib_pulse inj_en pw0 pw1 inj injb det_clk  weldclk_pulse
Xbuf    vdd vss outp outn clk_out  weldclk_buffer

* ----------------------------------------------------------------------------
* Divider and detector
* ----------------------------------------------------------------------------
Xdiv    vdd vss tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider
Xdet    vdd vss det_clk div_out early  weldclk_detector
.ends weldclk_core
