phase buffer testbench

.param period45={1/4.5g} period30={1/3.0g}

* SUPPLIES
* Each buffer has its own supply, so one buffer's power can be read.
vdd45 vdd45 0 {vdd}
vdd30 vdd30 0 {vdd}
vdd45h vdd45h 0 {vdd}

* RING DRIVE
vring45 ring45 0 pulse(0 0.45 0 35p 35p {period45/2-35p} {period45})
vring30 ring30 0 pulse(0 0.38 0 35p 35p {period30/2-35p} {period30})
vring45h ring45h 0 pulse(0 0.60 0 35p 35p {period45/2-35p} {period45})
rring45 ring45 in45 2k
rring30 ring30 in30 2k
rring45h ring45h in45h 2k

* BUFFERS AND LANE LOADS
x45 in45 out45 vdd45 0 phase_buffer
x30 in30 out30 vdd30 0 phase_buffer
x45h in45h out45h vdd45h 0 phase_buffer
cload45 out45 0 20f
cload30 out30 0 20f
cload45h out45h 0 20f

.option method=trap
.tran 1p 30n 0 1p

* MEASUREMENTS
* Figures are read from 28 ns on, after the self-bias has settled. 28 ns is a whole number
* of periods at both frequencies, and each window opens on a rising input edge.
.meas tran rise_45 when v(out45)={vdd/2} rise=1 td=28n
.meas tran fall_45 when v(out45)={vdd/2} fall=1 td=28n
.meas tran next_rise_45 when v(out45)={vdd/2} rise=2 td=28n
.meas tran duty_45 param='(fall_45-rise_45)/(next_rise_45-rise_45)'

.meas tran rise_30 when v(out30)={vdd/2} rise=1 td=28n
.meas tran fall_30 when v(out30)={vdd/2} fall=1 td=28n
.meas tran next_rise_30 when v(out30)={vdd/2} rise=2 td=28n
.meas tran duty_30 param='(fall_30-rise_30)/(next_rise_30-rise_30)'

.meas tran rise_45_high when v(out45h)={vdd/2} rise=1 td=28n
.meas tran fall_45_high when v(out45h)={vdd/2} fall=1 td=28n
.meas tran next_rise_45_high when v(out45h)={vdd/2} rise=2 td=28n
.meas tran duty_45_high param='(fall_45_high-rise_45_high)/(next_rise_45_high-rise_45_high)'

.meas tran delay_rise_45 trig v(in45) val=0.225 rise=1 td=28n targ v(out45) val={vdd/2} rise=1 td=28n
.meas tran delay_fall_45 trig v(in45) val=0.225 fall=1 td=28n targ v(out45) val={vdd/2} fall=1 td=28n
.meas tran delay_45 param='(delay_rise_45+delay_fall_45)/2'

.meas tran supply_current_45 avg i(vdd45) from=28n to=30n
.meas tran buffer_power_45 param='-supply_current_45*vdd'
.meas tran swing_45 pp v(out45) from=28n to=30n

* Input capacitance is the charge the ring delivers on a rising half period over its swing.
.meas tran input_charge_45 integ i(vring45) from=28n to={28n+period45/2}
.meas tran input_cap_45 param='-input_charge_45/0.45'
.end
