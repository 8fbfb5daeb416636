weldclk fine DAC transfer and monotonicity
* ----------------------------------------------------------------------------
* dac.sp  fine DAC steps from the bias at trims 0 and 7
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models, kit cells, weldclk_bias, weldclk_dac and weldclk_header come from the
* signoff header

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsupply  vdd   0  dc {vdd}

ven      en_in  0  dc {vdd}
vt0      t0_in  0  dc 0
vt1      t1_in  0  dc 0
vt2      t2_in  0  dc 0
vd0      d0_in  0  dc 0
vd1      d1_in  0  dc 0
vd2      d2_in  0  dc 0
vd3      d3_in  0  dc 0
vd4      d4_in  0  dc 0
vd5      d5_in  0  dc 0
vs0      s0_in  0  dc 0
vs1      s1_in  0  dc 0
vs2      s2_in  0  dc 0

xbuf_en  en_in  0 0 vdd vdd  en  sky130_fd_sc_hd__buf_2
xbuf_t0  t0_in  0 0 vdd vdd  t0  sky130_fd_sc_hd__buf_2
xbuf_t1  t1_in  0 0 vdd vdd  t1  sky130_fd_sc_hd__buf_2
xbuf_t2  t2_in  0 0 vdd vdd  t2  sky130_fd_sc_hd__buf_2
xbuf_d0  d0_in  0 0 vdd vdd  d0  sky130_fd_sc_hd__buf_2
xbuf_d1  d1_in  0 0 vdd vdd  d1  sky130_fd_sc_hd__buf_2
xbuf_d2  d2_in  0 0 vdd vdd  d2  sky130_fd_sc_hd__buf_2
xbuf_d3  d3_in  0 0 vdd vdd  d3  sky130_fd_sc_hd__buf_2
xbuf_d4  d4_in  0 0 vdd vdd  d4  sky130_fd_sc_hd__buf_2
xbuf_d5  d5_in  0 0 vdd vdd  d5  sky130_fd_sc_hd__buf_2
xbuf_s0  s0_in  0 0 vdd vdd  s0  sky130_fd_sc_hd__buf_2
xbuf_s1  s1_in  0 0 vdd vdd  s1  sky130_fd_sc_hd__buf_2
xbuf_s2  s2_in  0 0 vdd vdd  s2  sky130_fd_sc_hd__buf_2
xbuf_lo  0      0 0 vdd vdd  low sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
vbias    vdd       vdd_bias  0
vdac     vdd       vdd_dac   0
xbias    vdd_bias  0  en t0 t1 t2  ring ib_dac pulse  low             weldclk_bias
xdac     vdd_dac   0  ib_dac  d0 d1 d2 d3 d4 d5  s0 s1 s2  idac        weldclk_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The ring's current source takes idac and ib_ring with settle low, as in
* tracking. Its rail is held at the running level of 0.9 V in place of the
* ring, and an NMOS diode stands in for the replica stage on rail_det.
* rail_det is held at the rail's level too, because the replica amplifier's
* loop made most operating points fall back to gmin stepping and doubled the
* run. No gate on rail_det reaches idac, so the steps are unchanged. The
* diode stays, so that every sample draws the same mismatch.
vidac     idac_d    idac      0
vring     ring_d    ring      0
xheader   vdd  0  ring_d  idac_d  low  rail  rail_det               weldclk_header
vrail     rail      0         dc 0.9
vdet      rail_det  0         dc 0.9
xlrail    rail_det  rail_det  0  0  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
xlpulse   pulse     pulse     0  0  sky130_fd_pr__nfet_01v8  w=2  l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
* vectors made before the first analysis live in the const plot, so they
* survive the destroy that follows each operating point
let full = vector(512)
let fine = vector(64)
let trims = vector(2)
let trims[1] = 7
let pass = 0
let code = 0
let vsup = 0
let supply = 0

op
let vsup = v(vdd)
destroy all

* lowest and highest trim, where the unit runs weakest and strongest
while pass < 2
  let trim = trims[pass]
  let rest = trim
  let bit = rest - 2 * floor(rest / 2)
  let u0 = bit * vsup
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let u1 = bit * vsup
  let rest = floor(rest / 2)
  let u2 = rest * vsup
  alter vt0 dc = $&u0
  alter vt1 dc = $&u1
  alter vt2 dc = $&u2

* every 9-bit code, d5..d0 then s2..s0
  let code = 0
  while code < 512
    let rest = code
    let bit = rest - 2 * floor(rest / 2)
    let w0 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let w1 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let w2 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let v0 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let v1 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let v2 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let v3 = bit * vsup
    let rest = floor(rest / 2)
    let bit = rest - 2 * floor(rest / 2)
    let v4 = bit * vsup
    let rest = floor(rest / 2)
    let v5 = rest * vsup
    alter vs0 dc = $&w0
    alter vs1 dc = $&w1
    alter vs2 dc = $&w2
    alter vd0 dc = $&v0
    alter vd1 dc = $&v1
    alter vd2 dc = $&v2
    alter vd3 dc = $&v3
    alter vd4 dc = $&v4
    alter vd5 dc = $&v5
    op
    let full[code] = i(vidac)
    * bias and DAC supplies plus both ring mirror inputs
    if code eq 511
      let supply = i(vbias) + i(vdac) + i(vring) + i(vidac)
    end
    destroy all
    let code = code + 1
  end

* fine codes are the ones with s2..s0 low
  let code = 0
  while code < 64
    let fine[code] = full[8 * code]
    let code = code + 1
  end

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
  let lsb = (fine[63] - fine[0]) / 63
  let step_min = fine[1] - fine[0]
  let code = 1
  while code < 63
    let step = fine[code + 1] - fine[code]
    if step < step_min
      let step_min = step
    end
    let code = code + 1
  end
  let min_step_lsb = step_min / lsb

  let mean_step = (full[511] - full[0]) / 511
  let step_max = full[1] - full[0]
  let step_min = step_max
  let code_max = 0
  let code_min = 0
  let code = 1
  while code < 511
    let step = full[code + 1] - full[code]
    if step > step_max
      let step_max = step
      let code_max = code
    end
    if step < step_min
      let step_min = step
      let code_min = code
    end
    let code = code + 1
  end
  let max_step_codes = step_max / mean_step
  let min_step_codes = step_min / mean_step

  let idac_full_ua = full[511] * 1e6
  let lsb_na       = lsb * 1e9
  let power_uw     = vsup * supply * 1e6
  set trim_name = "trim_$&trim"
  echo "min_step_lsb = $&min_step_lsb"
  echo "max_step_codes = $&max_step_codes"
  echo "min_step_codes = $&min_step_codes"
  echo "{$trim_name}_max_step_from_code = $&code_max"
  echo "{$trim_name}_min_step_from_code = $&code_min"
  echo "{$trim_name}_idac_full_ua = $&idac_full_ua"
  echo "{$trim_name}_lsb_na = $&lsb_na"
  echo "{$trim_name}_power_uw = $&power_uw"
  let pass = pass + 1
end
.endc

.end
