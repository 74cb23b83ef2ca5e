# function at ss_cold and ff_hot

Row: `function` (sweep.bad_codes at 0, every corner). It is met at tt and ss_cold and missed at
ff_hot by one code (the 63 to 64 step), in `signoff run signoff/codebias.toml` on the schematic. The
MSB weight is off by the kit model's own split error, which the tt trim of the switches cannot
follow across process and temperature.

## Attempt 1: unit shape at equal area
Command: `python3 tools/ladder_trim.py --width W --length L`. It trims the switches of a ladder
alone (ideal TOP feed of 20.6, 15.5 and 27 uA, arms drained at 0.225 V) at tt and reads the trimmed
ladder at each corner. DNL at code 64, in LSB:

| unit W/L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 48/9.6 (the design) | 0.000 | -0.403 | +0.655 |
| 34/13.6 | 0.000 | -0.495 | +0.651 |
| 68/6.8 | 0.000 | -0.346 | +0.735 |
| 100/4.6 | 0.000 | -0.117 | +0.694 |
| 30/19 | 0.000 | -0.625 | +0.738 |

Result: no shape of about 460 um2 brings ff_hot under 0.5 LSB, because the error grows by 0.4 to 1%
a stage at ff_hot. A well tied to TOP instead of VDD was tried in a plain ngspice deck of the same
ladder (not kept): it lowered the untrimmed tt error at code 64 from 1.67 to 1.07 LSB but put the
pinch-off below NODE at ff_hot, so it was dropped.
