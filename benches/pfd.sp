phase-frequency detector bench at a 375 MHz reference, on the pump and the storage bank's inputs
.option method=trap

* SUPPLIES
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}

* INPUTS
* One rising edge of each input per cycle, at 500 ps + k * 2666.67 ps for ref. fb is offset
* by 0, 0, 0, 0, +11, -11, +22, -22, +2 and -2 ps in cycles 0 to 9 (positive: ref leads).
* 11 and 22 ps are 0.05 and 0.1 UI at 4.5 GHz. The kit drivers invert, so the sources fall
* where the inputs rise.
vrefin refin 0 pulse({vdd} 0 500p 20p 20p 1313.33p 2666.67p)
vfbin fbin 0 pwl(0 {vdd}
+ 500.00p {vdd} 520.00p 0 1833.33p 0 1853.33p {vdd}
+ 3166.67p {vdd} 3186.67p 0 4500.00p 0 4520.00p {vdd}
+ 5833.33p {vdd} 5853.33p 0 7166.66p 0 7186.66p {vdd}
+ 8500.00p {vdd} 8520.00p 0 9833.33p 0 9853.33p {vdd}
+ 11177.67p {vdd} 11197.67p 0 12511.00p 0 12531.00p {vdd}
+ 13822.33p {vdd} 13842.33p 0 15155.66p 0 15175.66p {vdd}
+ 16522.00p {vdd} 16542.00p 0 17855.33p 0 17875.33p {vdd}
+ 19144.67p {vdd} 19164.67p 0 20478.00p 0 20498.00p {vdd}
+ 21835.33p {vdd} 21855.33p 0 23168.66p 0 23188.66p {vdd}
+ 24498.00p {vdd} 24518.00p 0 25831.33p 0 25851.33p {vdd}
+ )
xrefdrv 0 vdd refin ref INVx4_ASAP7_75t_L
xfbdrv 0 vdd fbin fb INVx4_ASAP7_75t_L
* The kit cell has no junction capacitance on its drains, and without it the driver's edge
* stalls ngspice at steps over 5 ps. Each drain gets that of a 3-fin drain in our geometry.
Cxrefdrv_d0 xrefdrv.n_m0_d 0 0.1f
Cxrefdrv_d1 xrefdrv.n_m1_d 0 0.1f
Cxrefdrv_d2 xrefdrv.n_m2_d 0 0.1f
Cxrefdrv_d3 xrefdrv.n_m3_d 0 0.1f
Cxrefdrv_d4 xrefdrv.n_m4_d 0 0.1f
Cxrefdrv_d5 xrefdrv.n_m5_d 0 0.1f
Cxrefdrv_d6 xrefdrv.n_m6_d 0 0.1f
Cxrefdrv_d7 xrefdrv.n_m7_d 0 0.1f
Cxfbdrv_d0 xfbdrv.n_m0_d 0 0.1f
Cxfbdrv_d1 xfbdrv.n_m1_d 0 0.1f
Cxfbdrv_d2 xfbdrv.n_m2_d 0 0.1f
Cxfbdrv_d3 xfbdrv.n_m3_d 0 0.1f
Cxfbdrv_d4 xfbdrv.n_m4_d 0 0.1f
Cxfbdrv_d5 xfbdrv.n_m5_d 0 0.1f
Cxfbdrv_d6 xfbdrv.n_m6_d 0 0.1f
Cxfbdrv_d7 xfbdrv.n_m7_d 0 0.1f

* en is low through cycle 0, so both outputs must stay low there
ven en 0 pwl(0 0 2500p 0 2520p {vdd})

* DEVICE UNDER TEST
xdut ref fb en up upb dn dnb vddp 0 pfd

* PUMP, AS IN THE TOP LEVEL
* The ring is replaced by its master diode, carrying the band DAC current of band 38 at tt,
* and by its supply. The cell inputs are tied to code 16.
xpump up upb dn dnb vicp vring vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 chargepump
Nmaster vicp vicp vdd vdd pmos_lvt l=160n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=400 $ the ring's master diode
imaster vicp 0 286u
vring vring 0 0.41

* STORAGE BANK INPUTS
* A copy of the bank's first two gate levels on up and dn: the hold latches, their inverters
* and the replica drivers, as in circuits/storage_bank.sp. The whole bank has no operating
* point at ff and -40 C here, and costs eight times the bench's time. The latches are
* cleared 1 ns after each reference edge, where the replicas would have fired.
.include circuits/storage_bank.sp
xhu0 up_hold_b clear up_hold vdd 0 storage_nor2
xhu1 up up_hold up_hold_b vdd 0 storage_nor2
xhd0 dn_hold_b clear dn_hold vdd 0 storage_nor2
xhd1 dn dn_hold dn_hold_b vdd 0 storage_nor2
xupb up_hold bank_upb vdd 0 storage_inv
xdnb dn_hold bank_dnb vdd 0 storage_inv
xwu0 bank_upb upw vwin vdd 0 storage_drive_low
xwu1 up_hold upw_b vwin vdd 0 storage_drive_low
xwd0 bank_dnb dnw vwin vdd 0 storage_drive_low
xwd1 dn_hold dnw_b vwin vdd 0 storage_drive_low
vclear clear 0 pulse(0 {vdd} 1500p 20p 20p 200p 2666.67p)
vwin vwin 0 0.41

* WIRE
Cw_up up 0 {0.15f*cscale}
Cw_upb upb 0 {0.15f*cscale}
Cw_dn dn 0 {0.15f*cscale}
Cw_dnb dnb 0 {0.15f*cscale}
Cw_vicp vicp 0 {0.15f*cscale}
Cw_up_hold up_hold 0 {0.15f*cscale}
Cw_up_hold_b up_hold_b 0 {0.15f*cscale}
Cw_dn_hold dn_hold 0 {0.15f*cscale}
Cw_dn_hold_b dn_hold_b 0 {0.15f*cscale}
Cw_bank_upb bank_upb 0 {0.15f*cscale}
Cw_bank_dnb bank_dnb 0 {0.15f*cscale}
Cw_upw upw 0 {0.15f*cscale}
Cw_upw_b upw_b 0 {0.15f*cscale}
Cw_dnw dnw 0 {0.15f*cscale}
Cw_dnw_b dnw_b 0 {0.15f*cscale}

* No ring here, so the steps are free up to 2 ps. The edges' crossings still need them that short.
.tran 1p 27.2n 0 2p

* DISABLED
.meas tran en_up_max max v(up) from=400p to=2400p
.meas tran en_dn_max max v(dn) from=400p to=2400p

* RESET PULSE, EDGES AND SWING AT ZERO ERROR, CYCLE 3
.meas tran rst_up trig v(up) val={vdd/2} td=8200p rise=1 targ v(up) val={vdd/2} td=8200p fall=1
.meas tran rst_dn trig v(dn) val={vdd/2} td=8200p rise=1 targ v(dn) val={vdd/2} td=8200p fall=1
.meas tran rst_pulse param='(rst_up+rst_dn)/2'
.meas tran rise_up trig v(up) val={0.1*vdd} td=8200p rise=1 targ v(up) val={0.9*vdd} td=8200p rise=1
.meas tran rise_dn trig v(dn) val={0.1*vdd} td=8200p rise=1 targ v(dn) val={0.9*vdd} td=8200p rise=1
.meas tran fall_upb trig v(upb) val={0.9*vdd} td=8200p fall=1 targ v(upb) val={0.1*vdd} td=8200p fall=1
.meas tran fall_dnb trig v(dnb) val={0.9*vdd} td=8200p fall=1 targ v(dnb) val={0.1*vdd} td=8200p fall=1
.meas tran fall_up trig v(up) val={0.9*vdd} td=8200p fall=1 targ v(up) val={0.1*vdd} td=8200p fall=1
.meas tran fall_dn trig v(dn) val={0.9*vdd} td=8200p fall=1 targ v(dn) val={0.1*vdd} td=8200p fall=1
.meas tran up_max max v(up) from=8200p to=10866p
.meas tran dn_max max v(dn) from=8200p to=10866p
.meas tran upb_min min v(upb) from=8200p to=10866p
.meas tran dnb_min min v(dnb) from=8200p to=10866p
.meas tran swing_up param='up_max/vdd'
.meas tran swing_dn param='dn_max/vdd'
.meas tran swing_upb param='1-upb_min/vdd'
.meas tran swing_dnb param='1-dnb_min/vdd'

* OUTPUT SKEW, CYCLE 3
.meas tran skew_up trig v(up) val={vdd/2} td=8200p rise=1 targ v(upb) val={vdd/2} td=8200p fall=1
.meas tran skew_up_fall trig v(up) val={vdd/2} td=8200p fall=1 targ v(upb) val={vdd/2} td=8200p rise=1
.meas tran skew_dn trig v(dn) val={vdd/2} td=8200p rise=1 targ v(dnb) val={vdd/2} td=8200p fall=1
.meas tran skew_dn_fall trig v(dn) val={vdd/2} td=8200p fall=1 targ v(dnb) val={vdd/2} td=8200p rise=1

* SUPPLY POWER OVER CYCLES 2 AND 3
.meas tran pfd_current avg i(vpfd) from=5533.33p to=10866.67p
.meas tran pfd_power param='-vdd*pfd_current'

* WIDTHS AND OFFSET
* err is the lead of ref over fb at the pins, net is up minus dn, and offset is net minus
* err, the error that the detector adds. pump_offset takes upb low against dn high, the
* spans in which the pump's source and sink conduct.

* ZERO, CYCLE 3
.meas tran err_zero trig v(ref) val={vdd/2} td=8200p rise=1 targ v(fb) val={vdd/2} td=8200p rise=1
.meas tran up_zero trig v(up) val={vdd/2} td=8200p rise=1 targ v(up) val={vdd/2} td=8200p fall=1
.meas tran dn_zero trig v(dn) val={vdd/2} td=8200p rise=1 targ v(dn) val={vdd/2} td=8200p fall=1
.meas tran upb_zero trig v(upb) val={vdd/2} td=8200p fall=1 targ v(upb) val={vdd/2} td=8200p rise=1
.meas tran dnb_zero trig v(dnb) val={vdd/2} td=8200p fall=1 targ v(dnb) val={vdd/2} td=8200p rise=1
.meas tran net_zero param='up_zero-dn_zero'
.meas tran offset_zero param='up_zero-dn_zero-err_zero'
.meas tran pump_offset_zero param='upb_zero-dn_zero-err_zero'

* LEAD 11 PS, CYCLE 4
.meas tran err_lead11 trig v(ref) val={vdd/2} td=10867p rise=1 targ v(fb) val={vdd/2} td=10867p rise=1
.meas tran up_lead11 trig v(up) val={vdd/2} td=10867p rise=1 targ v(up) val={vdd/2} td=10867p fall=1
.meas tran dn_lead11 trig v(dn) val={vdd/2} td=10867p rise=1 targ v(dn) val={vdd/2} td=10867p fall=1
.meas tran upb_lead11 trig v(upb) val={vdd/2} td=10867p fall=1 targ v(upb) val={vdd/2} td=10867p rise=1
.meas tran dnb_lead11 trig v(dnb) val={vdd/2} td=10867p fall=1 targ v(dnb) val={vdd/2} td=10867p rise=1
.meas tran net_lead11 param='up_lead11-dn_lead11'
.meas tran offset_lead11 param='up_lead11-dn_lead11-err_lead11'
.meas tran pump_offset_lead11 param='upb_lead11-dn_lead11-err_lead11'

* LAG 11 PS, CYCLE 5
.meas tran err_lag11 trig v(ref) val={vdd/2} td=13533p rise=1 targ v(fb) val={vdd/2} td=13533p rise=1
.meas tran up_lag11 trig v(up) val={vdd/2} td=13533p rise=1 targ v(up) val={vdd/2} td=13533p fall=1
.meas tran dn_lag11 trig v(dn) val={vdd/2} td=13533p rise=1 targ v(dn) val={vdd/2} td=13533p fall=1
.meas tran upb_lag11 trig v(upb) val={vdd/2} td=13533p fall=1 targ v(upb) val={vdd/2} td=13533p rise=1
.meas tran dnb_lag11 trig v(dnb) val={vdd/2} td=13533p fall=1 targ v(dnb) val={vdd/2} td=13533p rise=1
.meas tran net_lag11 param='up_lag11-dn_lag11'
.meas tran offset_lag11 param='up_lag11-dn_lag11-err_lag11'
.meas tran pump_offset_lag11 param='upb_lag11-dn_lag11-err_lag11'

* LEAD 22 PS, CYCLE 6
.meas tran err_lead22 trig v(ref) val={vdd/2} td=16200p rise=1 targ v(fb) val={vdd/2} td=16200p rise=1
.meas tran up_lead22 trig v(up) val={vdd/2} td=16200p rise=1 targ v(up) val={vdd/2} td=16200p fall=1
.meas tran dn_lead22 trig v(dn) val={vdd/2} td=16200p rise=1 targ v(dn) val={vdd/2} td=16200p fall=1
.meas tran upb_lead22 trig v(upb) val={vdd/2} td=16200p fall=1 targ v(upb) val={vdd/2} td=16200p rise=1
.meas tran dnb_lead22 trig v(dnb) val={vdd/2} td=16200p fall=1 targ v(dnb) val={vdd/2} td=16200p rise=1
.meas tran net_lead22 param='up_lead22-dn_lead22'
.meas tran offset_lead22 param='up_lead22-dn_lead22-err_lead22'
.meas tran pump_offset_lead22 param='upb_lead22-dn_lead22-err_lead22'

* LAG 22 PS, CYCLE 7
.meas tran err_lag22 trig v(ref) val={vdd/2} td=18867p rise=1 targ v(fb) val={vdd/2} td=18867p rise=1
.meas tran up_lag22 trig v(up) val={vdd/2} td=18867p rise=1 targ v(up) val={vdd/2} td=18867p fall=1
.meas tran dn_lag22 trig v(dn) val={vdd/2} td=18867p rise=1 targ v(dn) val={vdd/2} td=18867p fall=1
.meas tran upb_lag22 trig v(upb) val={vdd/2} td=18867p fall=1 targ v(upb) val={vdd/2} td=18867p rise=1
.meas tran dnb_lag22 trig v(dnb) val={vdd/2} td=18867p fall=1 targ v(dnb) val={vdd/2} td=18867p rise=1
.meas tran net_lag22 param='up_lag22-dn_lag22'
.meas tran offset_lag22 param='up_lag22-dn_lag22-err_lag22'
.meas tran pump_offset_lag22 param='upb_lag22-dn_lag22-err_lag22'

* LEAD 2 PS, CYCLE 8
.meas tran err_lead2 trig v(ref) val={vdd/2} td=21533p rise=1 targ v(fb) val={vdd/2} td=21533p rise=1
.meas tran up_lead2 trig v(up) val={vdd/2} td=21533p rise=1 targ v(up) val={vdd/2} td=21533p fall=1
.meas tran dn_lead2 trig v(dn) val={vdd/2} td=21533p rise=1 targ v(dn) val={vdd/2} td=21533p fall=1
.meas tran upb_lead2 trig v(upb) val={vdd/2} td=21533p fall=1 targ v(upb) val={vdd/2} td=21533p rise=1
.meas tran dnb_lead2 trig v(dnb) val={vdd/2} td=21533p fall=1 targ v(dnb) val={vdd/2} td=21533p rise=1
.meas tran net_lead2 param='up_lead2-dn_lead2'
.meas tran offset_lead2 param='up_lead2-dn_lead2-err_lead2'
.meas tran pump_offset_lead2 param='upb_lead2-dn_lead2-err_lead2'

* LAG 2 PS, CYCLE 9
.meas tran err_lag2 trig v(ref) val={vdd/2} td=24200p rise=1 targ v(fb) val={vdd/2} td=24200p rise=1
.meas tran up_lag2 trig v(up) val={vdd/2} td=24200p rise=1 targ v(up) val={vdd/2} td=24200p fall=1
.meas tran dn_lag2 trig v(dn) val={vdd/2} td=24200p rise=1 targ v(dn) val={vdd/2} td=24200p fall=1
.meas tran upb_lag2 trig v(upb) val={vdd/2} td=24200p fall=1 targ v(upb) val={vdd/2} td=24200p rise=1
.meas tran dnb_lag2 trig v(dnb) val={vdd/2} td=24200p fall=1 targ v(dnb) val={vdd/2} td=24200p rise=1
.meas tran net_lag2 param='up_lag2-dn_lag2'
.meas tran offset_lag2 param='up_lag2-dn_lag2-err_lag2'
.meas tran pump_offset_lag2 param='upb_lag2-dn_lag2-err_lag2'

* WORST CASES, IN PS
.meas tran offset_worst_ps param='1e12*max(max(max(max(max(max(abs(offset_zero),abs(offset_lead11)),abs(offset_lag11)),abs(offset_lead22)),abs(offset_lag22)),abs(offset_lead2)),abs(offset_lag2))'
.meas tran pump_offset_worst_ps param='1e12*max(max(max(max(max(max(abs(pump_offset_zero),abs(pump_offset_lead11)),abs(pump_offset_lag11)),abs(pump_offset_lead22)),abs(pump_offset_lag22)),abs(pump_offset_lead2)),abs(pump_offset_lag2))'
.meas tran swing_min param='min(min(swing_up,swing_dn),min(swing_upb,swing_dnb))'
.meas tran rise_max_ps param='1e12*max(rise_up,rise_dn)'

.control
run

* ngspice's own cpu seconds, from the user and system clock ticks of this process (100 a second on Linux)
let user_ticks = `cut -d' ' -f14 /proc/$$/stat`
let system_ticks = `cut -d' ' -f15 /proc/$$/stat`
let cpu_s = (user_ticks + system_ticks) / 100
echo "cpu_s = $&cpu_s"

* With .meas lines, batch mode runs the analysis again after the control section unless it quits here.
quit
.endc
.end
