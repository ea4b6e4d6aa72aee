| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access time, CLK to valid Q, normal mode, extracted array | at most 5 | 2.0919 | ns | ss temp=70 | 1.3012 | 2.0919 | met on the schematic |
| Dependable-mode read SNM under mismatch, mean - 3 sigma, 1.08 V, 70 C | at least 70 | 201.03 | mV | ss temp=70 vdd=1.08, 3sigma of 30 samples | 201.03 | 271.6 | met on the schematic |
