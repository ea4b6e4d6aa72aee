# Read energy in every mode: the high-speed read over 3 pJ

The specification's read energy row names no mode, so the energy bench now reads in all three.
On the circuits as they were, a high-speed read took 3.38 pJ at tt, 1.2 V against the limit of
3 pJ (normal 2.98, dependable 2.94 pJ; `signoff sim signoff/dattwin.toml energy --corner tt --at
mode=0,1,2` on commit f25fe6d, extracted array and column cells).

## Cause

A scratch copy of the energy bench with a zero-volt probe on every instance of the control and
the row decoder, and on each column block, showed where a high-speed read's extra 0.40 pJ went.

| Part | Normal | High-speed |
|---|---|---|
| row decoder | 0.42 pJ | 0.65 pJ |
| of which the ENA and ENB drivers (with their OAI stage) | 0.19 pJ | 0.37 pJ |
| of which the wordline drivers | 0.09 pJ | 0.19 pJ |
| columns | 1.40 pJ | 1.54 pJ |
| lowest bitline, column 0 | 0.69 V | 0.27 V |

Each global enable drove the enable gates of all eight wordline drivers of its side, so a
high-speed read, which needs both sides, switched both. The wordline ended at the early tap,
which is also a high-speed read's sense tap, so both cells kept pulling the bitline 20 to 40 ps
past SAE (at tt) and the bitline swung about 0.9 V instead of 0.5 V.

## Attempts

1. End a read's wordline one stage earlier, at the tap ahead of the early tap. WLEN became a
   142 ps pulse at tt, and no wordline rose: every read in every mode returned the wrong word.
   A scratch deck of the row decoder alone, with the array's wordline load and WLEN from the
   control's NOR2, passed a full wordline only from about 175 ps of WLEN at tt and 215 ps at
   sf, because the NOR2 rises slowly into the decoder's load. Not kept as such (see 4).
2. Pair enables: WLEN and dec(k) make one enable per pair, EN(k), which drives that pair's two
   drivers, and two static selects, SELA = not x0 or both and SELB = x0 or both, pick the
   driver. The logic is the plan's, factored the other way. On the old sense amplifier this gave
   3.07 pJ for a high-speed read (decoder 0.34 pJ), 2.94 normal, 2.80 dependable. Kept.
3. The output latch. A probe on column 0's devices showed that the sense amplifier's ratioed
   output latch, whose set pMOS fought a keeper on Q itself, spent about 20 fJ a column on every
   read that changed Q, and Q rose in about 320 ps. Keeping the ratioed latch on an internal node
   with an inverter on Q saved only 0.04 pJ, and its keepers at L = 0.3 um leaked so much that
   standby leakage rose to 2.70 nA per bit (a longer lv nMOS leaks more in this kit); at
   L = 0.2 um it read 32 bits wrong at fs, 0 C. A set-reset latch of two NAND2 gates on the sense
   nodes, with no clock and an inverter on Q, saved 0.21 pJ on the schematic cell in every mode
   and leaks less. With the sense input at the top of each NAND's nMOS stack, the previous Q
   moved the offset by about 12 mV either way (the input's gate load depended on the latch
   state), so the input sits at the foot of the stack: -1.17 and +0.55 mV at tt on the drawn
   cell. Kept, and drawn.
4. With the lighter SAE line of the new sense amplifier SAE came 40 ps earlier, and with WLEN on
   two NOR2 cells (below) the wordline fell 70 ps after SAE in normal mode and 120 ps after it
   in high-speed mode, where the bitline fell to 0.06 V. Attempt 1 is now possible: the two NOR2
   cells make WLEN's edges sharp enough, and a read's WLEN is 215 ps at tt, 287 ps at sf and
   325 ps at ss (1.08 V, 0 C). The wordline falls at SAE in normal mode and 45 ps after it in
   high-speed mode. Kept.

## Found on the way

- The high-speed bitline speedup fell from 50.0 to 43.9 % at its worst (fs, 0 C) with the pair
  enables. The old decoder's WLB rose 6.5 ps before WLA in a high-speed read, because ENA's OAI
  had half of ENB's pull-down there, and the speedup is timed from the later wordline. The old
  decoder with that pull-down evened out gives 45.05 % (tt, 0 C) and 44.6 % (fs, 0 C). The
  wordline drivers were enlarged (pMOS 10 to 14 um, stack 4 to 6 um, enable inverter 3/2 to
  6/3 um) to keep the stretch row: 45.3 % at tt, 0 C. Smaller steps gave 44.1 to 45.1 %.
- With those drivers, WLEN from one NOR2 reached only 0.82 V at ss before it fell, and the
  cycle bench read 8 to 24 bits wrong at ss. At fs, 70 C the wordline of a read after a write to
  the other side of a pair never rose, because SELB, loaded by eight 6 um stacks, settled after
  EN. WLEN now has two NOR2 cells, as SAE and WEN have, and the x0, BOTHB and select gates are
  larger.
- The leakage bench set the output latch through the operating point, which for a set-reset
  latch is its balance point. It now sets each latch by .ic and checks it afterwards.

## Result

`signoff sim signoff/dattwin.toml energy` on the circuits of commit 5cc5bae, run from a copy before it was committed (extracted array and
column cells, tt, 1.2 V):

| Mode | Energy per read | Control | Row decoder | Columns |
|---|---|---|---|---|
| normal | 2.73 pJ | 1.18 pJ | 0.49 pJ | 1.06 pJ |
| high-speed | 2.82 pJ | 1.19 pJ | 0.41 pJ | 1.22 pJ |
| dependable | 2.53 pJ | 1.18 pJ | 0.29 pJ | 1.06 pJ |

Normal mode now pays 0.11 pJ when A0 changes, for the two select lines; the energy bench
changes every address bit on every read. A high-speed read still swings the bitline further
than the others (lowest 0.24 V at tt against about 0.7 V), because its wordline ends 45 ps
after SAE. The macro has 3,162 transistors (rowdec 324, ctrl 646, 15 a sense amplifier).
