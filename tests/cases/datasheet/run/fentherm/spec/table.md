| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst reading error after two-point trim at 0 and 100 degC | at most 3 | 2.65 | degC | slow_cold | 1.01 | 2.65 | met on the schematic |
| supply power of every analog block while converting | at most 20 | 10.035 | uW | tt temp=27 vdd=1.2 | 10.035 | 10.035 | met on the schematic |
| time from enable until both currents stay within 1% of final | at most 50 | 4 | us | tt temp=-40 | 3 | 4 | met on the schematic |
| phase margin of the reference generator's OTA loop | at least 55 | 82.484 | deg | fast_hot | 82.484 | 83.327 | met on the schematic |
| worst difference of the model's frequency ratio from the transistors' | at most 1 |  | % |  |  |  | not measured |
| untrimmed reading error at 27 degC, three sigma under mismatch | at least -8, at most 8 | 12.4 | degC | tt, 3sigma of 30 samples | 12.4 | 12.4 | missed on the schematic (stretch) |
