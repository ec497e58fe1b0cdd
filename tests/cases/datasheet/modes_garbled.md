## Data rate

| rate_gbps (Gb/s) | tt | ss_hot |
|---|---|---|
| 1 | 216.5 mV, 0 err |
