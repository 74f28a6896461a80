* series r-c loop filter with ripple capacitor

.subckt lf vctrl vc1 vss
R1 vctrl vc1 {2.5k*rscale} $ R1, zero with C1 at R1*C1 = 110 ns
C1 vc1 vss {44p*cscale} $ C1, integrating capacitor
C2 vctrl vss {1.1p*cscale} $ C2 = C1/40, ripple pole
.ends lf
