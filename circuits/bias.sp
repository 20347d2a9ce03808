.subckt bias en fast iref vdd vss

* REFERENCE
* The loop holds the gate-source voltage of Nvt across Rvt, so iref follows vgs(Nvt) and not
* the supply. Two trims set it against the ring's own drift at a fixed current. Npy's legs
* over Nvt's fins set the current density in Nvt, and with it the temperature coefficient, and
* Rsup feeds the supply into ra, so that iref falls with the supply while the ring rises with
* it. Rvt then sets iref at tt. doc/bias.rst gives the procedure.
* Keep the density low. vgs(Nvt) rises with the current, so iref follows the resistors by more
* than 1/R, and at four times this density band 0 of the ring stays above 3.0 GHz at ss with R
* and C 20% low.
Npd pref pref vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8 $ diode, long l for flicker; same unit as Nout so iref copies it 1:1
Npr ra pref vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=4 $ half the diode current into ra
Rvt ra vss {59.5k*rscale} $ 9.05 uA of iref at tt, 7.05 uA at ss and 11.5 uA at ff
Nsup vsup enb vdd vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=2 $ opens Rsup when disabled; 4 fins keep its drop to a few millivolts
Rsup vsup ra {470k*rscale} $ TRIM: supply coefficient, iref -3.4% from 0.665 to 0.735 V at tt; 400k gives about -4.3%
Nvt y ra vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n m=4 $ TRIM: four fins for a low current density, so vgs rises little with the current; iref falls about 18% from -40 to 125 C
Npy y pref vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=5 $ TRIM: five eighths of the diode current into Nvt; one leg more makes iref fall about 3% less from -40 to 125 C
Cy y vss {100f*cscale} $ dominant pole of the loop, on its high-impedance node
Nfb pref y vss vss nmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ closes the loop on the diode; two fins only, so that at y = vdd it cannot outrun Nvt and hold the loop railed
Noff pref en vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks the diode and, through Rfilt, the mirror gate at vdd when disabled
Npark y enb vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks y, so Nfb is off when disabled
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n

* START-UP
* With no current, ra sits near ground and Rpu lifts start, so Nstart pulls the diode down. Once
* ra reaches the vgs of Nvt, Nsense holds start near ground and Nstart is off.
Npu vpu enb vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ opens Rpu when disabled
Rpu vpu start {1meg*rscale} $ 0.7 uA at most, far below what Nsense sinks at the running ra
Nsense start ra vss vss nmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n
Nparkstart start enb vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ holds Nstart off when disabled
Nstart pref start vss vss nmos_lvt l=80n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ long l, so its leakage when off stays under 1 nA at 125 C

* GATE FILTER
* The park device sits on pref rather than on pgate: its 4 nA of leakage at 125 C would drop
* 1 mV across Rfilt and shift iref by 1.5% when the bypass opens.
Rfilt pref pgate {200k*rscale} $ with Cfilt, a pole at 0.8 MHz so the reference's noise stays out of the loop band
Cfilt pgate vdd {1p*cscale} $ to vdd, so supply steps move the gate with the source

* FAST START
* Both halves of the bypass see about 0.3 V of drive with pref near mid-rail, so a gate of one
* polarity alone would be slow at ss. Charge injection at release lands on 1 pF and is negligible.
Nfastn pref fast pgate vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ bypass of Rfilt, n half
Nfastp pref fastb pgate vdd pmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ bypass of Rfilt, p half
Ninvp fastb fast vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n
Ninvn fastb fast vss vss nmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n

* OUTPUT
Nout iref pgate vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8 $ 1:1 copy of the diode into the ring's band dac
Cw_pref pref vss {0.15f*cscale}
Cw_ra ra vss {0.15f*cscale}
Cw_vsup vsup vss {0.15f*cscale}
Cw_vpu vpu vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_start start vss {0.15f*cscale}
Cw_pgate pgate vss {0.15f*cscale}
Cw_fastb fastb vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
.ends bias
