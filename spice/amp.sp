* CDS switched-capacitor amplifier
.subckt amp VDDA VSS IB VCM INP INN AOP AON P1 P1B P2 P2B P1D P1DB P2D P2DB REVA REVAB ZERO ZEROB
+ G20 G20B G24 G24B SETTLE SETTLEB
xota VDDA VSS IB VCM SUMP SUMN OUTP OUTN P1 P1B P2 P2B amp_ota
xsc VDDA VSS VCM INP INN AOP AON SUMP SUMN OUTP OUTN P1 P1B P1D P1DB P2D P2DB REVA REVAB
+ ZERO ZEROB G20 G20B G24 G24B SETTLE SETTLEB amp_sc
.ends amp
