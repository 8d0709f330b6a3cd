# Transfer with mismatch seeds

Made by make xfer_seeds at commit 3b6717a: xfer bench, schematic, tt and
ss_cold, seeds 1 to 8 with the output at 1.1 V (run folder
build/signoff/xfer_seeds). The runs without mismatch, at 0.5 and 1.1 V,
are listed as seed 0. error_pct_fs is the largest transfer error less
the zero-input output over codes +-1, +-32, +-64 and +-127 at inputs
+-10 and +-20 uA, against 2.0 % FS. The figures are:

| Corner | Output (V) | Seed | error_pct_fs (% FS) |
|---|---|---|---|
| ss_cold | 0.5 | 0 | 1.29414 |
| ss_cold | 1.1 | 0 | 1.38349 |
| ss_cold | 1.1 | 1 | 5.36831 |
| ss_cold | 1.1 | 2 | 3.94183 |
| ss_cold | 1.1 | 3 | 1.49789 |
| ss_cold | 1.1 | 4 | 3.46418 |
| ss_cold | 1.1 | 5 | 3.99986 |
| ss_cold | 1.1 | 6 | 3.9336 |
| ss_cold | 1.1 | 7 | 3.59526 |
| ss_cold | 1.1 | 8 | 5.51736 |
| tt | 0.5 | 0 | 1.48181 |
| tt | 1.1 | 0 | 1.5597 |
| tt | 1.1 | 1 | 4.04298 |
| tt | 1.1 | 2 | 3.67159 |
| tt | 1.1 | 3 | 1.64077 |
| tt | 1.1 | 4 | 3.39881 |
| tt | 1.1 | 5 | 3.16303 |
| tt | 1.1 | 6 | 3.16031 |
| tt | 1.1 | 7 | 3.15043 |
| tt | 1.1 | 8 | 4.31998 |
