# M1 width against ENC at tt

Made by tools/sweep_m1.sh: the enc bench at tt on the schematic, with M1 and its replica scaled together at 5 um a finger. M1 keeps the junction areas of its 30-finger layout, and the trim code stays at 8, so the peaking time moves a little with the width.

| M1 fingers | M1 width (um) | ENC (e) |
|---|---|---|
| 10 | 50 | 749.66 |
| 20 | 100 | 700.88 |
| 30 | 150 | 682.61 |
| 40 | 200 | 673.84 |
| 60 | 300 | 667.37 |
| 80 | 400 | 667.1 |
| 120 | 600 | 673.59 |
