weldclk buffer duty cycle on the running ring
* ----------------------------------------------------------------------------
* buffer.sp  buffer duty cycle on the ring at both band ends
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* models, kit cells and the weldclk blocks come from the signoff header

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vsupply  vdd      0  dc {vdd}
vbuf     vbuf     0  dc {vdd}
vtree    vtree    0  dc {vdd}

vhigh    high_in  0  dc {vdd}
vlow     low_in   0  dc 0
vt0      t0_in    0  dc 0
vt1      t1_in    0  dc 0
vt2      t2_in    0  dc {vdd}
vbl      bl_in    0  dc 0
vbh      bh_in    0  dc {vdd}
vcl      cl_in    0  dc {vdd}
vch      ch_in    0  dc 0

* Band and code run only between band 4 code 126, band 0 code 0 and band 7
* code 511, so b0..b3 share one driver and b4..b6 another. Likewise d0..d3,
* s1 and s2 share cl and d4, d5 and s0 share ch.
xhigh    high_in  0 0 vdd vdd  one   sky130_fd_sc_hd__buf_2
xlow     low_in   0 0 vdd vdd  zero  sky130_fd_sc_hd__buf_2
xbuf_t0  t0_in    0 0 vdd vdd  t0    sky130_fd_sc_hd__buf_2
xbuf_t1  t1_in    0 0 vdd vdd  t1    sky130_fd_sc_hd__buf_2
xbuf_t2  t2_in    0 0 vdd vdd  t2    sky130_fd_sc_hd__buf_2
xbuf_bl  bl_in    0 0 vdd vdd  bl    sky130_fd_sc_hd__buf_2
xbuf_bh  bh_in    0 0 vdd vdd  bh    sky130_fd_sc_hd__buf_2
xbuf_cl  cl_in    0 0 vdd vdd  cl    sky130_fd_sc_hd__buf_2
xbuf_ch  ch_in    0 0 vdd vdd  ch    sky130_fd_sc_hd__buf_2

* ring start, a short kick off the metastable point after the operating point
ikick    0  outp  pulse(0 200u 100p 20p 20p 180p 1)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xbias    vdd   0  one  t0 t1 t2  ib_ring  ib_dac  ib_pulse  zero              weldclk_bias
xdac     vdd   0  ib_dac  cl cl cl cl ch ch  ch cl cl  idac                   weldclk_dac
* settle high, so the header's gate line follows the ring's start within the run
xheader  vdd   0  ib_ring  idac  one   rail  rail_det                          weldclk_header
xring    vdd   0  rail  bl bl bl bl bh bh bh  zero one  outp outn tapp tapn     weldclk_ring
xbuffer  vbuf  0  outp  outn  clk_out                                         weldclk_buffer

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* clock-tree roots, each output on its own net
xtree0   clk_out  0 0 vtree vtree  tree0  sky130_fd_sc_hd__clkbuf_16
xtree1   clk_out  0 0 vtree vtree  tree1  sky130_fd_sc_hd__clkbuf_16
xtree2   clk_out  0 0 vtree vtree  tree2  sky130_fd_sc_hd__clkbuf_16
xtree3   clk_out  0 0 vtree vtree  tree3  sky130_fd_sc_hd__clkbuf_16
cw_tree  clk_out  0 150f   $ clock-tree wire

* divider on the taps at N = 16, pulse generator's bias input
xdivider vdd  0  tapp tapn zero  zero zero zero zero one  div_out            weldclk_divider
xdetect  div_out  0 0 vdd vdd  detect  sky130_fd_sc_hd__inv_1
xmpulse  ib_pulse  ib_pulse  0  0  sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap klu
.control
* vectors made before the first analysis live in the const plot, so they
* survive the destroy that follows each run
let centre = vector(8) * 0
let target = 566e6
let trim = 4
let searching = 1
let guess = target
let pass = 0
let band = 0
let freq = 0
let duty = 0
let power = 0
let delay = 0
let count = 0
let settle = 6
let cycles = 8
let vsup = 0
let vmid = 0
let tstep = 0
let tstop = 0

op
let vsup = v(vdd)
let vmid = vsup / 2
destroy all

* ----------------------------------------------------------------------------
* Trim search at band 4, code 126
* ----------------------------------------------------------------------------
* Walk from trim 4 towards the target until two neighbours bracket it, the
* same search as the ring bench's.
while searching > 0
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
  alter vbl dc = 0
  alter vbh dc = $&vsup
  alter vcl dc = $&vsup
  alter vch dc = 0

* 50 steps a cycle at the guess, and room for a ring at 0.8 of it. A slower
* ring is run again with room for half the guess, on the same steps, so the
* longer run repeats the shorter one and goes on.
  set reach = 0.8
  set short = 1
  while $short gt 0
    let tstep = 1 / (guess * 50)
    let tstop = 1e-9 + (settle + cycles + 1) / (guess * $reach)
    tran $&tstep $&tstop 0 $&tstep

* count the rising edges first, so that no measure can fail
    let above = v(tapp) gt vmid
    let last = length(above) - 1
    let rises = above[1,last] gt above[0,last - 1]
    let count = mean(rises) * last
    set short = 0
    if count < settle + cycles
      if $reach gt 0.5
        set reach = 0.5
        set short = 1
        destroy all
      else
        echo "error: trim $&trim gives $&count edges, fewer than $&settle + $&cycles"
        quit 1
      end
    end
  end
  meas tran tfirst when v(tapp)=$&vmid rise=$&settle
  let k = settle + cycles
  meas tran tlast when v(tapp)=$&vmid rise=$&k
  let freq = cycles / (tlast - tfirst)
  let centre[trim] = freq
  destroy all

  let searching = 0
  if freq < target
    if trim < 7
      if centre[trim + 1] eq 0
        let trim = trim + 1
        let guess = freq * 1.17
        let searching = 1
      end
    end
  else
    if trim > 0
      if centre[trim - 1] eq 0
        let trim = trim - 1
        let guess = freq / 1.17
        let searching = 1
      end
    end
  end
end

* nearest centre on a log scale
let best = -1
let error_best = 1e9
let k = 0
while k < 8
  if centre[k] > 0
    let error = abs(ln(centre[k] / target))
    if error < error_best
      let error_best = error
      let best = k
    end
  end
  let k = k + 1
end
let trim = best
echo "trim_chosen = $&trim"
let k = 0
while k < 8
  if centre[k] > 0
    let fcentre = centre[k] / 1e6
    set measured = "$&k"
    echo "trim_{$measured}_centre_mhz = $&fcentre"
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Duty cycle at band 0 code 0 and band 7 code 511
* ----------------------------------------------------------------------------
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

while pass < 2
  if pass eq 0
    let band = 0
    let code = 0
    alter vbl dc = $&vsup
    alter vbh dc = $&vsup
    alter vcl dc = 0
    alter vch dc = 0
    let guess = centre[trim] / 1.7
    set point = "band_0_code_0"
  else
    let band = 7
    let code = 511
    alter vbl dc = 0
    alter vbh dc = 0
    alter vcl dc = $&vsup
    alter vch dc = $&vsup
    let guess = centre[trim] * 1.7
    set point = "band_7_code_511"
  end

* 200 steps a cycle, since a 1 % duty error is 12 ps at 800 MHz, and the
* same room as in the trim search
  set reach = 0.8
  set short = 1
  while $short gt 0
    let tstep = 1 / (guess * 200)
    let tstop = 1e-9 + (settle + cycles + 2) / (guess * $reach)
    tran $&tstep $&tstop 0 $&tstep

    let above = v(clk_out) gt vmid
    let last = length(above) - 1
    let rises = above[1,last] gt above[0,last - 1]
    let count = mean(rises) * last
    set short = 0
    if count < settle + cycles + 1
      if $reach gt 0.5
        set reach = 0.5
        set short = 1
        destroy all
      else
        echo "error: band $&band code $&code gives $&count output edges"
        quit 1
      end
    end
  end

* high time of each cycle, from a rise to the fall that follows it
  meas tran tstart when v(clk_out)=$&vmid rise=$&settle
  let k = settle + cycles
  meas tran tend when v(clk_out)=$&vmid rise=$&k
  let high = 0
  let k = settle
  while k < settle + cycles
    meas tran trise when v(clk_out)=$&vmid rise=$&k
    meas tran tfall when v(clk_out)=$&vmid fall=1 td=$&trise
    let high = high + tfall - trise
    let k = k + 1
  end
  let duty = 100 * high / (tend - tstart)
  let freq = cycles / (tend - tstart) / 1e6

* buffer supply, load charging included, tree cells excluded
  meas tran ibuf avg i(vbuf) from=$&tstart to=$&tend
  let power = -ibuf * vsup * 1e6

* input crossing to the output's next fall
  let vdiff = v(outp) - v(outn)
  meas tran tin when vdiff=0 rise=$&settle
  meas tran tout when v(clk_out)=$&vmid fall=1 td=$&tin
  let delay = (tout - tin) * 1e12

  echo "duty_pct = $&duty"
  echo "{$point}_mhz = $&freq"
  echo "{$point}_power_uw = $&power"
  echo "{$point}_delay_ps = $&delay"
  destroy all
  let pass = pass + 1
end
.endc

.end
