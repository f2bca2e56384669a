cml2cmos driving tspc_div16 from the divider stand-in
.param fin=2e9 vcm=1.2 amp=0.3
.param trst=3.2n

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* drive from a divider stand-in, 100 ohm per side
vp sp 0 dc {vcm} sin({vcm} {amp} {fin})
vn sn 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 180)
rp sp inp 100
rn sn inn 100

* hold enable high through a kit inverter
ven ens 0 0
xen ens vss vss vdrv vdrv en sky130_fd_sc_hd__inv_1

* release reset at trst through a kit buffer
vrst rs0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd} 1 {vdd})
xr1 rs0 vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* clock the divider from the second buffer instance
xbuf inp inn clk en vdd vss cml2cmos
xdiv clk rst_n fb q4 q8 vdd vss tspc_div16

* load each output with 10 fF (flip-flop clock pin, logic inputs)
cfb fb vss 10f
cq4 q4 vss 10f
cq8 q8 vss 10f

.option method=trap
.control
set num_threads=1
foreach fx 20 24
  let fval = $fx*1e8
  * Keep the stop time off a round value, because a stop at exactly 92 ns failed
  * with timestep too small on the reset source.
  let tstop = 4.3n + 11*16/fval
  alterparam fin = $&fval
  reset
  tran 0.5p $&tstop 0 8p
  set tag = f{$fx}
  echo "point $tag"
  let vh = -1
  meas tran vh avg v(vdd) from=1n to=2n
  let vh = vh/2
  let tr = -1
  let e0 = -1
  let d1 = -1
  let f1 = -1
  let f2 = -1
  let f10 = -1
  let c1 = -1
  let c129 = -1
  let cf = -1
  let isup = 1
  meas tran tr when v(rst_n)=$&vh rise=1
  meas tran e0 when v(clk)=$&vh rise=1 from=$&tr
  meas tran d1 when v(xdiv.d2)=$&vh rise=1 from=$&tr
  meas tran f1 when v(fb)=$&vh rise=1 from=$&tr
  meas tran f2 when v(fb)=$&vh rise=2 from=$&tr
  meas tran f10 when v(fb)=$&vh rise=10 from=$&tr
  meas tran c1 when v(clk)=$&vh rise=1 from=$&f2
  meas tran c129 when v(clk)=$&vh rise=129 from=$&f2
  meas tran cf when v(clk)=$&vh fall=1 from=$&c1
  meas tran isup avg i(vsup) from=$&f2 to=$&f10
  if tr < 0 or e0 < 0 or d1 < 0 or f1 < 0 or f2 < 0 or f10 < 0 or c1 < 0 or c129 < 0 or cf < 0 or isup > 0
    echo "measure failed at $tag"
    echo "chain_fail_$tag = 1"
  else
    let tclk = (c129 - c1)/128
    let fbr = (f10 - f2)/8/tclk
    let cycles = floor((d1 - e0)/tclk) + 1
    let duty = (cf - c1)/tclk*100
    let imA = -isup*1e3
    echo "fb_ratio_$tag = $&fbr"
    echo "first_edge_cycles_$tag = $&cycles"
    echo "clk_duty_pct_$tag = $&duty"
    echo "i_vdd_ma_$tag = $&imA"
  end
end
.endc
.end
