| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain, slope from 10 to 90 mV, at both ends of the rail | at least 19.8, at most 20.2 | 19.997 | V/V | tt vdd=3.6 | 19.997 | 20 | met |
| range 1 -3 dB bandwidth at 10 mV into 2 pF | at least 300 | 437.9 | kHz | tt rng=1.0 vs=0.01 | 437.9 | 437.9 | met |
| wake-up from EN to 0.5% of final at 10 mV | at most 10 | 2.1 | us | tt rng=1.0 vs=0.01 | 2.1 | 2.1 | met |
| VOUT beyond its final value after EN, at 1 mV in range 0 and 0.2 mV in range 1 | at most 5 | 0 | %FS | tt | 0 | 0 | met |
