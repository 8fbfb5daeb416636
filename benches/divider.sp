* weldclk_divider highest input frequency, tap choice and injection reload

* ----------------------------------------------------------------------------
* divider.sp  speed, tap choice and reload of the divider
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells and weldclk_divider are supplied by signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param period = 1n     $ starting values, replaced before every run
.param tedge  = 200p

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

* Injection pulses through a kit buffer, written by the control section
Vld   load_src  0  pwl(0 0 1 0)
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
* Every transient is started from the control section below. KLU is named
* because this deck would otherwise get Sparse 1.3, which gives the same
* results more slowly.
.options klu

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
* Each trial reloads the count near 2 periods and expects five div_out rising
* edges N periods apart. N = 16 is bisected on a 125 MHz grid up to 3 GHz,
* from a first trial at 2 GHz, which finds the highest passing point of the
* grid in four or five trials. Every other ratio starts at the least result so
* far and steps down by 125 MHz while it fails, which gives the same least
* figure in far fewer runs. Edges are counted before they are measured,
* because a failed measure would keep an old value.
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
  set failed = 3125e6
  set searching = 1
  if $fmax gt 0
    set ftry = $fmax
  else
    set ftry = 2000e6
  end
  while $searching gt 0

    * clock and one load pulse for this frequency
    let per = 1 / $ftry
    let edge = per / 5
    let width = per / 2 - edge
    let tld = 2 * per
    let tstep = per / 25
    let tstop = tld + 1.5n + (5 * $ratio + 6) * per
    alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
    alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
    let wave = 0 * vector(10)
    let wave[2] = tld
    let wave[4] = tld + 30p
    let wave[5] = $vsup
    let wave[6] = tld + 200p
    let wave[7] = $vsup
    let wave[8] = tld + 230p
    alter @vld[pwl] = wave
    tran $&tstep $&tstop

    * rising edges of div_out after the reload
    * The window opens 1.5 ns later than the count alone needs, to cover the
    * delays on load inside the divider.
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
      let gap = ($failed - $passed) / 125e6
      if gap lt 1.5
        set searching = 0
      else
        let x = $passed + 125e6 * floor(gap / 2)
        set ftry = "$&x"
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
* Reload at either crossing, N = 16
* ----------------------------------------------------------------------------
* Each case sends five load pulses, each placed so that one tap rises a set
* time after the pulse ends (negative inside the pulse). The first tap to rise
* is tapp, the opposite of the tap counted at the start. The pulses fall, in
* periods from the first, at 0 (tapp), 31 (tapp), 62.5 (tapn), 93.5 (tapn)
* and 118 (tapp), so the reload must win over the old terminal count on the
* same tap, drop the old tap's terminal count half a period after the new
* injected edge, and change tap both ways. Every pulse must be followed by
* exactly one div_out edge, 16 periods after its own injected edge. The step
* is capped at a 25th of the period, as in the speed search. Against a 50th
* every decision held, the edges moved by at most 3 ps and clk_to_out_ps by
* 6.7 ps, in 0.6 of the time steps.
alter @vr0[dc] = 0
alter @vr1[dc] = 0
alter @vr2[dc] = 0
alter @vr3[dc] = 0
alter @vr4[dc] = $vsup
set periods   = ( 1.25e-9  1.25e-9  1.25e-9  1.25e-9  1.25e-9  2.5e-9   )
set crossings = ( -175e-12 -100e-12 0        100e-12  0        -100e-12 )
set flats     = ( 170e-12  170e-12  170e-12  170e-12  100e-12  170e-12  )
set starts    = ( 0  31  62  93  118 )
set taps      = ( 1  1   0   0   1   )
set reload = 1
set index = 1
set cal_period = 0
set cal_flat = 0
while $index le 6

  * tap phases and load buffer delay at this period and flat, once for each pair
  let fresh = ($periods[$index] ne $cal_period) or ($flats[$index] ne $cal_flat)
  if fresh
    let per = $periods[$index]
    let edge = per / 5
    let width = per / 2 - edge
    let tstop = 4 * per
    alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
    alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
    let wave = 0 * vector(10)
    let wave[2] = 2 * per
    let wave[4] = 2 * per + 30p
    let wave[5] = $vsup
    let wave[6] = 2 * per + 30p + $flats[$index]
    let wave[7] = $vsup
    let wave[8] = 2 * per + 60p + $flats[$index]
    alter @vld[pwl] = wave
    tran 5p $&tstop
    let tfrom = per / 2
    meas tran riseclk when v(clk)=$vmid rise=1 td=$&tfrom
    meas tran riseclkb when v(clkb)=$vmid rise=1 td=$&tfrom
    meas tran loadfall when v(load)=$vmid fall=1
    let x = riseclk - per
    set phasep = "$&x"
    let x = riseclkb - per
    set phasen = "$&x"
    let x = loadfall - 2 * per - 45p - $flats[$index]
    set lag = "$&x"
    set cal_period = $periods[$index]
    set cal_flat = $flats[$index]
    destroy all
  end

  * five pulses, each ending the set time before its injected edge
  let per = $periods[$index]
  let wave = 0 * vector(42)
  set pulse = 1
  while $pulse le 5
    let tedgea = $taps[$pulse] * $phasep + (1 - $taps[$pulse]) * $phasen + (8 + $starts[$pulse]) * per
    let tend = tedgea - $crossings[$index]
    let base = 8 * $pulse - 6
    let rise = base + 2
    let high = base + 3
    let fall = base + 4
    let held = base + 5
    let low = base + 6
    let wave[$&base] = tend - $lag - 45p - $flats[$index]
    let wave[$&rise] = tend - $lag - 15p - $flats[$index]
    let wave[$&high] = $vsup
    let wave[$&fall] = tend - $lag - 15p
    let wave[$&held] = $vsup
    let wave[$&low] = tend - $lag + 15p
    let x = $pulse + 1
    set pulse = "$&x"
  end
  let tstop = $phasep + 144 * per
  let tstep = per / 25
  alter @vld[pwl] = wave
  tran $&tstep $&tstop 0 $&tstep

  let per = $periods[$index]
  let vout = v(div_out)
  let last = length(vout) - 1
  let prev = last - 1
  let ups = (vout[1,$&last] gt $vmid) * (vout[0,$&prev] le $vmid)
  let tups = time[1,$&last]
  let tfirst = $phasep + 8.5 * per
  let total = mean(ups * (tups gt tfirst)) * length(ups)
  if abs(total - 5) gt 0.5
    let x = total
    echo "case $index: $&x div_out edges after the first pulse where 5 are due"
    set reload = 0
  end
  set pulse = 1
  while $pulse le 5
    let tedgea = $taps[$pulse] * $phasep + (1 - $taps[$pulse]) * $phasen + (8 + $starts[$pulse]) * per
    let tfrom = tedgea + per / 2
    let count = mean(ups * (tups gt tfrom)) * length(ups)
    let cycles = 0
    if count ge 0.5
      meas tran nextrise when v(div_out)=$vmid rise=1 td=$&tfrom
      let tfrom = nextrise - per
      if $taps[$pulse] gt 0
        meas tran tapbefore when v(clk)=$vmid rise=1 td=$&tfrom
      else
        meas tran tapbefore when v(clkb)=$vmid rise=1 td=$&tfrom
      end
      let cycles = (tapbefore - tedgea) / per
      if $index eq 3
        if $pulse eq 1
          let x = (nextrise - tapbefore) * 1e12
          echo "clk_to_out_ps = $&x"
        end
      end
    end
    let x = $crossings[$index] * 1e12
    let y = per * 1e12
    echo "case $index, period $&y ps, tap rising $&x ps after the pulse end, pulse $pulse: div_out follows it by $&cycles periods"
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
* Polarity decision, N = 8 at 800 MHz
* ----------------------------------------------------------------------------
* One pulse, with the tap under test rising a set time after the pulse ends.
* While the sense amplifier samples after that rise, the tap is counted and
* div_out follows it by 8 periods. Later, the other tap wins and div_out
* follows the rise half a period before, 7 periods after the tap's own edge
* ahead of div_out. Seven halvings between 0 and 500 ps leave the decision
* point within 4 ps. The counted tap at the start is tapn, so the tapp search
* also changes tap. The tapn search halves only the eighth of that range which
* holds the tapp point, and so reaches the point of a whole search in four
* runs, unless one end of the eighth never moves. The step is capped at
* 12.5 ps, a hundredth of the period, which gave every decision of a 5 ps cap.
alter @vr3[dc] = $vsup
alter @vr4[dc] = 0
let per = 1.25n
let edge = per / 5
let width = per / 2 - edge
alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
let tstop = 4 * per
let wave = 0 * vector(10)
let wave[2] = 2 * per
let wave[4] = 2 * per + 30p
let wave[5] = $vsup
let wave[6] = 2 * per + 200p
let wave[7] = $vsup
let wave[8] = 2 * per + 230p
alter @vld[pwl] = wave
tran 5p $&tstop
let tfrom = per / 2
meas tran riseclk when v(clk)=$vmid rise=1 td=$&tfrom
meas tran riseclkb when v(clkb)=$vmid rise=1 td=$&tfrom
meas tran loadfall when v(load)=$vmid fall=1
let x = riseclk - per
set phasep = "$&x"
let x = riseclkb - per
set phasen = "$&x"
let x = loadfall - 2 * per - 215p
set lag = "$&x"
destroy all

set latest = 0
set lowest = 0
set highest = 500e-12
set halvings = 7
foreach tap 1 0
  set searching = 1
  while $searching gt 0
    set early = $lowest
    set late = $highest
    set raised = 0
    set lowered = 0
    set halving = 1
    while $halving le $halvings
      let per = 1.25n
      let crossing = ($early + $late) / 2
      let tedgea = $tap * $phasep + (1 - $tap) * $phasen + 4 * per
      let tend = tedgea - crossing
      let wave = 0 * vector(10)
      let wave[2] = tend - $lag - 215p
      let wave[4] = wave[2] + 30p
      let wave[5] = $vsup
      let wave[6] = wave[4] + 170p
      let wave[7] = $vsup
      let wave[8] = wave[6] + 30p
      alter @vld[pwl] = wave
      let tstop = tedgea + 9.5 * per
      tran 25p $&tstop 0 12.5p

      let per = 1.25n
      let tedgea = $tap * $phasep + (1 - $tap) * $phasen + 4 * per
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
        if $tap gt 0
          meas tran tapbefore when v(clk)=$vmid rise=1 td=$&tfrom
        else
          meas tran tapbefore when v(clkb)=$vmid rise=1 td=$&tfrom
        end
        let cycles = (tapbefore - tedgea) / per
      end
      let crossing = ($early + $late) / 2
      if abs(cycles - 8) lt 0.25
        set early = "$&crossing"
        set raised = 1
      else
        if abs(cycles - 7) lt 0.25
          set late = "$&crossing"
          set lowered = 1
        else
          let x = crossing * 1e12
          echo "tap rising $&x ps after the pulse end: div_out follows it by $&cycles periods"
          set reload = 0
        end
      end
      destroy all

      let x = $halving + 1
      set halving = "$&x"
    end

    * A narrowed bracket whose end never moved may not hold the point.
    set searching = 0
    if $raised eq 0
      if $lowest gt 0
        set searching = 1
      end
    end
    if $lowered eq 0
      if $highest lt 500e-12
        set searching = 1
      end
    end
    if $searching gt 0
      set lowest = 0
      set highest = 500e-12
      set halvings = 7
    end
  end

  let x = ($early + $late) / 2
  if x gt $latest
    set latest = "$&x"
  end

  * The other tap starts from the eighth of the range that holds this one's point.
  let low = 62.5e-12 * floor(x / 62.5e-12)
  set lowest = "$&low"
  let high = low + 62.5e-12
  set highest = "$&high"
  set halvings = 4
  if $early eq 0
    set reload = 0
  end
  let x = x * 1e12
  if $tap gt 0
    echo "tapp_decision_after_pulse_ps = $&x"
  else
    echo "tapn_decision_after_pulse_ps = $&x"
  end
end

* A quarter of the 800 MHz period is the latest the sample may come.
let x = (312.5e-12 - $latest) * 1e12
echo "polarity_margin_ps = $&x"
echo "reload_ok = $reload"
.endc

.end
