# Wordline strap: the moved supply straps doubled two bitlines

To make room for the strap's landing in the middle tie column, the first cut moved that column's Metal2 supply straps out over the neighbouring cells' edges (VSS at -0.45 to -0.25 um and VDD at 0.85 to 1.05 um from the column's left edge). DRC and LVS passed, but the extraction showed BL8 at 17.8 fF and BLB7 at 17.8 fF each, against 8.5 to 9.8 fF on every other bitline (that extraction had a 0.3 um wide Metal3 strap). Each moved strap ran the whole 52 um height at 0.21 um from a bitline, which added about 8 fF of coupling to a supply. A column with one bitline twice as heavy as the other develops its split at half the rate when the cell pulls that side.

The middle tie column's supply straps now run on Metal4 over the column itself, reached from each rail by a stack of Via1 to Via3. The column keeps its 0.6 um width, and Metal2 and Metal3 there carry only the strap contacts. After the change BL8 and BLB7 are 8.7 and 8.6 fF, and the whole range is 8.4 to 9.7 fF. The end tie columns keep their Metal2 straps, which sit 0.65 um from the nearest bitline.
