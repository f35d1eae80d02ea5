| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up to 1% of final (transistors) | at most 1.5 | 0.6791 | us | ss_cold | 0.57553 | 0.6791 | met on the schematic |
| Wake-up, stretch | at most 0.8 | 0.6791 | us | ss_cold | 0.57553 | 0.6791 | met on the schematic (stretch) |
| Ramp gain error (transistors) | at most 0.2 | 0.2222 | % | ss_cold | 0 | 0.2222 | missed on the schematic |
| Ramp gain error with mismatch, 8 fixed-seed samples (transistors) | at most 0.75 | 0.3333 | % | tt sample 3 | 0 | 0.3333 | met on the schematic |
| INL across the span (model) | at most 1.5 |  | LSB |  |  |  | not measured |
| INL across the span, stretch (model) | at most 0.75 |  | LSB |  |  |  | not measured (stretch) |
| Input-referred noise (an estimate from .noise) | at most 0.35 | 0.20597 | mV | ss_cold | 0.16602 | 0.20597 | met on the schematic |
| Standby current with power-down asserted (transistors) | at most 2 | 0.2065 | uA | tt | 0.2065 | 0.2065 | met on the schematic |
| Phase margin of the slope reference loop | at least 60 | 84.905 | deg | ss_cold | 84.905 | 99.004 | met on the schematic |
| Controller bench failures | at most 0 |  |  |  |  |  | not measured |
| Whole channel with mismatch, 8 fixed-seed samples | at most 6 | 6 | LSB | ss_cold sample 2 | 0 | 6 | met on the schematic |
