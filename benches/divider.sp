divider testbench
.param period=222.222p
.param release={3.25*period}

* SUPPLIES
* Both supplies ramp up from zero. At -40 C the operating point with the supplies
* already up does not converge, because the dynamic nodes are held only by leakage.
vsupply supply 0 pwl(0 0 50p {vdd})
vdriver driver 0 pwl(0 0 50p {vdd})

* CLOCK AND RESET DRIVERS
* rst falls a quarter period after a clk rising edge, well clear of the window
* just ahead of an edge where the first counted edge is ambiguous.
vclock clock_source 0 pulse({vdd} 0 0 20p 20p {period/2-20p} {period})
xclock 0 driver clock_source clk INVx4_ASAP7_75t_L
vreset reset_source 0 pwl(0 0 {release} 0 {release+20p} {vdd})
xreset 0 driver reset_source rst INVx4_ASAP7_75t_L

* DIVIDER AND ITS LOADS
xdivider clk rst fb div4 supply 0 divider
cfb fb 0 2f
cdiv4 div4 0 2f

.option method=trap

.control
foreach tag 45 30 55
  let period = 1e-8/$tag
  alterparam period=$&period
  reset
  let stop = 31*period
  tran 1p $&stop

  * clock period and release
  meas tran supply_level max v(supply)
  let mid = supply_level/2
  meas tran released when v(rst)=$&mid fall=1
  meas tran clock_span trig v(clk) val=$&mid rise=2 targ v(clk) val=$&mid rise=26
  let clock_period = clock_span/24

  * fb ratio, the worse of the first two periods
  * Ratios are rounded to 1e-4, coarser than the crossing error of a 1 ps step.
  meas tran fb_first when v(fb)=$&mid rise=1 td=$&released
  meas tran fb_second when v(fb)=$&mid rise=2 td=$&released
  meas tran fb_third when v(fb)=$&mid rise=3 td=$&released
  let ratio_one = (fb_second-fb_first)/clock_period
  let ratio_two = (fb_third-fb_second)/clock_period
  let ratio = ratio_one
  if abs(ratio_two-12) > abs(ratio_one-12)
    let ratio = ratio_two
  end
  let ratio = floor(ratio*1e4+0.5)/1e4
  echo "ratio_fb_$tag = $&ratio"

  if $tag = 45
    * div4 edges move by about 1 ps with the divide-by-3 state, so its
    * frequency is taken over three periods, one full count.
    meas tran div4_first when v(div4)=$&mid rise=2 td=$&released
    meas tran div4_last when v(div4)=$&mid rise=5 td=$&released
    let ratio = (div4_last-div4_first)/(3*clock_period)
    let ratio = floor(ratio*1e4+0.5)/1e4
    echo "ratio_div4_45 = $&ratio"

    * clk to fb delay
    meas tran clock_edge when v(clk)=$&mid rise=last from=$&fb_first to=$&fb_second
    let tclk_fb = fb_second-clock_edge
    echo "tclk_fb = $&tclk_fb"

    * first fb edge, counting the first clk rising edge after release as one
    meas tran clock_after_release when v(clk)=$&mid rise=1 td=$&released
    let cycles = floor((fb_first-tclk_fb-clock_after_release)/clock_period+0.5)+1
    echo "first_edge_cycles = $&cycles"

    * power over two fb periods
    meas tran supply_current avg i(vsupply) from=$&fb_first to=$&fb_third
    let divider_power = -supply_current*supply_level
    echo "divider_power = $&divider_power"
  end
end

* ngspice's own cpu seconds, from the user and system clock ticks of this process (100 a second on Linux)
let user_ticks = `cut -d' ' -f14 /proc/$$/stat`
let system_ticks = `cut -d' ' -f15 /proc/$$/stat`
let cpu_s = (user_ticks + system_ticks) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
