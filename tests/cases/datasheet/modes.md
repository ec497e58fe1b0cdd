# Modes

## Data rate

Swept rate_gbps with level_ua = 50. Every point up to 1.5 Gb/s passes at every corner.

| rate_gbps (Gb/s) | tt | ss_hot |
|---|---|---|
| 1 | 216.5 mV, 0 err | 260.1 mV, 0 err |
| 1.5 | 215.1 mV, 0 err | 252.6 mV, 0 err |
| 2 | 205.6 mV, 0 err | **55.0 mV, 0 err** |
| 2.5 | 190.0 mV, 0 err | 70.0 mV, 0 err |

## Input range

Swept level_ua with rate_gbps = 1.0. Every point passes at every corner, up to 100 uA.

| level_ua (uA) | tt | ss_hot |
|---|---|---|
| 50 | 216.5 mV, 0 err | 260.1 mV, 0 err |
| 100 | 445.7 mV, 0 err | 523.0 mV, 0 err |

## Low rate

| rate_gbps (Gb/s) | tt | ss_hot |
|---|---|---|
| 0.5 | failed | 100.0 mV, 0 err |

## Failed runs

None.
