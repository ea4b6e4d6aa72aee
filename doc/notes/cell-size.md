# Drawn bit cell: 3.04 x 3.225 um against the plan's 2.6 x 3.2 um

The 7T cell drawn by layout/array7t.py is 3.04 um wide and 3.225 um tall (9.80 um2), against the plan's target of 2.6 x 3.2 um (8.32 um2). The height is on target and the width is 0.44 um over. The array with its three tie columns is 51.3 x 52.3 um (the lvs figure array7t.area_um2 is 2,682.5 um2).

## How the cell is arranged

Each half (pull-down, pass gate and pull-up) is drawn by one function and placed twice side by side by translation, so the pull-downs and pass gates of the two halves have the same orientation and the same surroundings. The nMOS devices sit in a vertical column on the pair's VSS rail, with the bitline contact at the top of the column. The pull-ups sit above them in an n-well strip that runs along the pair's shared edge. The tie is the continuation of the right pull-up's column across that edge, so its gate is the CTRLB poly line running along the edge and its far end is the partner's left pull-up drain (the partner's X). The partner, turned by 180 degrees, lands its tie on this cell's X in the same way.

The VSS contacts are shared with the neighbouring pair and the bitline contacts with the cell across that boundary. Bitlines are Metal2 at a quarter and three quarters of the width, the wordline and CTRLB are poly, and VSS and VDD are Metal1 rails along each row. Tie columns with a substrate tie on each VSS rail and a well tie on each VDD rail sit at both ends and in the middle of the row, which keeps every device well inside the kit's 20 um latch-up distance. They also carry Metal2 straps that join the rails of all rows.

## Why it is wider than planned

- Translated halves cannot cross-couple in one plane. The cell needs one crossing, which is made by a poly jumper in the gap between the nMOS column and the well (X runs under Q's Metal1). The jumper's contact pads, one in an X column left of each left device column and one in the gate-contact column right of each right device column, alone set the half-cell pitch at 1.31 um.
- The X column's upper contact must clear the left pull-up's gate end cap (Gat.c 0.18 um plus Gat.b 0.18 um to its contact pad), which puts it 0.585 um left of the device column and the half-cell pitch at 1.52 um.
- Logic rules apply everywhere: 0.07 um of Activ around each contact (the kit's SRAM value of 0.006 um is not used), 0.07 um from a dog-bone Activ step to the gate, and 0.31 um each way between the well and the nMOS Activ.

The wire loads come out below the schematic's estimates of 0.2 fF/um on the planned pitch: 7.9 to 9.3 fF on a bitline (10.2 estimated), 6.0 fF on a wordline (8.3) and 5.7 fF on CTRLB (8.3), from `signoff extract signoff/array7t.toml array7t`, summed over every capacitor on the net. The wordline and CTRLB are silicided poly across 16 cells (51 um).

## Wordline strap

The capacitance-only extraction leaves out wire resistance, and the unstrapped poly wordline is about 2.7 kohm end to end (7 ohm per square, 0.13 um wide). Spread along the extracted wordline, that resistance cut the far column's high-speed speedup from 45.1 to 30.3 % at ff and 0 C, which no extracted run could show. So every WLA and WLB now has a Metal3 strap (0.2 um wide) along its row, tied to its poly at three places: at the port pad left of the array, in the middle tie column, and on a pad 0.5 um right of the array. Each tie is a contact, Via1 and Via2 stacked on pads of their minimum areas. No pass gate is then more than four cells of poly from a tie.

The Elmore delay from the driver's pad to the worst pass gate comes from tools/wordline_elmore.py (`make elmore`). It builds the network from the drawn positions in layout/array7t.py (a node at every pass gate and at each tie), with the kit's typical resistances (poly 7 ohm per square, Metal3 0.088, a contact 15 ohm, Via1 and Via2 9 ohm a cut), the extracted wire capacitance spread along the poly, and 0.518 fF per cell from the wordline_load bench (both pass gates, a 0 stored, both bitlines high, tt).

| Wordline | Wire capacitance | Worst pass gate | Elmore delay |
|---|---|---|---|
| Poly alone, driven from the left | 6.0 fF | column 15, 49.1 um | 19.7 ps |
| Strapped | 10.9 fF | column 12, 38.4 um | 2.4 ps |

The resistive delay is computed, not simulated: the extraction holds capacitance only, so no bench sees either figure.

The strap adds about 5 fF to each wordline (Metal3 to the substrate and to the bitlines it crosses), so the driver now carries about 19 fF instead of 14 fF. That slows its own edge a little, and the extraction does show it. The far column's speedup on the strapped extraction is 44.8 % at ff and 0 C (`signoff sim signoff/array7t.toml array_bitline --corner ff --at temp=0`, before the column was drawn), against 45.1 % before the strap, and 45.1 % with the drawn column cells on the bitlines (CI run of d1dbd71).

CTRLB stays on poly. It changes only in the idle cycles around a mode change, where its 60 ps does not matter.

