* Dattwin row decoder: predecode, pair enables, wordline selects, drivers and pair flags

* three-input AND for the predecode
.subckt rowdec_and3 Y A B C VDD VSS
XPA YB A VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XPB YB B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XPC YB C VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ small load
XNA YB A na VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XNB na B nb VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XNC nb C VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ three in series
XPY Y YB VDD VDD sg13_lv_pmos w=1u l=0.13u $ pair gate and flag
XNY Y YB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pair gate and flag
.ends rowdec_and3

* wordline gate and driver, one circuit for every WLA and WLB
.subckt rowdec_wl WL SEL EN VDD VSS
XPE G EN VDD VDD sg13_lv_pmos w=3u l=0.13u $ fast wordline fall
XPD G SEL VDD VDD sg13_lv_pmos w=1u l=0.13u $ deselect only
XNE G EN ns VSS sg13_lv_nmos w=6u l=0.13u $ late input at output
XND ns SEL VSS VSS sg13_lv_nmos w=6u l=0.13u $ fast driver gate fall
XPW WL G VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2 $ edge sets the speedup
XNW WL G VSS VSS sg13_lv_nmos w=3u l=0.13u $ fast wordline fall
.ends rowdec_wl

* pair enable, WLEN and dec(k), for both drivers of the pair
.subckt rowdec_pair EN DEC WLEN VDD VSS
XPW ENB WLEN VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wordline fall
XPD ENB DEC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ deselect only
XNW ENB WLEN ns VSS sg13_lv_nmos w=1.5u l=0.13u $ late input at output
XND ns DEC VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ two in series
XPE EN ENB VDD VDD sg13_lv_pmos w=6u l=0.13u $ two driver gates
XNE EN ENB VSS VSS sg13_lv_nmos w=3u l=0.13u $ fast wordline fall
.ends rowdec_pair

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
XPX1 nx X0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ select ahead of EN
XPX2 X0B CTRL nx VDD sg13_lv_pmos w=2u l=0.13u $ select ahead of EN
XNX1 X0B X0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ select gate and XZ
XNX2 X0B CTRL VSS VSS sg13_lv_nmos w=1u l=0.13u $ select gate and XZ
XPX3 XZ X0B VDD VDD sg13_lv_pmos w=2u l=0.13u $ select gate
XNX3 XZ X0B VSS VSS sg13_lv_nmos w=1u l=0.13u $ select gate

* BOTHB = not (CTRL and (HSM or WR))
XPC CTRLN CTRL VDD VDD sg13_lv_pmos w=1u l=0.13u $ eight flag clears
XNC CTRLN CTRL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ eight flag clears
XPH1 BOTHB CTRL VDD VDD sg13_lv_pmos w=2u l=0.13u $ four select gates
XPH2 nh HSM VDD VDD sg13_lv_pmos w=4u l=0.13u $ select ahead of EN
XPH3 BOTHB WR nh VDD sg13_lv_pmos w=4u l=0.13u $ select ahead of EN
XNH1 BOTHB CTRL nh2 VSS sg13_lv_nmos w=2u l=0.13u $ four select gates
XNH2 nh2 HSM VSS VSS sg13_lv_nmos w=2u l=0.13u $ four select gates
XNH3 nh2 WR VSS VSS sg13_lv_nmos w=2u l=0.13u $ four select gates

* wordline selects, static through an access: SELA = not x0 or both, SELB = x0 or both
* Each select drives eight driver stacks and must settle before the pair enable
* rises, after a change of A0 (normal mode) or of WR (dependable mode) at the same
* clock edge. At fs, 70 C the first sizes missed that by a whole wordline.
XPSA1 SELA XZ VDD VDD sg13_lv_pmos w=4u l=0.13u $ eight driver gates
XPSA2 SELA BOTHB VDD VDD sg13_lv_pmos w=4u l=0.13u $ eight driver gates
XNSA1 SELA XZ nsa VSS sg13_lv_nmos w=3u l=0.13u $ two in series
XNSA2 nsa BOTHB VSS VSS sg13_lv_nmos w=3u l=0.13u $ two in series
XPSB1 SELB X0B VDD VDD sg13_lv_pmos w=4u l=0.13u $ eight driver gates
XPSB2 SELB BOTHB VDD VDD sg13_lv_pmos w=4u l=0.13u $ eight driver gates
XNSB1 SELB X0B nsb VSS sg13_lv_nmos w=3u l=0.13u $ two in series
XNSB2 nsb BOTHB VSS VSS sg13_lv_nmos w=3u l=0.13u $ two in series

* pair enables, so that a read switches the drivers of one pair only
XE0 EN0 DEC0 WLEN VDD VSS rowdec_pair
XE1 EN1 DEC1 WLEN VDD VSS rowdec_pair
XE2 EN2 DEC2 WLEN VDD VSS rowdec_pair
XE3 EN3 DEC3 WLEN VDD VSS rowdec_pair
XE4 EN4 DEC4 WLEN VDD VSS rowdec_pair
XE5 EN5 DEC5 WLEN VDD VSS rowdec_pair
XE6 EN6 DEC6 WLEN VDD VSS rowdec_pair
XE7 EN7 DEC7 WLEN VDD VSS rowdec_pair

* wordline drivers
XWA0 WLA0 SELA EN0 VDD VSS rowdec_wl
XWB0 WLB0 SELB EN0 VDD VSS rowdec_wl
XWA1 WLA1 SELA EN1 VDD VSS rowdec_wl
XWB1 WLB1 SELB EN1 VDD VSS rowdec_wl
XWA2 WLA2 SELA EN2 VDD VSS rowdec_wl
XWB2 WLB2 SELB EN2 VDD VSS rowdec_wl
XWA3 WLA3 SELA EN3 VDD VSS rowdec_wl
XWB3 WLB3 SELB EN3 VDD VSS rowdec_wl
XWA4 WLA4 SELA EN4 VDD VSS rowdec_wl
XWB4 WLB4 SELB EN4 VDD VSS rowdec_wl
XWA5 WLA5 SELA EN5 VDD VSS rowdec_wl
XWB5 WLB5 SELB EN5 VDD VSS rowdec_wl
XWA6 WLA6 SELA EN6 VDD VSS rowdec_wl
XWB6 WLB6 SELB EN6 VDD VSS rowdec_wl
XWA7 WLA7 SELA EN7 VDD VSS rowdec_wl
XWB7 WLB7 SELB EN7 VDD VSS rowdec_wl

* estimated wire loads, 0.2 fF/um: the gates above sit at the foot of the array, so the
* pair enables and the selects run up the 52 um of rows to the drivers, and the address
* lines, WLEN, SETP and CTRLN cross about 20 um of gates there
Cw_x1 X1 VSS 4f
Cw_x1n X1N VSS 4f
Cw_x2 X2 VSS 4f
Cw_x2n X2N VSS 4f
Cw_x3 X3 VSS 4f
Cw_x3n X3N VSS 4f
Cw_wlen WLEN VSS 4f
Cw_setp SETP VSS 4f
Cw_ctrln CTRLN VSS 4f
Cw_en0 EN0 VSS 0.6f
Cw_en1 EN1 VSS 1.9f
Cw_en2 EN2 VSS 3.2f
Cw_en3 EN3 VSS 4.5f
Cw_en4 EN4 VSS 5.8f
Cw_en5 EN5 VSS 7.1f
Cw_en6 EN6 VSS 8.4f
Cw_en7 EN7 VSS 9.7f
Cw_sela SELA VSS 10.4f
Cw_selb SELB VSS 10.4f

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
