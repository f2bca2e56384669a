tspc_div16 division ratio and reset release
.param fclk=2e9 trst=3.1n tassert=1

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vgnd vss 0 0

* drive clk through a kit inverter chain
vclk ck0 0 pulse(0 {vdd} 0 30p 30p {0.5/fclk-30p} {1/fclk})
rclk ck0 ck1 50
xc1 ck1 vss vss vdrv vdrv ck2 sky130_fd_sc_hd__inv_2
xc2 ck2 vss vss vdrv vdrv clk sky130_fd_sc_hd__inv_4

* release reset at trst through a kit buffer
vrst rs0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd} {tassert} {vdd} {tassert+100p} 0 2 0)
xr1 rs0 vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

xdut clk rst_n fb q4 q8 vdd vss tspc_div16

* load each output with 10 fF (flip-flop clock pin, logic inputs)
cfb fb vss 10f
cq4 q4 vss 10f
cq8 q8 vss 10f

.option method=trap
.control
set num_threads=1
foreach fx 20 24
  foreach px 1 2
    let fval = $fx*1e8
    let tval = 2.9n + $px*0.29n
    let tstop = 4.3n + 11*16/fval
    alterparam fclk = $&fval
    alterparam trst = $&tval
    reset
    tran 0.5p $&tstop 0 8p
    set tag = f{$fx}_p{$px}
    echo "point $tag"
    let vh = -1
    meas tran vh avg v(vdd) from=1n to=2n
    let vh = vh/2
    let tr = -1
    let e0 = -1
    let f1 = -1
    let d1 = -1
    let f2 = -1
    let f10 = -1
    let g2 = -1
    let c1 = -1
    let c129 = -1
    let a2 = -1
    let a10 = -1
    let b2 = -1
    let b10 = -1
    let isup = 1
    meas tran tr when v(rst_n)=$&vh rise=1
    meas tran e0 when v(clk)=$&vh rise=1 from=$&tr
    meas tran f1 when v(fb)=$&vh rise=1 from=$&tr
    meas tran d1 when v(xdut.d2)=$&vh rise=1 from=$&tr
    meas tran f2 when v(fb)=$&vh rise=2 from=$&tr
    meas tran f10 when v(fb)=$&vh rise=10 from=$&tr
    meas tran g2 when v(fb)=$&vh fall=1 from=$&f2
    meas tran c1 when v(clk)=$&vh rise=1 from=$&f2
    meas tran c129 when v(clk)=$&vh rise=129 from=$&f2
    meas tran a2 when v(q4)=$&vh rise=2 from=$&tr
    meas tran a10 when v(q4)=$&vh rise=10 from=$&tr
    meas tran b2 when v(q8)=$&vh rise=2 from=$&tr
    meas tran b10 when v(q8)=$&vh rise=10 from=$&tr
    meas tran isup avg i(vsup) from=$&f2 to=$&f10
    if tr < 0 or e0 < 0 or f1 < 0 or d1 < 0 or f2 < 0 or f10 < 0 or g2 < 0 or c1 < 0 or c129 < 0 or a2 < 0 or a10 < 0 or b2 < 0 or b10 < 0 or isup > 0
      echo "measure failed at $tag"
      echo "count_fail_$tag = 1"
    else
      let tclk = (c129 - c1)/128
      let fbr = (f10 - f2)/8/tclk
      let q4r = (a10 - a2)/8/tclk
      let q8r = (b10 - b2)/8/tclk
      * Count the launching clk edge from the first stage output (d2), because the
      * ripple delay to fb can exceed one clk period.
      let cycles = floor((d1 - e0)/tclk) + 1
      let late = (f1 - e0 - (cycles - 1)*tclk)*1e12
      let first = (f1 - tr)*1e9
      let fbduty = (g2 - f2)/(f10 - f2)*8*100
      let imA = -isup*1e3
      echo "fb_ratio_$tag = $&fbr"
      echo "q4_ratio_$tag = $&q4r"
      echo "q8_ratio_$tag = $&q8r"
      echo "fb_duty_pct_$tag = $&fbduty"
      echo "first_edge_cycles_$tag = $&cycles"
      echo "fb_delay_ps_$tag = $&late"
      echo "first_edge_ns_$tag = $&first"
      echo "i_vdd_ma_$tag = $&imA"
    end
  end
end

* assert reset while running and check that every output is held low
alterparam fclk = 2.4e9
alterparam trst = 3.1n
alterparam tassert = 20.03n
reset
tran 0.5p 30n 0 8p
let hfb = -10
let h4 = -10
let h8 = -10
meas tran hfb max v(fb) from=22n to=30n
meas tran h4 max v(q4) from=22n to=30n
meas tran h8 max v(q8) from=22n to=30n
if hfb < -5 or h4 < -5 or h8 < -5
  echo "Error: a hold measure of the outputs failed"
  quit 1
else
  let hmax = hfb
  if h4 > hmax
    let hmax = h4
  end
  if h8 > hmax
    let hmax = h8
  end
  echo "reset_hold_max_v = $&hmax"
end
.endc
.end
