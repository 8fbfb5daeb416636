weldclk header settle edge and rail_det on the running ring
* ----------------------------------------------------------------------------
* header.sp  settle edge, filter hold and rail_det on the running ring
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models, kit cells and the weldclk blocks come from the signoff header

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param settle_level = 1
.param settle_fall  = 400n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsupply  vdd      0  dc {vdd}
vcore    vcore    0  dc {vdd}
vbuf     vbuf     0  dc {vdd}

vhigh    high_in  0  dc {vdd}
vlow     low_in   0  dc 0
vsettle  settle_in  0  pwl(0 {settle_level*vdd} {settle_fall} {settle_level*vdd} {settle_fall+50p} 0)
vload    load_in    0  pwl(0 {vdd} {settle_fall} {vdd} {settle_fall+50p} 0)

* trim 4, band 6, code 256: d5 alone
xhigh    high_in    0 0 vdd vdd  one      sky130_fd_sc_hd__buf_2
xlow     low_in     0 0 vdd vdd  zero     sky130_fd_sc_hd__buf_2
xsettle  settle_in  0 0 vdd vdd  settle   sky130_fd_sc_hd__buf_2
xload    load_in    0 0 vdd vdd  load_en  sky130_fd_sc_hd__buf_2

* ring start, a short kick off the metastable point after the operating point
ikick    0  outp  pulse(0 200u 100p 20p 20p 180p 1)

* small-signal probe of the gate filter, no current at DC
iprobe   vcore  ib_ring  dc 0  ac 1u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The bias's start driver is released at the end of the bias wait, before the
* trim search, so it is off here as it is when settle falls.
xbias    vdd  0  one  zero zero one  ib_ring  ib_dac  ib_pulse  zero                   weldclk_bias
xdac     vdd  0  ib_dac  zero zero zero zero zero one  zero zero zero  idac              weldclk_dac
* The header and ring have a supply of their own, whose current stands for the ring's.
xheader  vcore  0  ib_ring  idac  settle  rail  rail_det                              weldclk_header
xring    vcore  0  rail  zero zero zero zero zero zero one  zero one  outp outn tapp tapn  weldclk_ring

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The clock tree is lumped as in the ring bench, and ib_pulse sinks into a
* diode in place of the pulse generator. The ring's core sees the divider only
* through its tap buffers, so two kit inverters stand for the divider's inputs
* and keep the run short.
xbuffer  vbuf  0  outp  outn  clk_out  weldclk_buffer
ctree    clk_out  0  180f
xtapp    tapp  0 0 vdd vdd  tapp_load  sky130_fd_sc_hd__inv_2
xtapn    tapn  0 0 vdd vdd  tapn_load  sky130_fd_sc_hd__inv_2
xmpulse  ib_pulse  ib_pulse  0  0  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* rail_det draw of one full-size stage switching once a reference period, on
* until the settle edge
xrload   rail_det  load_mid  0  sky130_fd_pr__res_xhigh_po_0p35  l=25
vlsense  load_mid  load_sw   dc 0
xmload   load_sw   load_en   0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap klu
.tran 25p 1710n 0 25p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control
run
let half = v(vdd)[0] / 2
let edge = 400n
let late = 400n + 64 * 20n

* frequency over 16 ring cycles before the settle edge, after it and 64 reference cycles on
meas tran before_first  when v(tapp)=$&half  rise=1   td=372n
meas tran before_last   when v(tapp)=$&half  rise=17  td=372n
meas tran after_first   when v(tapp)=$&half  rise=1   td=$&edge
meas tran after_last    when v(tapp)=$&half  rise=17  td=$&edge
meas tran late_first    when v(tapp)=$&half  rise=1   td=$&late
meas tran late_last     when v(tapp)=$&half  rise=17  td=$&late
let f_before = 16 / (before_last - before_first)
let f_after  = 16 / (after_last - after_first)
let f_late   = 16 / (late_last - late_first)
let step_pct = 100 * (f_after / f_before - 1)
let late_pct = 100 * (f_late / f_before - 1)
let ring_mhz = f_before / 1e6
echo "ring_mhz = $&ring_mhz"
echo "settle_step_pct = $&step_pct"
echo "settle_late_pct = $&late_pct"

* rail_det against rail, loaded until the settle edge and unloaded at the end
meas tran rail_loaded   avg v(rail)      from=360n   to=400n
meas tran det_loaded    avg v(rail_det)  from=360n   to=400n
meas tran load_current  avg i(vlsense)   from=360n   to=400n
meas tran rail_free     avg v(rail)      from=1640n  to=1680n
meas tran det_free      avg v(rail_det)  from=1640n  to=1680n
meas tran ring_current  avg i(vcore)     from=360n   to=400n
let free_mv = 1000 * (det_free - rail_free)
let loaded_mv = 1000 * (det_loaded - rail_loaded)
let load_ua = 1e6 * load_current
echo "rail_v = $&rail_free"
echo "rail_det_offset_mv = $&free_mv"
echo "rail_det_offset_load_mv = $&loaded_mv"
echo "rail_det_load_ua = $&load_ua"

* One stage's two outputs rise once each ring period, so a stage that switches
* once a reference period draws an eighth of the ring's charge per ring period.
let stage_ua = -1e6 * ring_current / f_before / 8 / 20n
echo "stage_draw_ua = $&stage_ua"
let cover = load_ua / stage_ua
echo "rail_det_load_ratio = $&cover"

* gate filter with settle low
alterparam settle_level = 0
reset
ac dec 20 100 1meg
let filter = db(v(xheader.gate) / v(ib_ring))
meas ac pole_hz when filter=-3 fall=1
let pole_khz = pole_hz / 1e3
echo "filter_pole_khz = $&pole_khz"
.endc

.end
