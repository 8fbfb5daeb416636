* weldclk_divider highest input frequency and injection reload

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells and weldclk_divider are supplied by signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param period = 1n     $ starting values, replaced before every run
.param tedge  = 200p
.param tload  = 1       $ no load pulse until the control section sets one

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vkit  vkit  0  {vdd}

* Differential clock, one kit inverter on each side in place of the ring's taps
Vcp   clkp_src  0  pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Vcn   clkn_src  0  pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})
Xtapp  clkn_src  0  0  vkit  vkit  clk   sky130_fd_sc_hd__inv_2
Xtapn  clkp_src  0  0  vkit  vkit  clkb  sky130_fd_sc_hd__inv_2

* Injection pulse through a kit buffer, 200 ps at half height
Vld   load_src  0  pulse(0 {vdd} {tload} 30p 30p 170p 2)
Xldrv  load_src  0  0  vkit  vkit  load  sky130_fd_sc_hd__buf_2

* Ratio bits through kit buffers, set by the control section
Vr0   r0_src  0  0
Vr1   r1_src  0  0
Vr2   r2_src  0  0
Vr3   r3_src  0  0
Vr4   r4_src  0  0
Xr0   r0_src  0  0  vkit  vkit  r0  sky130_fd_sc_hd__buf_1
Xr1   r1_src  0  0  vkit  vkit  r1  sky130_fd_sc_hd__buf_1
Xr2   r2_src  0  0  vkit  vkit  r2  sky130_fd_sc_hd__buf_1
Xr3   r3_src  0  0  vkit  vkit  r3  sky130_fd_sc_hd__buf_1
Xr4   r4_src  0  0  vkit  vkit  r4  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut  vdd  0  clk  clkb  load  r0  r1  r2  r3  r4  div_out  weldclk_divider

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Detector input pair device, counter clock cell and 50 um of wire
XMdet  0  div_out  0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xcnt   div_out  0  0  vkit  vkit  cnt  sky130_fd_sc_hd__clkbuf_1
Cwire  div_out  0  5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Every transient is started from the control section below.

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
let x = @vdd[dc]
set vsup = "$&x"
let x = @vdd[dc] / 2
set vmid = "$&x"

* ----------------------------------------------------------------------------
* Speed search
* ----------------------------------------------------------------------------
* Each trial reloads the count at 2 periods and expects five div_out rising
* edges N periods apart. N = 16 is searched in steps of 500 MHz up to 3 GHz,
* then halved twice. Every other ratio starts at the least result so far and
* steps down by 125 MHz while it fails, which gives the same least figure in
* far fewer runs. Edges are counted before they are measured, because a
* failed measure would keep an old value.
set fmax = 0
foreach ratio 16 8 9 10 11 12 13 14 15

  * ratio bits
  let r = $ratio
  let bit0 = r - 2 * floor(r / 2)
  let r = floor(r / 2)
  let bit1 = r - 2 * floor(r / 2)
  let r = floor(r / 2)
  let bit2 = r - 2 * floor(r / 2)
  let r = floor(r / 2)
  let bit3 = r - 2 * floor(r / 2)
  let r = floor(r / 2)
  let bit4 = r - 2 * floor(r / 2)
  let x = bit0 * $vsup
  alter @vr0[dc] = $&x
  let x = bit1 * $vsup
  alter @vr1[dc] = $&x
  let x = bit2 * $vsup
  alter @vr2[dc] = $&x
  let x = bit3 * $vsup
  alter @vr3[dc] = $&x
  let x = bit4 * $vsup
  alter @vr4[dc] = $&x

  set passed = 0
  set failed = 0
  set halvings = 0
  set searching = 1
  if $fmax gt 0
    set ftry = $fmax
  else
    set ftry = 1000e6
  end
  while $searching gt 0

    * clock and reload pulse for this frequency
    let per = 1 / $ftry
    let edge = per / 5
    let width = per / 2 - edge
    let tld = 2 * per
    let tstep = per / 25
    let tstop = tld + 1.5n + (5 * $ratio + 6) * per
    alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
    alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
    alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p 1 ]
    tran $&tstep $&tstop

    * rising edges of div_out after the reload
    * The window opens 1.5 ns later than the count alone needs, to cover the
    * delay on load inside the divider.
    let per = 1 / $ftry
    let tafter = 4 * per + 1.5n
    let vout = v(div_out)
    let last = length(vout) - 1
    let prev = last - 1
    let rises = (vout[1,$&last] gt $vmid) * (vout[0,$&prev] le $vmid) * (time[1,$&last] gt tafter)
    let count = mean(rises) * length(rises)
    set ok = 0
    if count ge 4.5
      meas tran edge1 when v(div_out)=$vmid rise=1 td=$&tafter
      meas tran edge2 when v(div_out)=$vmid rise=2 td=$&tafter
      meas tran edge3 when v(div_out)=$vmid rise=3 td=$&tafter
      meas tran edge4 when v(div_out)=$vmid rise=4 td=$&tafter
      meas tran edge5 when v(div_out)=$vmid rise=5 td=$&tafter
      let spacing = $ratio * per
      let good = (abs(edge2 - edge1 - spacing) lt per / 2) * (abs(edge3 - edge2 - spacing) lt per / 2)
      let good = good * (abs(edge4 - edge3 - spacing) lt per / 2) * (abs(edge5 - edge4 - spacing) lt per / 2)
      if good gt 0.5
        set ok = 1
      end
    end
    destroy all

    * next frequency
    if $ok gt 0
      set passed = $ftry
    else
      set failed = $ftry
    end
    if $fmax gt 0
      if $ok gt 0
        set searching = 0
      end
      let x = $ftry - 125e6
      set ftry = "$&x"
      if $ftry lt 250e6
        set searching = 0
      end
    else
      if $failed eq 0
        let x = $ftry + 500e6
        set ftry = "$&x"
        if $ftry gt 3000e6
          set searching = 0
        end
      else
        if $halvings ge 2
          set searching = 0
        end
        let x = ($passed + $failed) / 2
        set ftry = "$&x"
        let x = $halvings + 1
        set halvings = "$&x"
      end
    end
  end

  let x = $passed / 1e6
  echo "ratio $ratio divides right at $&x MHz"
  if $fmax eq 0
    set fmax = $passed
  end
  if $passed lt $fmax
    set fmax = $passed
  end
end
let x = $fmax / 1e6
echo "fmax_mhz = $&x"

* ----------------------------------------------------------------------------
* Reload alignment, N = 16
* ----------------------------------------------------------------------------
* Each case puts clk edge A at a set offset from the end of a load pulse and
* sends a second pulse 31 periods later, so that the old count's terminal
* edge falls on the second reload edge and must not appear. Both pulses must
* be followed by a div_out edge 16 periods after their own edge A. The 1 GHz
* offsets of 0, 100 and 250 ps stand for the ring's injected edge, which
* comes after the pulse has ended. At 800 MHz edge A comes a quarter period
* before and after the pulse end.
alter @vr0[dc] = 0
alter @vr1[dc] = 0
alter @vr2[dc] = 0
alter @vr3[dc] = 0
alter @vr4[dc] = $vsup
set periods = ( 1.25e-9    1.25e-9   1e-9  1e-9    1e-9    )
set offsets = ( -312.5e-12 312.5e-12 0     100e-12 250e-12 )
set reload = 1
set index = 1
while $index le 5

  * clk phase and load buffer delay at this frequency
  let per = $periods[$index]
  let edge = per / 5
  let width = per / 2 - edge
  let tld = 2 * per
  let tstop = 4 * per
  alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
  alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
  alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p 1 ]
  tran 10p $&tstop
  let tfrom = per / 2
  meas tran clkfirst when v(clk)=$vmid rise=1 td=$&tfrom
  meas tran loadfall when v(load)=$vmid fall=1
  let x = clkfirst - per
  set phase = "$&x"
  let x = loadfall - tld - 215p
  set lag = "$&x"
  destroy all

  * two pulses, the first ending offset before edge A
  let per = $periods[$index]
  let offset = $offsets[$index]
  let tedgea = $phase + 4 * per
  let tld = tedgea - offset - 215p - $lag
  let gap = 31 * per
  let tstep = per / 25
  let tstop = tedgea + 49 * per
  alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p $&gap ]
  tran $&tstep $&tstop

  let per = $periods[$index]
  let vout = v(div_out)
  let last = length(vout) - 1
  let prev = last - 1
  let ups = (vout[1,$&last] gt $vmid) * (vout[0,$&prev] le $vmid)
  let tups = time[1,$&last]
  set pulse = 0
  while $pulse le 1
    let tedgea = $phase + (4 + 31 * $pulse) * per
    let tfrom = tedgea + per / 2
    let count = mean(ups * (tups gt tfrom)) * length(ups)
    let cycles = 0
    if count ge 0.5
      meas tran nextrise when v(div_out)=$vmid rise=1 td=$&tfrom
      let tfrom = nextrise - per
      meas tran clkbefore when v(clk)=$vmid rise=1 td=$&tfrom
      let cycles = (clkbefore - tedgea) / per
      if $index + $pulse eq 1
        let x = (nextrise - clkbefore) * 1e12
        echo "clk_to_out_ps = $&x"
      end
    end
    let x = $offsets[$index] * 1e12
    echo "edge A $&x ps after the pulse end, pulse $pulse: div_out follows A by $&cycles periods"
    if abs(cycles - 16) ge 0.25
      set reload = 0
    end
    let x = $pulse + 1
    set pulse = "$&x"
  end
  destroy all

  let x = $index + 1
  set index = "$&x"
end

* ----------------------------------------------------------------------------
* Reload decision point, N = 8 at 500 MHz
* ----------------------------------------------------------------------------
* clk edge A is moved between 0 and 1.92 ns after the end of one load pulse.
* When the decision falls after A, A is the injected edge and div_out follows
* it by 8 periods. Otherwise the edge before A is the injected one and div_out
* follows A by 7. Nine halvings leave the decision point within 4 ps.
alter @vr3[dc] = $vsup
alter @vr4[dc] = 0
let per = 2n
let edge = per / 5
let width = per / 2 - edge
let tld = 2 * per
let tstop = 4 * per
alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p 1 ]
tran 10p $&tstop
let tfrom = per / 2
meas tran clkfirst when v(clk)=$vmid rise=1 td=$&tfrom
meas tran loadfall when v(load)=$vmid fall=1
let x = clkfirst - per
set phase = "$&x"
let x = loadfall - tld - 215p
set lag = "$&x"
destroy all

set early = 0
set late = 1.92e-9
set halving = 1
while $halving le 9
  let per = 2n
  let offset = ($early + $late) / 2
  let tedgea = $phase + 4 * per
  let tld = tedgea - offset - 215p - $lag
  let tstop = tedgea + 10 * per
  alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p 1 ]
  tran 20p $&tstop

  let per = 2n
  let offset = ($early + $late) / 2
  let tedgea = $phase + 4 * per
  let tfrom = tedgea + per / 2
  let vout = v(div_out)
  let last = length(vout) - 1
  let prev = last - 1
  let ups = (vout[1,$&last] gt $vmid) * (vout[0,$&prev] le $vmid) * (time[1,$&last] gt tfrom)
  let count = mean(ups) * length(ups)
  let cycles = 0
  if count ge 0.5
    meas tran nextrise when v(div_out)=$vmid rise=1 td=$&tfrom
    let tfrom = nextrise - per
    meas tran clkbefore when v(clk)=$vmid rise=1 td=$&tfrom
    let cycles = (clkbefore - tedgea) / per
  end
  if abs(cycles - 8) lt 0.25
    set early = "$&offset"
  else
    if abs(cycles - 7) lt 0.25
      set late = "$&offset"
    else
      let x = offset * 1e12
      echo "edge A $&x ps after the pulse end: div_out follows A by $&cycles periods"
      set reload = 0
    end
  end
  destroy all

  let x = $halving + 1
  set halving = "$&x"
end
let x = ($early + $late) / 2 * 1e12
echo "reload_after_pulse_ps = $&x"
echo "reload_ok = $reload"
.endc

.end
