.subckt bias en fast iref vdd vss
* REFERENCE
Nref pref pref vdd vdd pmos_lvt l=80n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n m=8 $ diode, long l for flicker; 10 uA at about 0.3 V overdrive
Rref pref tail {42k*rscale} $ sets about 8 uA from vdd less one pmos drop
Non tail en vss vss nmos_lvt l=20n nfin=2 asej=1458a adej=1458a psej=162n pdej=162n $ cuts the reference when disabled
Noff pref en vdd vdd pmos_lvt l=20n nfin=1 asej=729a adej=729a psej=108n pdej=108n $ parks the diode and, through Rfilt, the mirror gate at vdd when disabled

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
Cw_tail tail vss {0.15f*cscale}
Cw_pgate pgate vss {0.15f*cscale}
Cw_fastb fastb vss {0.15f*cscale}
.ends bias
