.subckt chargepump up upb dn dnb en vicp vring vdd vss
* SOURCE HALF
Nsrc tail_p vicp vdd vdd pmos_lvt l=80n nfin=16 m=27 $ 13.5 times the ring master, 0.61 of Iring at code 16: Kp = gamma Icp/Iring near 0.26 with the measured gamma
Nen_p steer_p enb tail_p vdd pmos_lvt l=20n nfin=16 m=8 $ enable, wide for a small drop
Nup vcp upb steer_p vdd pmos_lvt l=20n nfin=8 m=8 $ steers the source into Cp while up is high
Nup_dump dump_p up steer_p vdd pmos_lvt l=20n nfin=8 m=8 $ dump side, matched to Nup
Ndump_p dump_p dump_p vss vss nmos_lvt l=80n nfin=8 m=8 $ dump diode holds its side near vring, so the tail never leaves saturation

* SINK HALF
Nmirror nbias vicp vdd vdd pmos_lvt l=80n nfin=4 m=27 $ a quarter of Icp into the sink diode
Ndiode nbias nbias vss vss nmos_lvt l=80n nfin=4 m=8 $ sink reference
Nsnk tail_n nbias vss vss nmos_lvt l=80n nfin=14 m=8 $ 3.5 times the diode: the mirror leg runs at a larger vds than the source, so a plain 4 made the sink 12% strong
Nen_n steer_n en tail_n vss nmos_lvt l=20n nfin=16 m=8 $ enable, wide for a small drop
Ndn vcp dn steer_n vss nmos_lvt l=20n nfin=8 m=8 $ draws the sink from Cp while dn is high
Ndn_dump dump_n dnb steer_n vss nmos_lvt l=20n nfin=8 m=8 $ dump side, matched to Ndn
Ndump_n dump_n dump_n vdd vdd pmos_lvt l=80n nfin=8 m=8 $ dump diode on the sink side

* ENABLE
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ local inverter
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 $ local inverter

* PROPORTIONAL NETWORK
Cp vcp vss {1.5p*cscale} $ holds a 0.5 UI kick within 50 mV, so the source stays saturated; with Rh spreads it over 1.6 ns
Rh vcp vring {1.07k*rscale} $ relaxes the kick into the ring supply, Rh Cp = 1.6 ns
Cw_tail_p tail_p vss {0.15f*cscale}
Cw_steer_p steer_p vss {0.15f*cscale}
Cw_dump_p dump_p vss {0.15f*cscale}
Cw_nbias nbias vss {0.15f*cscale}
Cw_tail_n tail_n vss {0.15f*cscale}
Cw_steer_n steer_n vss {0.15f*cscale}
Cw_dump_n dump_n vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_vcp vcp vss {0.15f*cscale}
.ends chargepump
