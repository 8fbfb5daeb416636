weldclk bias start-up, trim and power-down
* ----------------------------------------------------------------------------
* bias.sp  bias start-up from a supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models and weldclk_bias come from the signoff header

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tramp  = 10u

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

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vdut     vdd     vdd_dut  0
xdut     vdd_dut 0 en t0 t1 t2  ring dac pulse  weldclk_bias

* second copy held off by en
voff     vdd     vdd_off  0
xoff     vdd_off 0 en_off t0 t1 t2  ring_off dac_off pulse_off  weldclk_bias

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* ring header input (as in weldclk_ring), DAC input stack, pulse generator diode
vring      ring_d     ring       0
vdac       dac        dac_d      0
vpulse     pulse      pulse_d    0
xlring     ring_h     ring_d     vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=2     ad=4.64   as=4.64   pd=32.58   ps=32.58
xlring_c   ring_d     ring_d     ring_h     vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58
xldac      dac_d      dac_d      dac_s      0    sky130_fd_pr__nfet_01v8      w=8    l=1     ad=2.32   as=2.32   pd=16.58   ps=16.58   m=64  mult=64
xldac_u    dac_s      dac_d      0          0    sky130_fd_pr__nfet_01v8      w=1    l=16    ad=0.29   as=0.29   pd=2.58    ps=2.58    m=64  mult=64
xlpulse    pulse_d    pulse_d    0          0    sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58

vring_off  ring_doff  ring_off   0
xlring_o   ring_hoff  ring_doff  vdd        vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=2     ad=4.64   as=4.64   pd=32.58   ps=32.58
xlring_co  ring_doff  ring_doff  ring_hoff  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58
xldac_o    dac_off    dac_off    dac_soff   0    sky130_fd_pr__nfet_01v8      w=8    l=1     ad=2.32   as=2.32   pd=16.58   ps=16.58   m=64  mult=64
xldac_uo   dac_soff   dac_off    0          0    sky130_fd_pr__nfet_01v8      w=1    l=16    ad=0.29   as=0.29   pd=2.58    ps=2.58    m=64  mult=64
xlpulse_o  pulse_off  pulse_off  0          0    sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap

.control
* operating point at trim 4
op
set ring_op = $&i(vring)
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
  let ua = i(vring) * 1e6
  echo "ib_ring_ua_trim$trim = $&ua"
  set ring_trim$trim = $&ua
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $vsup

* supply ramp
tran 20n 40u 0 50n
meas tran ring_end   avg i(vring)      from=35u  to=40u
meas tran dac_end    avg i(vdac)       from=35u  to=40u
meas tran pulse_end  avg i(vpulse)     from=35u  to=40u
meas tran off_sup    avg i(voff)       from=35u  to=40u
meas tran off_ring   avg i(vring_off)  from=35u  to=40u

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
let settle = ring_end / $ring_op
let start_ok = 0
if $ring_op > 10e-6
  if abs(settle - 1) < 0.2
    let start_ok = 1
  end
end
let ib_ring_ua  = ring_end * 1e6
let ib_dac_ua   = dac_end * 1e6
let ib_pulse_ua = pulse_end * 1e6
let ib_off_ua   = (abs(off_sup) + abs(off_ring)) * 1e6
echo "start_ok = $&start_ok"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_pulse_ua = $&ib_pulse_ua"
echo "ib_off_ua = $&ib_off_ua"
let trim_ratio = $ring_trim7 / $ring_trim0
echo "trim_ratio = $&trim_ratio"
.endc

.end
