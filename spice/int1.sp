* integrator 1
.subckt int1 VDDA VSS IB VCM AOP AON REFP REFN V1P V1N P1 P1B P2 P2B P1D P1DB P2D P2DB REVI REVIB R1 R1B D1 D1B G24 G24B SETTLE SETTLEB
xota VDDA VSS IB VCM OIP OIN OOP OON P1 P1B P2 P2B int_ota
xsw VDDA VSS VCM AOP AON REFP REFN P1 P1B P2 P2B P1D P1DB P2D P2DB REVI REVIB R1 R1B D1 D1B G24 G24B SETTLE SETTLEB
+ TOPP TOPN CSBP CSBN CRBP CRBN CXBP CXBN SUMP SUMN V1P V1N OIP OIN OOP OON int1_sw
xcap TOPP TOPN CSBP CSBN CRBP CRBN CXBP CXBN SUMP SUMN V1P V1N VSS int1_cap
.ends int1
