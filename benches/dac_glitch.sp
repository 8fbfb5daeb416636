weldclk fine DAC code-change glitch charge
* ----------------------------------------------------------------------------
* dac_glitch.sp  charge moved by single-code DAC steps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models, kit cells, weldclk_bias, weldclk_dac and weldclk_header come from the
* signoff header

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tstart  = 100n
.param hold    = 50n
.param edge    = 50p
.param down    = 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The code alternates 8m+7 and 8m+8 every hold, so the s bits toggle each hold
* and d5..d0 count up on every carry. The down sweep inverts every bit, which
* turns each step into 504-8m to 503-8m.
.param lo = {vdd * down}
.param hi = {vdd * (1 - down)}

vsupply  vdd    0  dc {vdd}

ven      en_in  0  dc {vdd}
vt0      t0_in  0  dc 0
vt1      t1_in  0  dc 0
vt2      t2_in  0  dc {vdd}

vs       s_in   0  pulse({hi} {lo} {tstart + hold} {edge} {edge} {hold - edge} {2 * hold})
vd0      d0_in  0  pulse({lo} {hi} {tstart + hold}            {edge} {edge} {2 * hold - edge}  {4 * hold})
vd1      d1_in  0  pulse({lo} {hi} {tstart + hold + 2 * hold}  {edge} {edge} {4 * hold - edge}  {8 * hold})
vd2      d2_in  0  pulse({lo} {hi} {tstart + hold + 6 * hold}  {edge} {edge} {8 * hold - edge}  {16 * hold})
vd3      d3_in  0  pulse({lo} {hi} {tstart + hold + 14 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
vd4      d4_in  0  pulse({lo} {hi} {tstart + hold + 30 * hold} {edge} {edge} {32 * hold - edge} {64 * hold})
vd5      d5_in  0  pulse({lo} {hi} {tstart + hold + 62 * hold} {edge} {edge} {64 * hold - edge} {128 * hold})

xbuf_en  en_in  0 0 vdd vdd  en  sky130_fd_sc_hd__buf_2
xbuf_t0  t0_in  0 0 vdd vdd  t0  sky130_fd_sc_hd__buf_2
xbuf_t1  t1_in  0 0 vdd vdd  t1  sky130_fd_sc_hd__buf_2
xbuf_t2  t2_in  0 0 vdd vdd  t2  sky130_fd_sc_hd__buf_2
xbuf_lo  0      0 0 vdd vdd  low sky130_fd_sc_hd__buf_2

xbuf_d0  d0_in  0 0 vdd vdd  d0  sky130_fd_sc_hd__buf_1
xbuf_d1  d1_in  0 0 vdd vdd  d1  sky130_fd_sc_hd__buf_1
xbuf_d2  d2_in  0 0 vdd vdd  d2  sky130_fd_sc_hd__buf_1
xbuf_d3  d3_in  0 0 vdd vdd  d3  sky130_fd_sc_hd__buf_1
xbuf_d4  d4_in  0 0 vdd vdd  d4  sky130_fd_sc_hd__buf_1
xbuf_d5  d5_in  0 0 vdd vdd  d5  sky130_fd_sc_hd__buf_1
xbuf_s0  s_in   0 0 vdd vdd  s0  sky130_fd_sc_hd__buf_1
xbuf_s1  s_in   0 0 vdd vdd  s1  sky130_fd_sc_hd__buf_1
xbuf_s2  s_in   0 0 vdd vdd  s2  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xbias    vdd  0  en t0 t1 t2  ring ib_dac pulse  low             weldclk_bias
xdac     vdd  0  ib_dac  d0 d1 d2 d3 d4 d5  s0 s1 s2  idac        weldclk_dac

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The ring's current source takes idac and ib_ring with settle low. Its rail
* is held at the running level of 0.9 V in place of the ring, and an NMOS
* diode stands in for the replica stage on rail_det.
vidac     idac_h    idac      0
xheader   vdd  0  ring  idac_h  low  rail  rail_det                 weldclk_header
vrail     rail      0         dc 0.9
xlrail    rail_det  rail_det  0  0  sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58
xlpulse   pulse     pulse     0  0  sky130_fd_pr__nfet_01v8  w=2  l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap klu
.control
* made before the first analysis, so it lives in the const plot and
* survives the second transient
let glitch_max = 0
let sweep = 0

while sweep < 2
  if sweep eq 1
    alterparam down = 1
    reset
  end
  tran 20p 6.4u 0 200p

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The charge is read in the rail current and referred to idac by the current
* source's own gain, taken between the first and the last settled hold. At the
* idac port the 24 mirror gates' charge swamped the step.
  meas tran rail_first  avg i(vrail) from=140e-9 to=148e-9
  meas tran idac_first  avg i(vidac) from=140e-9 to=148e-9
  meas tran rail_last   avg i(vrail) from=6.39e-6 to=6.398e-6
  meas tran idac_last   avg i(vidac) from=6.39e-6 to=6.398e-6
  let gain = (rail_last - rail_first) / (idac_last - idac_first)
  echo "mirror_gain = $&gain"

* Carry m falls at tstart + hold + 2 hold m. The settled current is the mean
* over the last 5 ns of the hold, because a single sample of a current through
* a capacitance carries the trap rule's alternating error.
  let m = 0
  while m < 63
    let t_edge  = 150e-9 + 100e-9 * m
    let t_stop  = t_edge + 40e-9
    let t_late  = t_edge + 44e-9
    let t_end   = t_edge + 49e-9
    * preset both results, so that a failed measure shows as a huge figure
    let charge  = 1
    let tail    = 1
    meas tran charge  integ i(vrail) from=$&t_edge to=$&t_stop
    meas tran tail    integ i(vrail) from=$&t_late to=$&t_end
    let glitch = (charge - tail * 40 / 5) / gain * 1e15
    if sweep eq 0
      let from = 8 * m + 7
      let to   = 8 * m + 8
    else
      let from = 504 - 8 * m
      let to   = 503 - 8 * m
    end
    set from_code = "$&from"
    echo "glitch_fc_{$from_code}_$&to = $&glitch"
    if abs(glitch) > glitch_max
      let glitch_max = abs(glitch)
    end
    let m = m + 1
  end
  let sweep = sweep + 1
end

echo "glitch_max_fc = $&glitch_max"
.endc

.end
