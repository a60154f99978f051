* integrator 2
* The OTA's CMFB runs on P1 and P2 every cycle; charge transfer uses I2P1.
.subckt int2 VDDA VSS IB VCM V1P V1N REFP REFN V2P V2N P1 P1B P2 P2B I2P1 I2P1B I2P1D I2P1DB P2D P2DB REVI REVIB R2 R2B D2 D2B G24 G24B SETTLE SETTLEB
xota VDDA VSS IB VCM OIP OIN OOP OON P1 P1B P2 P2B int_ota
xsw VDDA VSS VCM V1P V1N REFP REFN P2 P2B I2P1 I2P1B I2P1D I2P1DB P2D P2DB REVI REVIB R2 R2B D2 D2B G24 G24B SETTLE SETTLEB
+ TOPP TOPN CSBP CSBN CRBP CRBN CXBP CXBN SUMP SUMN V2P V2N OIP OIN OOP OON int2_sw
xcap TOPP TOPN CSBP CSBN CRBP CRBN CXBP CXBN SUMP SUMN V2P V2N VSS int2_cap
.ends int2
