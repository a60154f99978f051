* clock block
.subckt clocks VDDA VSS VDDL CLK PD ZERO REV RST1 RST2 FORCE1 FORCE2 G20 G24 SETTLE D1A D2A D1 D2
+ P1 P1B P2 P2B P1D P1DB P2D P2DB I2P1 I2P1B I2P1D I2P1DB STB REVA REVAB REVI REVIB
+ R1 R1B R2 R2B F1 F2 ZEROA ZEROAB G20A G20AB G24A G24AB SETTLEA SETTLEAB PDA PDAB

* shift the logic inputs up to VDDA
xclk VDDA VDDL VSS CLK CLKA CLKAB ls_up
xpd VDDA VDDL VSS PD PDA PDAB ls_up
xzero VDDA VDDL VSS ZERO ZEROA ZEROAB ls_up
xrev VDDA VDDL VSS REV REVA REVAB ls_up
xrst1 VDDA VDDL VSS RST1 RST1A RST1AB ls_up
xrst2 VDDA VDDL VSS RST2 RST2A RST2AB ls_up
xforce1 VDDA VDDL VSS FORCE1 F1 F1B ls_up
xforce2 VDDA VDDL VSS FORCE2 F2 F2B ls_up
xg20 VDDA VDDL VSS G20 G20A G20AB ls_up
xg24 VDDA VDDL VSS G24 G24A G24AB ls_up
xsettle VDDA VDDL VSS SETTLE SETTLEA SETTLEAB ls_up

* phases, gated resets and integrator reversal
xgen VDDA VSS CLKA CLKAB REVA RST1A RST2A P1 P1B P1D P1DB P2 P2B P2D P2DB
+ I2P1 I2P1B I2P1D I2P1DB STB REVI REVIB R1 R1B R2 R2B clk_gen

* shift the comparator decisions down to VDDL
xd1 VDDA VDDL VSS D1A D1 ls_down
xd2 VDDA VDDL VSS D2A D2 ls_down
.ends
