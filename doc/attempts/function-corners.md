# function at ss_cold and ff_hot

Row: `function` (sweep.bad_codes at 0, every corner). At tt it is met. At the corners the MSB weight
is off by the kit model's own split error, which the tt trim of the switches cannot follow.

## Attempt 1: unit shape at equal area
Command: a split bench of the ladder alone (bit currents from one operating point, ideal TOP feed,
NODE at 0.225 V), switch widths trimmed at tt, then read at ss_cold (15.5 uA) and ff_hot (27 uA).

| unit W/L (um) | ss_cold DNL at 64 | ff_hot DNL at 64 |
|---|---|---|
| 48/9.6 | -0.40 | +0.66 |
| 34/13.6 | -0.50 | +0.65 |
| 68/6.8 | -0.35 | +0.74 |
| 100/4.6 | -0.12 | +0.69 |
| 30/19 | -0.63 | +0.74 |

Result: no shape brings ff_hot under 0.5 LSB. The error at ff_hot grows by 0.4 to 1% a stage. The
well tied to TOP instead of VDD was tried too: it halves the tt error but moves V_P below NODE at
ff_hot, so it was dropped.
