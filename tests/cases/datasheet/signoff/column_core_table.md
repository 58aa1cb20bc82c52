| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred offset of the drawn core in unity feedback, mean +/- 3 sigma, untrimmed | at least -6, at most 6 | 5.9954 | mV | tt code=0, 3sigma of 40 samples | -3.7258 | 5.9954 | met |
| Full-scale settling to 0.25 LSB at code 1111, extracted core in the column | at most 150 | 67.552 | ns | ff code=15 | 58.921 | 67.552 | met |
| Slew rate at code 1111 over code 0000, worse of rising and falling, extracted core | at least 2.9 | 1.752 |  | ss | 1.752 | 2.078 | missed |
