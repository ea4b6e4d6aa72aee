# Column output latch: previous data moves the offset

The sense amplifier's output latch is a static latch on Q and an internal node, set or reset through a pMOS gated by the losing sense node. A shared pMOS clock, gated by the inverse of SAE, feeds both set devices, so the latch is open only while SAE is high and shuts one gate delay after SAE falls.

## What went wrong

The first clocked latch used an nMOS clock from VDD, gated by SAE directly, to save the SAE inverter. Its source could rise only to VDD less an nMOS threshold with body effect, so the set pMOS had too little gate drive to lift Q past the keeper's trip point, and Q never changed at tt, ss or fs. The clock is now a pMOS driven by a local inverter of SAE.

The latch on the sense nodes drops both nodes by 0.4 to 0.6 V before it resolves, because the 1 um2 input pair starts with its full gate drive and the falling tail couples into both nodes. During that dip the set and reset pMOS of the output latch turn on. Their channel charge depends on whether their drains sit at 0 V or at VDD, that is on the previous Q, and that charge is drawn from the sense nodes while they are still deciding. The input offset therefore depends on the previous read.

| Previous Q | Offset, tt, no mismatch |
|---|---|
| 0 | -2.3 mV |
| 1 | +3.9 mV |

These figures come from the offset bench at tt without mismatch, run once as committed (previous Q = 0) and once in a scratch copy whose initial condition sets Q = 1.

## Fix and what it costs

A latch with one clock pMOS per side, placed between the input pMOS and the latch node, and opened late by a weak nMOS (0.15 um by 1 um) in the SAE inverter, brought the two figures to within 0.3 mV of each other. It costs one transistor, which puts the column at 25 transistors, one over its share of the macro's transistor budget, and it added about 0.4 ns to the read, where the sense amplifier is already behind its budget. The same latch without the delay was worse (9 to 23 mV between the two states, depending on sizes), because the clock then opens while the latch is deciding. These comparisons were scratch runs of an earlier offset bench with capacitors in place of the cells.

The committed design keeps the 24-transistor latch. The offset bench starts every trial from Q = 0, so its sigma is unaffected and its mean carries about -3 mV of this effect. The read margin at the late tap (at least 150 mV of split) covers the extra 3 mV. This stays open until the read path's timing is settled.

The latch described here was replaced by a set-reset latch of two NAND2 gates with an inverter on Q (design note "Read energy in every mode: the high-speed read over 3 pJ").
