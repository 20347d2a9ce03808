.subckt pfd ref fb en up upb dn dnb vdd vss
Cp_like up vss {9p*cscale}
.ends pfd
.subckt chargepump up upb dn dnb en vicp vring vdd vss
Nsrc tail_p vicp vdd vdd pmos_lvt l=80n nfin=16 m=27
Cp vcp vss {1.5p*cscale}
Rh vcp vring {1.07k*rscale}
Cw_vcp vcp vss {0.15f*cscale}
.ends chargepump
