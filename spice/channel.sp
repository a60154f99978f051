* todzero channel

.include amp.sp
.include int1.sp
.include int2.sp
.include clocks.sp

.subckt channel INP INN REFP REFN VDDA VSS VDDL CLK PD ZERO REV RST1 RST2 FORCE1 FORCE2 G20 G24 SETTLE D1 D2

* bias and common mode
xbias VDDA VSS PDA PDAB VCM IBAMP IBINT1 IBINT2 IBSPARE bias_gen

* clocks, level shifters and switch drivers
xclocks VDDA VSS VDDL CLK PD ZERO REV RST1 RST2 FORCE1 FORCE2 G20 G24 SETTLE D1A D2A D1 D2
+ P1 P1B P2 P2B P1D P1DB P2D P2DB I2P1 I2P1B I2P1D I2P1DB STB REVA REVAB REVI REVIB
+ R1 R1B R2 R2B F1 F2 ZEROA ZEROAB G20A G20AB G24A G24AB SETTLEA SETTLEAB PDA PDAB clocks

* amplifier
xamp VDDA VSS IBAMP VCM INP INN AOP AON P1 P1B P2 P2B P1D P1DB P2D P2DB
+ REVA REVAB ZEROA ZEROAB G20A G20AB G24A G24AB SETTLEA SETTLEAB amp

* first integrator and its comparator
xint1 VDDA VSS IBINT1 VCM AOP AON REFP REFN V1P V1N P1 P1B P2 P2B P1D P1DB P2D P2DB
+ REVI REVIB R1 R1B D1A D1AB G24A G24AB SETTLEA SETTLEAB int1
xcomp1 VDDA VSS V1P V1N STB F1 D1A D1AB comp

* second integrator and its comparator
xint2 VDDA VSS IBINT2 VCM V1P V1N REFP REFN V2P V2N P1 P1B P2 P2B I2P1 I2P1B I2P1D I2P1DB P2D P2DB
+ REVI REVIB R2 R2B D2A D2AB G24A G24AB SETTLEA SETTLEAB int2
xcomp2 VDDA VSS V2P V2N STB F2 D2A D2AB comp

.ends
