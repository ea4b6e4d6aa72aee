| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-speed bitline delay of the extracted array (later WL at VDD/2 to 100 mV split), shorter than normal mode | at least 30 | 45.074 | % | ff temp=0 | 45.074 | 47.84 | met on the schematic |
