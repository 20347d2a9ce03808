phase-frequency detector bench at a 375 MHz reference
.option method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}

* INPUTS
* One rising edge of each input per cycle, at 500 ps + k * 2666.67 ps for ref. fb is offset
* by 0, 0, 0, 0, 0, +2, -2, +20, -20, +100 and -100 ps in cycles 0 to 10. The kit drivers
* invert, so the sources fall where the inputs rise.
vrefin refin 0 pulse({vdd} 0 500p 20p 20p 1313.33p 2666.67p)
vfbin fbin 0 pwl(0 {vdd}
+ 500.00p {vdd} 520.00p 0 1833.33p 0 1853.33p {vdd}
+ 3166.67p {vdd} 3186.67p 0 4500.00p 0 4520.00p {vdd}
+ 5833.33p {vdd} 5853.33p 0 7166.67p 0 7186.67p {vdd}
+ 8500.00p {vdd} 8520.00p 0 9833.33p 0 9853.33p {vdd}
+ 11166.67p {vdd} 11186.67p 0 12500.00p 0 12520.00p {vdd}
+ 13835.33p {vdd} 13855.33p 0 15168.67p 0 15188.67p {vdd}
+ 16498.00p {vdd} 16518.00p 0 17831.33p 0 17851.33p {vdd}
+ 19186.67p {vdd} 19206.67p 0 20520.00p 0 20540.00p {vdd}
+ 21813.33p {vdd} 21833.33p 0 23146.67p 0 23166.67p {vdd}
+ 24600.00p {vdd} 24620.00p 0 25933.33p 0 25953.33p {vdd}
+ 27066.67p {vdd} 27086.67p 0 28400.00p 0 28420.00p {vdd}
+ )
xrefdrv 0 vdd refin ref INVx4_ASAP7_75t_L
xfbdrv 0 vdd fbin fb INVx4_ASAP7_75t_L

* en is low through cycle 0, so both outputs must stay low there
ven en 0 pwl(0 0 2500p 0 2520p {vdd})

* DEVICE UNDER TEST
xdut ref fb en up upb dn dnb vddp 0 pfd

* pump switch gate plus comparator input, device capacitance, so not scaled with cscale
cup up 0 2f
cupb upb 0 2f
cdn dn 0 2f
cdnb dnb 0 2f

.tran 1p 29.5n

* DISABLED
.meas tran en_up_max max v(up) from=400p to=2400p
.meas tran en_dn_max max v(dn) from=400p to=2400p

* RESET PULSE AT ZERO OFFSET, CYCLE 3
.meas tran rst_up trig v(up) val={vdd/2} td=8200p rise=1 targ v(up) val={vdd/2} td=8200p fall=1
.meas tran rst_dn trig v(dn) val={vdd/2} td=8200p rise=1 targ v(dn) val={vdd/2} td=8200p fall=1
.meas tran rst_pulse param='(rst_up+rst_dn)/2'

* OUTPUT SKEW, CYCLE 3
.meas tran skew_up trig v(up) val={vdd/2} td=8200p rise=1 targ v(upb) val={vdd/2} td=8200p fall=1
.meas tran skew_up_fall trig v(up) val={vdd/2} td=8200p fall=1 targ v(upb) val={vdd/2} td=8200p rise=1
.meas tran skew_dn trig v(dn) val={vdd/2} td=8200p rise=1 targ v(dnb) val={vdd/2} td=8200p fall=1
.meas tran skew_dn_fall trig v(dn) val={vdd/2} td=8200p fall=1 targ v(dnb) val={vdd/2} td=8200p rise=1

* SUPPLY POWER OVER CYCLES 2 AND 3
.meas tran pfd_current avg i(vpfd) from=5533.33p to=10866.67p
.meas tran pfd_power param='-vdd*pfd_current'

* NET WIDTH, UP MINUS DN
.meas tran up_p2 trig v(up) val={vdd/2} td=13533p rise=1 targ v(up) val={vdd/2} td=13533p fall=1
.meas tran dn_p2 trig v(dn) val={vdd/2} td=13533p rise=1 targ v(dn) val={vdd/2} td=13533p fall=1
.meas tran net_p2 param='up_p2-dn_p2'
.meas tran up_m2 trig v(up) val={vdd/2} td=16200p rise=1 targ v(up) val={vdd/2} td=16200p fall=1
.meas tran dn_m2 trig v(dn) val={vdd/2} td=16200p rise=1 targ v(dn) val={vdd/2} td=16200p fall=1
.meas tran net_m2 param='up_m2-dn_m2'
.meas tran up_p20 trig v(up) val={vdd/2} td=18867p rise=1 targ v(up) val={vdd/2} td=18867p fall=1
.meas tran dn_p20 trig v(dn) val={vdd/2} td=18867p rise=1 targ v(dn) val={vdd/2} td=18867p fall=1
.meas tran net_p20 param='up_p20-dn_p20'
.meas tran up_m20 trig v(up) val={vdd/2} td=21533p rise=1 targ v(up) val={vdd/2} td=21533p fall=1
.meas tran dn_m20 trig v(dn) val={vdd/2} td=21533p rise=1 targ v(dn) val={vdd/2} td=21533p fall=1
.meas tran net_m20 param='up_m20-dn_m20'
.meas tran up_p100 trig v(up) val={vdd/2} td=24200p rise=1 targ v(up) val={vdd/2} td=24200p fall=1
.meas tran dn_p100 trig v(dn) val={vdd/2} td=24200p rise=1 targ v(dn) val={vdd/2} td=24200p fall=1
.meas tran net_p100 param='up_p100-dn_p100'
.meas tran up_m100 trig v(up) val={vdd/2} td=26867p rise=1 targ v(up) val={vdd/2} td=26867p fall=1
.meas tran dn_m100 trig v(dn) val={vdd/2} td=26867p rise=1 targ v(dn) val={vdd/2} td=26867p fall=1
.meas tran net_m100 param='up_m100-dn_m100'

.end
