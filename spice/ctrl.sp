* Dattwin control: registers, write-data latches, access one-shot and sense timing

.subckt ctrl CLK A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WE CTRL HSM X0 X1 X2 X3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WR WLEN PCHB ISOB SAE WEN VDD VSS

* address and write-enable registers
XRA0 X0 CLK A0 VDD VDD VSS sg13g2_dfrbpq_1 $ row address to rowdec
XRA1 X1 CLK A1 VDD VDD VSS sg13g2_dfrbpq_1 $ row address to rowdec
XRA2 X2 CLK A2 VDD VDD VSS sg13g2_dfrbpq_1 $ row address to rowdec
XRA3 X3 CLK A3 VDD VDD VSS sg13g2_dfrbpq_1 $ row address to rowdec
XRWE WR CLK WE VDD VDD VSS sg13g2_dfrbpq_1 $ held for the access

* write-data latches, clocked only on writes
* The latches are transparent while CLK is high on a write, so D must be
* held from its setup until CLK falls.
XCG GCLK CLK WE VSS VDD VSS sg13g2_slgcp_1 $ sixteen latch gates
XDL0 DL0 D0 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL1 DL1 D1 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL2 DL2 D2 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL3 DL3 D3 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL4 DL4 D4 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL5 DL5 D5 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL6 DL6 D6 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL7 DL7 D7 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL8 DL8 D8 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL9 DL9 D9 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL10 DL10 D10 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL11 DL11 D11 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL12 DL12 D12 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL13 DL13 D13 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL14 DL14 D14 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver
XDL15 DL15 D15 GCLK VDD VSS sg13g2_dlhq_1 $ one write driver

* access one-shot
* ACTGB and ACTGP end the access as soon as the reset falls, without waiting
* for the flop's reset-to-Q delay.
* Hazard: the one-shot loop has a DC solution (ACT low) that Newton does
* not find unaided, so a deck must either nodeset ACT low and RSTB high or
* ramp the supply from zero, as the macro benches do.
XACT ACT CLK VDD RSTB VDD VSS sg13g2_dfrbpq_2 $ fast clock to ACT
XAGB ACTGB ACT RSTB VDD VSS sg13g2_nand2_2 $ five gate loads
XAG ACTG ACTGB VDD VSS sg13g2_inv_2 $ ISOB read term
XAGP ACTGP ACT RSTB VDD VSS sg13g2_nand2_2 $ PCHB alone, sharp edge
XPCH PCHB ACTGP VDD VSS sg13g2_inv_2 $ 40 fF precharge line
XWEN WEN ACTGB WRN VDD VSS sg13g2_nor2_2 $ 30 fF write enable
XWEF WEN ACTGB WRN VDD VSS sg13g2_nor2_2 $ WEN ahead of WLEN

* delay chain: wordline start, early tap, late tap
XDW WON ACT VDD VSS sg13g2_buf_1 $ covers flops and predecode
* The early tap must still wait for the wordline, which rises 0.3 to 0.4 ns
* after WLEN at ss, so it sits a buffer behind the slower delay cell.
XDE TEA WON VDD VSS sg13g2_dlygate4sd2_1 $ early tap
XDF TE TEA VDD VSS sg13g2_buf_1 $ early tap, 0.2 ns after WL at ss
XDT TL TE VDD VSS sg13g2_buf_1 $ late tap, after the wordline falls

* tap select, early only for a high-speed read
XIWR WRN WR VDD VSS sg13g2_inv_1 $ small load
XSEL SELB CTRL HSM WRN VDD VSS sg13g2_nand3_1 $ static select
XMUX TAP TE TL SELB VDD VSS sg13g2_mux2_1 $ four gate loads

* sense enable, ended one gate after ACTGB
XSAN TAPRB TAP WRN VDD VSS sg13g2_nand2_1 $ reads only
* Two NOR2 cells in parallel drive SAE (and WEN below), because the kit has
* no stronger NOR2. With one cell SAE rose 45 ps later, after ISOB.
XSAE SAE ACTGB TAPRB VDD VSS sg13g2_nor2_2 $ 40 fF sense enable
XSAF SAE ACTGB TAPRB VDD VSS sg13g2_nor2_2 $ 40 fF sense enable

* isolation, high for a whole write and from SAE on a read
* On a read ISOB falls two gates after SAE, so the sense amplifier's output
* latch closes before the sense nodes move. On a write the term from ACT
* raises ISOB with WEN.
XIWN ISOW WR ACT RSTB VDD VSS sg13g2_nand3_1 $ write term
XIRD TAPI TAP VDD VSS sg13g2_buf_1 $ ISOB rises with SAE
XIRN ISOR TAPI ACTG VDD VSS sg13g2_nand2_1 $ read term
XISO ISOB ISOW ISOR VDD VSS sg13g2_nand2_2 $ 40 fF isolation line

* wordline enable, ended ahead of the early tap on a read and by the delayed tap on a write
* On a normal or dependable read the wordline falls just before SAE rises, so
* the split stops growing at the sense point and the bitline swings only a few
* hundred mV. Open isolation gates keep the split on the sense nodes. A
* high-speed read senses at the early tap and its wordline falls shortly after
* SAE. Ending it earlier still would make WLEN shorter than the row decoder
* passes at ss.
XWNB WONB WON VDD VSS sg13g2_inv_1 $ small load
XTD TAPD TAP VDD VSS sg13g2_dlygate4sd1_1 $ write wordline width
XEND WEND TEA TAPD WR VDD VSS sg13g2_mux2_1 $ read or write end
* Two NOR2 cells drive WLEN into the row decoder's eight pair gates. With one, WLEN
* rose too slowly at ss to pass its pulse through the decoder.
XWL WLEN WEND WONB VDD VSS sg13g2_nor2_2 $ eight pair gates
XWLF WLEN WEND WONB VDD VSS sg13g2_nor2_2 $ eight pair gates

* one-shot reset, a pulse released a few gates after ACT falls
* The reset must not stay low while the chain runs back, or a clock edge
* in that time would be lost.
XDR1 RD1 TAP VDD VSS sg13g2_dlygate4sd3_1 $ SAE to reset
XDR2 REND RD1 VDD VSS sg13g2_dlygate4sd2_1 $ SAE width for the latch at ss
XACD ACTD ACT VDD VSS sg13g2_buf_1 $ reset pulse width
XRST RSTB REND ACTD VDD VSS sg13g2_nand2_2 $ sharp reset edge
.ends ctrl
