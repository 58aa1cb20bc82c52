| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst \|count error\| over counts 0 to 16, untrimmed, systematic offset included, sampled at the end of the period | at most 0.5 | 0.077343 | LSB | ff code=15 | 0.045569 | 0.077343 | met on the schematic |
| Input-referred offset of the amplifier with booster and bias, mean +/- 3 sigma, untrimmed | at least -6, at most 6 | 5.2583 | mV | tt code=0, 3sigma of 40 samples | -3.2665 | 5.2583 | met on the schematic |
| Full-scale settling to 0.25 LSB at code 0000 | at most 400 | 69.63 | ns | ss code=0 | 65.204 | 69.63 | met on the schematic |
| Model against transistors on full-scale settling at code 1111 | at most 10 |  | % |  |  |  | not measured |
| Slew rate at code 1111 over code 0000, worse of rising and falling (130 ns unboosted against 45 ns boosted) | at least 2.9 | 3.3162 |  | ff | 3.3162 | 3.4367 | met on the schematic |
