# Sign-off record of the trim rows (`make signoff-trim`)

Written by `python -m pumpclk trim-record` on 2026-12-17 from `build/results_trim.json`; commit cc2302c. The data it was rendered from is `reports/data/signoff_trim.json`.

Each part is trimmed at 27 C, 1.8 V at its own process or R/C corner (the trim procedure of `src/pumpclk/trim.py`, `python -m pumpclk trim --corner <c>`: the clock at the mid code, the code it predicts, the code interpolated between the two and its neighbour across 2 MHz, single steps until the clock is seen on both sides); the code is then held at every sign-off condition of that corner, and the 200 kHz ITUNE setting is run with it at the trim point.

## post-layout (condition set `signoff_post`)

| row | brief | limit | unit | worst | margin | worst at | verdict | values |
|---|---|---|---|---|---|---|---|---|
| clock_trim | 2 MHz nominal | -1 <= x <= 1 | % | -0.3292 | 0.671 | pump_trim@fs/27C/1.8V | PASS | 8 |
| clock_trimmed | 2 MHz nominal | >= 1.9 and <= 2.1 | MHz | 1.754 | -0.146 | pump_trimmed@ss/125C/1.62V | FAIL | 18 |
| clock_trim_200k | tunable down to 200 kHz | -3 <= x <= 3 | % | 1.615 | 1.38 | pump_trim200@fs/27C/1.8V | PASS | 8 |
| dac_dnl | - | -0.5 <= x <= 0.5 | LSB | - | - | - | N/A | 0 |
| dac_monotonic | - | > 0 | LSB | - | - | - | N/A | 0 |

Trim of each part at its trim point:

| trim point | code | clock (MHz) | error | runs | codes tried: clock (MHz) | 200 kHz setting (kHz) | trimmed clock over its corner's conditions (MHz) |
|---|---|---|---|---|---|---|---|
| ff/27C/1.8V | 34 | 1.9992 | -0.04 % | 3 | 32: 1.9658, 34: 1.9992, 35: 2.0153 | 198.88 (-0.56 %) | 1.8250 .. 2.0989 (3 conditions) |
| fs/27C/1.8V | 35 | 1.9934 | -0.33 % | 3 | 32: 1.9463, 35: 1.9934, 36: 2.0083 | 203.23 (+1.62 %) | 1.9934 .. 2.1379 (2 conditions) |
| hh/27C/1.8V | 44 | 1.9945 | -0.27 % | 4 | 32: 1.8189, 41: 1.9516, 44: 1.9945, 45: 2.0087 | 201.00 (+0.50 %) | 1.7767 .. 1.9945 (2 conditions) |
| hl/27C/1.8V | 44 | 1.9954 | -0.23 % | 4 | 32: 1.8201, 41: 1.9531, 44: 1.9954, 45: 2.0098 | 200.95 (+0.48 %) | 1.8482 .. 1.9954 (2 conditions) |
| ll/27C/1.8V | 24 | 2.0023 | +0.11 % | 4 | 23: 1.9848, 24: 2.0023, 26: 2.0379, 32: 2.1444 | 201.99 (+0.99 %) | 2.0023 .. 2.1262 (2 conditions) |
| sf/27C/1.8V | 33 | 1.9935 | -0.32 % | 3 | 32: 1.9773, 33: 1.9935, 34: 2.0128 | 199.93 (-0.04 %) | 1.8178 .. 1.9935 (2 conditions) |
| ss/27C/1.8V | 34 | 1.9998 | -0.01 % | 3 | 32: 1.9681, 34: 1.9998, 35: 2.0150 | 202.88 (+1.44 %) | 1.7544 .. 2.0823 (4 conditions) |
| tt/27C/1.8V | 34 | 2.0031 | +0.16 % | 3 | 32: 1.9712, 33: 1.9869, 34: 2.0031 | 201.50 (+0.75 %) | 2.0031 .. 2.0031 (1 conditions) |

Simulation time: pump_trim 27 runs, 1989 s wall, pump_trim200 8 runs, 779 s wall, pump_trimmed 10 runs, 697 s wall.

## schematic (condition set `signoff`)

| row | brief | limit | unit | worst | margin | worst at | verdict | values |
|---|---|---|---|---|---|---|---|---|
| clock_trim | 2 MHz nominal | -1 <= x <= 1 | % | 0.4862 | 0.514 | pump_trim@fs/27C/1.8V | N/A | 9 |
| clock_trimmed | 2 MHz nominal | >= 1.9 and <= 2.1 | MHz | 1.783 | -0.117 | pump_trimmed@lh/125C/1.62V | FAIL | 65 |
| clock_trim_200k | tunable down to 200 kHz | -3 <= x <= 3 | % | -12.1 | -9.1 | pump_trim200@ff/27C/1.8V | N/A | 9 |
| dac_dnl | - | -0.5 <= x <= 0.5 | LSB | -0.3504 | 0.15 | trimdac_dc@ss/-40C/1.62V | PASS | 65 |
| dac_monotonic | - | > 0 | LSB | 0.6496 | 0.65 | trimdac_dc@ss/-40C/1.62V | PASS | 65 |

Trim of each part at its trim point:

| trim point | code | clock (MHz) | error | runs | codes tried: clock (MHz) | 200 kHz setting (kHz) | trimmed clock over its corner's conditions (MHz) |
|---|---|---|---|---|---|---|---|
| ff/27C/1.8V | 16 | 1.9941 | -0.30 % | 4 | 16: 1.9941, 17: 2.0167, 18: 2.0389, 32: 2.3449 | 175.81 (-12.10 %) | 1.8103 .. 2.0952 (9 conditions) |
| fs/27C/1.8V | 18 | 2.0097 | +0.49 % | 4 | 17: 1.9880, 18: 2.0097, 19: 2.0312, 32: 2.3049 | 178.93 (-10.53 %) | 1.7905 .. 2.1261 (9 conditions) |
| hh/27C/1.8V | 24 | 1.9981 | -0.10 % | 3 | 24: 1.9981, 25: 2.0181, 32: 2.1571 | 176.38 (-11.81 %) | 1.8153 .. 2.0926 (5 conditions) |
| hl/27C/1.8V | 24 | 1.9995 | -0.03 % | 3 | 24: 1.9995, 25: 2.0194, 32: 2.1587 | 176.41 (-11.80 %) | 1.8166 .. 2.0943 (5 conditions) |
| lh/27C/1.8V | 8 | 1.9942 | -0.29 % | 4 | 8: 1.9942, 9: 2.0186, 11: 2.0674, 32: 2.5665 | 178.22 (-10.89 %) | 1.7830 .. 2.1227 (5 conditions) |
| ll/27C/1.8V | 8 | 1.9951 | -0.24 % | 4 | 8: 1.9951, 9: 2.0205, 11: 2.0688, 32: 2.5674 | 178.20 (-10.90 %) | 1.7840 .. 2.1236 (5 conditions) |
| sf/27C/1.8V | 15 | 2.0006 | +0.03 % | 4 | 14: 1.9782, 15: 2.0006, 17: 2.0464, 32: 2.3757 | 177.58 (-11.21 %) | 1.8133 .. 2.1087 (9 conditions) |
| ss/27C/1.8V | 16 | 2.0008 | +0.04 % | 4 | 15: 1.9790, 16: 2.0008, 18: 2.0451, 32: 2.3453 | 178.54 (-10.73 %) | 1.7869 .. 2.1195 (9 conditions) |
| tt/27C/1.8V | 16 | 2.0001 | +0.01 % | 4 | 15: 1.9776, 16: 2.0001, 18: 2.0448, 32: 2.3485 | 177.33 (-11.33 %) | 1.8063 .. 2.1093 (9 conditions) |

The DAC alone (`trimdac_dc`, every code) at 65 conditions: gain at the mid code 0.9841 .. 1.0371, range G(63)/G(0) 1.9901 .. 1.9999, largest |DNL| 0.3504 LSB, smallest step 0.6496 LSB, largest |INL| 0.1754 LSB.

Simulation time: pump_trim 34 runs, 1065 s wall, pump_trim200 9 runs, 335 s wall, pump_trimmed 56 runs, 1326 s wall, trimdac_dc 65 runs, 702 s wall.

