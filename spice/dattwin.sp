* Dattwin, 16 x 16 SRAM macro with 7T/14T cells: top level
.subckt dattwin CLK A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ WE CTRL HSM
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 
+ VDD VSS

* zero-volt supply probes, one per block group, read by the energy bench
Vp_ctrl vdd_ctrl VDD 0
Vp_rowdec vdd_rowdec VDD 0
Vp_array vdd_array VDD 0
Vp_column vdd_column VDD 0

* control
Xctrl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE CTRL HSM
+ X0 X1 X2 X3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 
+ WR WLEN PCHB ISOB SAE WEN vdd_ctrl VSS ctrl

* row decoder
Xrowdec X0 X1 X2 X3 WLEN WR CTRL HSM
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 
+ CTRLB0 CTRLB1 CTRLB2 CTRLB3 CTRLB4 CTRLB5 CTRLB6 CTRLB7 vdd_rowdec VSS rowdec

* array
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 
+ CTRLB0 CTRLB1 CTRLB2 CTRLB3 CTRLB4 CTRLB5 CTRLB6 CTRLB7 vdd_array VSS array7t

* columns
Xpre0 BL0 BLB0 SL0 SLB0 PCHB ISOB vdd_column VSS precharge
Xsa0 SL0 SLB0 SAE Q0 vdd_column VSS senseamp
Xwd0 DL0 WEN BL0 BLB0 vdd_column VSS wdriver
Xpre1 BL1 BLB1 SL1 SLB1 PCHB ISOB vdd_column VSS precharge
Xsa1 SL1 SLB1 SAE Q1 vdd_column VSS senseamp
Xwd1 DL1 WEN BL1 BLB1 vdd_column VSS wdriver
Xpre2 BL2 BLB2 SL2 SLB2 PCHB ISOB vdd_column VSS precharge
Xsa2 SL2 SLB2 SAE Q2 vdd_column VSS senseamp
Xwd2 DL2 WEN BL2 BLB2 vdd_column VSS wdriver
Xpre3 BL3 BLB3 SL3 SLB3 PCHB ISOB vdd_column VSS precharge
Xsa3 SL3 SLB3 SAE Q3 vdd_column VSS senseamp
Xwd3 DL3 WEN BL3 BLB3 vdd_column VSS wdriver
Xpre4 BL4 BLB4 SL4 SLB4 PCHB ISOB vdd_column VSS precharge
Xsa4 SL4 SLB4 SAE Q4 vdd_column VSS senseamp
Xwd4 DL4 WEN BL4 BLB4 vdd_column VSS wdriver
Xpre5 BL5 BLB5 SL5 SLB5 PCHB ISOB vdd_column VSS precharge
Xsa5 SL5 SLB5 SAE Q5 vdd_column VSS senseamp
Xwd5 DL5 WEN BL5 BLB5 vdd_column VSS wdriver
Xpre6 BL6 BLB6 SL6 SLB6 PCHB ISOB vdd_column VSS precharge
Xsa6 SL6 SLB6 SAE Q6 vdd_column VSS senseamp
Xwd6 DL6 WEN BL6 BLB6 vdd_column VSS wdriver
Xpre7 BL7 BLB7 SL7 SLB7 PCHB ISOB vdd_column VSS precharge
Xsa7 SL7 SLB7 SAE Q7 vdd_column VSS senseamp
Xwd7 DL7 WEN BL7 BLB7 vdd_column VSS wdriver
Xpre8 BL8 BLB8 SL8 SLB8 PCHB ISOB vdd_column VSS precharge
Xsa8 SL8 SLB8 SAE Q8 vdd_column VSS senseamp
Xwd8 DL8 WEN BL8 BLB8 vdd_column VSS wdriver
Xpre9 BL9 BLB9 SL9 SLB9 PCHB ISOB vdd_column VSS precharge
Xsa9 SL9 SLB9 SAE Q9 vdd_column VSS senseamp
Xwd9 DL9 WEN BL9 BLB9 vdd_column VSS wdriver
Xpre10 BL10 BLB10 SL10 SLB10 PCHB ISOB vdd_column VSS precharge
Xsa10 SL10 SLB10 SAE Q10 vdd_column VSS senseamp
Xwd10 DL10 WEN BL10 BLB10 vdd_column VSS wdriver
Xpre11 BL11 BLB11 SL11 SLB11 PCHB ISOB vdd_column VSS precharge
Xsa11 SL11 SLB11 SAE Q11 vdd_column VSS senseamp
Xwd11 DL11 WEN BL11 BLB11 vdd_column VSS wdriver
Xpre12 BL12 BLB12 SL12 SLB12 PCHB ISOB vdd_column VSS precharge
Xsa12 SL12 SLB12 SAE Q12 vdd_column VSS senseamp
Xwd12 DL12 WEN BL12 BLB12 vdd_column VSS wdriver
Xpre13 BL13 BLB13 SL13 SLB13 PCHB ISOB vdd_column VSS precharge
Xsa13 SL13 SLB13 SAE Q13 vdd_column VSS senseamp
Xwd13 DL13 WEN BL13 BLB13 vdd_column VSS wdriver
Xpre14 BL14 BLB14 SL14 SLB14 PCHB ISOB vdd_column VSS precharge
Xsa14 SL14 SLB14 SAE Q14 vdd_column VSS senseamp
Xwd14 DL14 WEN BL14 BLB14 vdd_column VSS wdriver
Xpre15 BL15 BLB15 SL15 SLB15 PCHB ISOB vdd_column VSS precharge
Xsa15 SL15 SLB15 SAE Q15 vdd_column VSS senseamp
Xwd15 DL15 WEN BL15 BLB15 vdd_column VSS wdriver

* estimated wire loads: control lines across 16 columns at 2.6 um, 0.2 fF/um
Cw_PCHB PCHB VSS 8.3f
Cw_ISOB ISOB VSS 8.3f
Cw_SAE SAE VSS 8.3f
Cw_WEN WEN VSS 8.3f
* data lines from ctrl to the columns, about 20 um each
Cw_dl0 DL0 VSS 4f
Cw_dl1 DL1 VSS 4f
Cw_dl2 DL2 VSS 4f
Cw_dl3 DL3 VSS 4f
Cw_dl4 DL4 VSS 4f
Cw_dl5 DL5 VSS 4f
Cw_dl6 DL6 VSS 4f
Cw_dl7 DL7 VSS 4f
Cw_dl8 DL8 VSS 4f
Cw_dl9 DL9 VSS 4f
Cw_dl10 DL10 VSS 4f
Cw_dl11 DL11 VSS 4f
Cw_dl12 DL12 VSS 4f
Cw_dl13 DL13 VSS 4f
Cw_dl14 DL14 VSS 4f
Cw_dl15 DL15 VSS 4f
* address and control lines from ctrl to rowdec, about 30 um each
Cw_X0 X0 VSS 6f
Cw_X1 X1 VSS 6f
Cw_X2 X2 VSS 6f
Cw_X3 X3 VSS 6f
Cw_WLEN WLEN VSS 6f
Cw_WR WR VSS 6f
.ends dattwin
