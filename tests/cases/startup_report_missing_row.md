## 8. Power

A power table written for the start-up tests, with made-up figures.

| branch | current at tt (uA) | power at tt (uW) | power at worst point (uW) |
|---|---|---|---|
| csa_input | 40.0 | 132.0 | 152.5 |
| shaper_first | 11.0 | 36.3 | 41.9 |
| bias | 6.0 | 19.8 | 22.9 |
| total | 63.0 | 207.9 | 240.2 |
