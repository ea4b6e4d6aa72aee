# Drawn array: first DRC run and the extracted node names

## DRC at the ends of the tie columns

The first draw of the array passed LVS but failed four DRC rules, all at the two outer tie columns and at the top and bottom VSS rails (run `signoff run signoff/array7t.toml --only drc,lvs`):

| Rule | Count | Cause | Fix |
|---|---|---|---|
| NW.e (0.24 um of NWell around a well tie) | 32 | The tie column's NWell ended at the column's edge, which is the array's edge for the outer columns, 0.05 um from the well tie. | The tie column draws its NWell 0.25 um past both of its edges. |
| V1.c and V1.c1 (Metal1 around Via1) | 25 each | The Metal1 rails stopped at the column's edge, flush with the strap vias of the outer columns. | The tie column draws its rails 0.1 um past both edges. |
| M2.c1 (Metal2 end cap on Via1) | 6 | The VSS strap ended exactly at the via on the first and last rail. | The straps run 0.15 um past those vias. |

Inside the array every cell abuts another cell or a tie column, so none of these showed there. The second run was clean.

## Probes of inner nets after extraction

With the array drawn, the leakage bench's post-processing stopped with "the table has no vector v(xarr.xr0c0.q)". signoff rewrites the deck's probes to the extraction's flat names (`.ic v(xarr.xr0c0_q)`), so the table holds the flat name while tools/measure.py asked for the schematic one. The measurement now looks a vector up by its schematic name first and then by its flat name (the path inside the drawn block joined with underscores), with unit tests for both orders and for a missing node. The leakage figure on the extraction is 2.29 nA per bit at ff, 70 C.
