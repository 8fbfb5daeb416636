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
    let tstop = tld + (5 * $ratio + 6) * per
    alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
    alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
    alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p 1 ]
    tran $&tstep $&tstop

    * rising edges of div_out after the reload
    let per = 1 / $ftry
    let tafter = 4 * per + 400p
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
* Reload at 800 MHz, N = 16
* ----------------------------------------------------------------------------
* Four load pulses 31.5 periods apart, so the pulse end falls a quarter
* period after a clk edge and then a quarter period before one. In the second
* case the old count's terminal edge falls on the reload edge and must not
* appear.
alter @vr0[dc] = 0
alter @vr1[dc] = 0
alter @vr2[dc] = 0
alter @vr3[dc] = 0
alter @vr4[dc] = $vsup
let per = 1.25n
let edge = per / 5
let width = per / 2 - edge
let tld = 40.1 * per
let gap = 31.5 * per
let tstep = per / 25
let tstop = tld + 3 * gap + 24 * per
alter @vcp[pulse] = [ 0 $vsup 0 $&edge $&edge $&width $&per ]
alter @vcn[pulse] = [ $vsup 0 0 $&edge $&edge $&width $&per ]
alter @vld[pulse] = [ 0 $vsup $&tld 30p 30p 170p $&gap ]
tran $&tstep $&tstop

let per = 1.25n
let tld = 40.1 * per
let vout = v(div_out)
let last = length(vout) - 1
let prev = last - 1
let ups = (vout[1,$&last] gt $vmid) * (vout[0,$&prev] le $vmid)
let tups = time[1,$&last]

* clock to output on a free-running terminal count
let count = mean(ups * (tups gt 2 * per) * (tups lt tld)) * length(ups)
set reload = 0
let delay = 0
if count ge 0.5
  let tfrom = 2 * per
  meas tran outrise when v(div_out)=$vmid rise=1 td=$&tfrom
  let tfrom = outrise - per
  meas tran clkrise when v(clk)=$vmid rise=1 td=$&tfrom
  let delay = outrise - clkrise
  let x = delay * 1e12
  echo "clk_to_out_ps = $&x"
  set reload = 1
end

* next edge after each pulse, from the last clk edge at or before its end
set pulse = 1
while $pulse le 4
  let per = 1.25n
  meas tran pulseend when v(load)=$vmid fall=$pulse
  let tfrom = pulseend - per
  meas tran injected when v(clk)=$vmid rise=1 td=$&tfrom
  let tfrom = injected + per / 2
  let count = mean(ups * (tups gt tfrom)) * length(ups)
  if count ge 0.5
    meas tran nextrise when v(div_out)=$vmid rise=1 td=$&tfrom
    let cycles = (nextrise - injected - delay) / per
    echo "pulse $pulse: next div_out edge $&cycles periods after the injected edge"
    if abs(cycles - 16) ge 0.25
      set reload = 0
    end
  else
    set reload = 0
  end
  let x = $pulse + 1
  set pulse = "$&x"
end
echo "reload_ok = $reload"
.endc

.end
