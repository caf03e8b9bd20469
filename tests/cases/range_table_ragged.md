| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain, slope from 10 to 90 mV | at least 19.8 | 19.997 | V/V | tt |
