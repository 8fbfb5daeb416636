* weldclk_buffer duty cycle, power and delay into the clock tree

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
* Models, kit cells and weldclk_buffer are supplied by signoff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk   = 800e6
.param swing  = {vdd * 0.8 / 0.9}    $ 0.1 to 1.7 V at 1.8 V
.param rsrc   = 2k                    $ output resistance of a ring stage
.param csrc   = 10f                   $ ring node capacitance
.param tstop  = 14n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vbuf   vbuf   0  {vdd}
Vtree  vtree  0  {vdd}

* Ring outputs, sinusoid-like edges through the ring's own source impedance
Vp   inp_src  0  sin({vdd/2} {swing/2} {fclk} 0 0 0)
Vn   inn_src  0  sin({vdd/2} {swing/2} {fclk} 0 0 180)
Rp   inp_src  inp  {rsrc}
Rn   inn_src  inn  {rsrc}
Cp   inp  0  {csrc}
Cn   inn  0  {csrc}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut  vbuf  0  inp  inn  out  weldclk_buffer

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Clock-tree roots, each output on its own net
Xtree0  out  0  0  vtree  vtree  tree0  sky130_fd_sc_hd__clkbuf_16
Xtree1  out  0  0  vtree  vtree  tree1  sky130_fd_sc_hd__clkbuf_16
Xtree2  out  0  0  vtree  vtree  tree2  sky130_fd_sc_hd__clkbuf_16
Xtree3  out  0  0  vtree  vtree  tree3  sky130_fd_sc_hd__clkbuf_16
Ctree   out  0  150f    $ clock-tree wire

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 1p {tstop}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
run

* First and last edge of six cycles after start-up
let vsup = @vbuf[dc]
let vmid = vsup / 2
meas tran tstart when v(out)=$&vmid rise=4
meas tran tend   when v(out)=$&vmid rise=10

* High time of each cycle
let thigh = 0
let k = 4
while k lt 10
  set cycle = "$&k"
  meas tran trise when v(out)=$&vmid rise=$cycle
  meas tran tfall when v(out)=$&vmid fall=1 td=$&trise
  let thigh = thigh + tfall - trise
  let k = k + 1
end
let duty = 100 * thigh / (tend - tstart)
echo "duty_pct = $&duty"

* Supply power, load charging included, kit cells excluded
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tend
let power = -ibuf * vsup * 1e6
echo "power_uw = $&power"

* Delay from the input crossing to the output
let vdiff = v(inp) - v(inn)
meas tran tin   when vdiff=0 rise=5
meas tran tout  when v(out)=$&vmid fall=1 td=$&tin
let delay = (tout - tin) * 1e12
echo "delay_ps = $&delay"
.endc

.end
