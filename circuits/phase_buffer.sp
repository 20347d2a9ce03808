.subckt phase_buffer in out vdd vss

* INPUT COUPLING
* Rf biases the gate at the first inverter's trip point. The ring swing (vring) and the
* offset of that inverter then drop out of the duty cycle. Rf is not made larger because
* the bias must settle within 20 ns at ss.
Cc in gate {2f*cscale} $ passes about half the ring swing and keeps the ring load near 1.4 fF
Rf gate mid {2meg*rscale} $ 7 ns with the gate capacitance at tt, 10 ns at ss

* SELF-BIASED INVERTER
Np1 mid gate vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16 $ 16 single-fin devices average the threshold offset, gate load stays small
Nn1 mid gate vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=16 $ same as Np1, trip point near vdd/2

* OUTPUT INVERTER
Np2 out mid vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=24 $ 24 devices drive 20 fF in about 20 ps and keep the spacing error low
Nn2 out mid vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=24 $ same as Np2 so rise and fall delays match

* WIRES
Cw_in in vss {0.15f*cscale}
Cw_gate gate vss {0.15f*cscale}
Cw_mid mid vss {0.15f*cscale}
Cw_out out vss {0.15f*cscale}
.ends
