* Dattwin row decoder: predecode, wordline selector, wordline drivers and pair flags

* three-input AND for the predecode
.subckt rowdec_and3 Y A B C VDD VSS
XPA YB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XPB YB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XPC YB C VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XNA YB A na VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XNB na B nb VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XNC nb C VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XPY Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u $ two 4u gates
XNY Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u $ fast deselect
.ends rowdec_and3

* wordline gate and driver, one circuit for every WLA and WLB
.subckt rowdec_wl WL DEC EN VDD VSS
XPE G EN VDD VDD sg13_lv_pmos w=3u l=0.13u $ fast wordline fall
XPD G DEC VDD VDD sg13_lv_pmos w=1u l=0.13u $ deselect only
XNE G EN ns VSS sg13_lv_nmos w=4u l=0.13u $ late input at output
XND ns DEC VSS VSS sg13_lv_nmos w=4u l=0.13u $ fast driver gate fall
XPW WL G VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 $ 30 ps edge at ss
XNW WL G VSS VSS sg13_lv_nmos w=3u l=0.13u $ fast wordline fall
.ends rowdec_wl

* pair flag and tie driver
* DEC sits next to FB, so a set pulse for another pair never reaches FB.
* FB only shares charge with the stack node when its own pair is selected,
* a dip of about 0.1 V. The set stack overpowers the weak XPH, and the
* clear nMOS overpowers XPF.
.subckt rowdec_flag CTRLB DEC SETP CTRLN VDD VSS
XPH FB F VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak, set overpowers
XNH FB F VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds set state
XPF F FB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ raises flag
XNF F FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds clear state
XNS1 FB DEC ns VSS sg13_lv_nmos w=0.5u l=0.13u $ set stack
XNS2 ns SETP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ set stack
XNR F CTRLN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clear, beats XPF
XPT CTRLB F VDD VDD sg13_lv_pmos w=1u l=0.13u $ 32 tie gates
XNT CTRLB F VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 32 tie gates
.ends rowdec_flag

.subckt rowdec X0 X1 X2 X3 WLEN WR CTRL HSM
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7
+ CTRLB0 CTRLB1 CTRLB2 CTRLB3 CTRLB4 CTRLB5 CTRLB6 CTRLB7 VDD VSS

* address complements
XP1 X1N X1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ four and3 inputs
XN1 X1N X1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ four and3 inputs
XP2 X2N X2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ four and3 inputs
XN2 X2N X2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ four and3 inputs
XP3 X3N X3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ four and3 inputs
XN3 X3N X3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ four and3 inputs

* predecode of X3..X1
XDEC0 DEC0 X3N X2N X1N VDD VSS rowdec_and3
XDEC1 DEC1 X3N X2N X1 VDD VSS rowdec_and3
XDEC2 DEC2 X3N X2 X1N VDD VSS rowdec_and3
XDEC3 DEC3 X3N X2 X1 VDD VSS rowdec_and3
XDEC4 DEC4 X3 X2N X1N VDD VSS rowdec_and3
XDEC5 DEC5 X3 X2N X1 VDD VSS rowdec_and3
XDEC6 DEC6 X3 X2 X1N VDD VSS rowdec_and3
XDEC7 DEC7 X3 X2 X1 VDD VSS rowdec_and3

* x0 = X0 or CTRL, on node XZ (names are case-blind, X0 is the port)
XPX1 nx X0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XPX2 X0B CTRL nx VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XNX1 X0B X0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load
XNX2 X0B CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load
XPX3 XZ X0B VDD VDD sg13_lv_pmos w=1u l=0.13u $ small load
XNX3 XZ X0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load

* both = CTRL and (HSM or WR)
XPC CTRLN CTRL VDD VDD sg13_lv_pmos w=1u l=0.13u $ ten gate loads
XNC CTRLN CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ ten gate loads
XPH1 nh HSM VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XPH2 HWB WR nh VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XNH1 HWB HSM VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load
XNH2 HWB WR VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load
XPB1 nb CTRLN VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XPB2 BOTH HWB nb VDD sg13_lv_pmos w=1u l=0.13u $ series pair
XNB1 BOTH CTRLN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load
XNB2 BOTH HWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small load

* ENA = WLEN and (not x0 or both)
XPA1 ENAB WLEN VDD VDD sg13_lv_pmos w=4u l=0.13u $ wordline fall
XPA2 na1 X0B VDD VDD sg13_lv_pmos w=1u l=0.13u $ static select
XPA3 ENAB BOTH na1 VDD sg13_lv_pmos w=1u l=0.13u $ static select
XNA1 ENAB WLEN na2 VSS sg13_lv_nmos w=3u l=0.13u $ late input at output
XNA2 na2 X0B VSS VSS sg13_lv_nmos w=6u l=0.13u $ evens WLA and WLB
XNA3 na2 BOTH VSS VSS sg13_lv_nmos w=6u l=0.13u $ evens WLA and WLB
XPA4 ENA ENAB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ eight gate pairs
XNA4 ENA ENAB VSS VSS sg13_lv_nmos w=6u l=0.13u $ eight gate pairs

* ENB = WLEN and (x0 or both), same sizes as ENA
XPB3 ENBB WLEN VDD VDD sg13_lv_pmos w=4u l=0.13u $ wordline fall
XPB4 nb1 XZ VDD VDD sg13_lv_pmos w=1u l=0.13u $ static select
XPB5 ENBB BOTH nb1 VDD sg13_lv_pmos w=1u l=0.13u $ static select
XNB3 ENBB WLEN nb2 VSS sg13_lv_nmos w=3u l=0.13u $ late input at output
XNB4 nb2 XZ VSS VSS sg13_lv_nmos w=6u l=0.13u $ evens WLA and WLB
XNB5 nb2 BOTH VSS VSS sg13_lv_nmos w=6u l=0.13u $ evens WLA and WLB
XPB6 ENB ENBB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ eight gate pairs
XNB6 ENB ENBB VSS VSS sg13_lv_nmos w=6u l=0.13u $ eight gate pairs

* wordline drivers
XWA0 WLA0 DEC0 ENA VDD VSS rowdec_wl
XWB0 WLB0 DEC0 ENB VDD VSS rowdec_wl
XWA1 WLA1 DEC1 ENA VDD VSS rowdec_wl
XWB1 WLB1 DEC1 ENB VDD VSS rowdec_wl
XWA2 WLA2 DEC2 ENA VDD VSS rowdec_wl
XWB2 WLB2 DEC2 ENB VDD VSS rowdec_wl
XWA3 WLA3 DEC3 ENA VDD VSS rowdec_wl
XWB3 WLB3 DEC3 ENB VDD VSS rowdec_wl
XWA4 WLA4 DEC4 ENA VDD VSS rowdec_wl
XWB4 WLB4 DEC4 ENB VDD VSS rowdec_wl
XWA5 WLA5 DEC5 ENA VDD VSS rowdec_wl
XWB5 WLB5 DEC5 ENB VDD VSS rowdec_wl
XWA6 WLA6 DEC6 ENA VDD VSS rowdec_wl
XWB6 WLB6 DEC6 ENB VDD VSS rowdec_wl
XWA7 WLA7 DEC7 ENA VDD VSS rowdec_wl
XWB7 WLB7 DEC7 ENB VDD VSS rowdec_wl

* flag set pulse on the fall of WLEN, during a write with CTRL high
* SETP is high while WLEN is already low and WD has not yet risen, so its
* width is the delay of the three long-channel inverters.
XPW1 WCB WR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ static
XPW2 WCB CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ static
XNW1 WCB WR nw VSS sg13_lv_nmos w=0.5u l=0.13u $ static
XNW2 nw CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ static
XPD1 wd1 WLEN VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ pulse width
XND1 wd1 WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ pulse width
XPD2 wd2 wd1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ pulse width
XND2 wd2 wd1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ pulse width
XPD3 WD wd2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ pulse width
XND3 WD wd2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ pulse width
XPS1 ns1 WCB VDD VDD sg13_lv_pmos w=1u l=0.13u $ three in series
XPS2 ns2 WD ns1 VDD sg13_lv_pmos w=1u l=0.13u $ three in series
XPS3 SETP WLEN ns2 VDD sg13_lv_pmos w=1u l=0.13u $ three in series
XNS1 SETP WCB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulse end
XNS2 SETP WD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulse end
XNS3 SETP WLEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulse end

* pair flags and tie drivers
XF0 CTRLB0 DEC0 SETP CTRLN VDD VSS rowdec_flag
XF1 CTRLB1 DEC1 SETP CTRLN VDD VSS rowdec_flag
XF2 CTRLB2 DEC2 SETP CTRLN VDD VSS rowdec_flag
XF3 CTRLB3 DEC3 SETP CTRLN VDD VSS rowdec_flag
XF4 CTRLB4 DEC4 SETP CTRLN VDD VSS rowdec_flag
XF5 CTRLB5 DEC5 SETP CTRLN VDD VSS rowdec_flag
XF6 CTRLB6 DEC6 SETP CTRLN VDD VSS rowdec_flag
XF7 CTRLB7 DEC7 SETP CTRLN VDD VSS rowdec_flag
.ends rowdec
