| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access time, CLK to valid Q, normal mode, extracted array | at most 5 | 2.0852 | ns | ss temp=70 | 1.28 | 2.0852 | met on the schematic |
| Dependable-mode read SNM under mismatch, mean - 3 sigma, 1.08 V, 70 C | at least 70 | 172.27 | mV | tt temp=70 vdd=1.08, 3sigma of 30 samples | 172.27 | 271.54 | met on the schematic |
| Model access time against the extracted transistors, error | at most 15 | 9.29 | % | ss sample 1 | 5.119 | 9.29 | met on the schematic |
