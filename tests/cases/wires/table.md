| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent spacing of the four phases from a quarter period after trim, whole loop at 6.4 GHz (schematic) | at most 3 | 0.28 | ps | ss_hot | 0.14 | 0.28 | met on the schematic |
| I-to-Q skew that the quadrature trim covers in each direction (schematic) | at least 15 | 17.2 | ps | ff_cold | 17.2 | 17.2 | met on the schematic |
