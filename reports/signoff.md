# Sign-off record (`make signoff`)

Produced on 2026-12-16 from commit 8e5e009 (circuit and layout as in HEAD; later commits change only
run control and condition sets). Machine: 8 CPUs shared with other runs; figures do not depend on the
machine (fixed corners, seeds, step controls), run times do.

## Schematic: full set, every row PASS
Conditions: tt/ss/ff/sf/fs x -40/27/125 C x 1.62/1.80/1.98 V (45 points), the kit's R/C corners
hh/ll/hl/lh at 6 points, 6 pump benches per point (start, 200k, tune, load, long toggle, cold start at
200 kHz) + disabled current, the wfg benches at every point, and 50 fixed-seed mismatch runs (tt_mm,
seeds 1-50). Wall time 10613 s (2 h 57 min; wfg 462 s, pump 10151 s).

The clock rows are held after extraction (the schematic runs ~12 % fast by construction: the laid-out
wiring delay is part of the sizing equation), hence N/A on the schematic.

| row | brief | limit | unit | worst | margin | worst at | verdict |
|---|---|---|---|---|---|---|---|
| clock_nominal | 2 MHz nominal | >= 1.5 and <= 2.8 | MHz | 3.003 | -0.203 | pump_start@ll/-40C/1.98V | N/A |
| clock_typical | 2 MHz nominal | >= 1.9 and <= 2.1 | MHz | 2.243 | -0.143 | pump_start@tt/27C/1.8V | N/A |
| clock_tune_low | tunable down to 200 kHz | <= 200 | kHz | 173.2 | 26.8 | pump_tune@ll/-40C/1.98V | PASS |
| clock_tune_high | - | >= 2.0 | MHz | 2.728 | 0.728 | pump_tune@hh/125C/1.62V | PASS |
| midpoint | within 20 mV of VDD/2 | |x| <= 20 | mV | -11.57 | 8.43 | wfg_osc@sf/-40C/1.62V | PASS |
| vout | >= 3.2 V at 5 uA | >= min(3.2, 2*vdd - 0.25) | V | 3.106 | 0.116 | pump_start@ss/-40C/1.62V | PASS |
| vout_200k | >= 3.2 V at 5 uA | >= min(3.2, 2*vdd - 0.25) | V | 3.1 | 0.11 | pump_200k@ss/-40C/1.62V | PASS |
| ripple | < 50 mV | <= 50 | mV | 35.58 | 14.4 | pump_start@tt/125C/1.98V | PASS |
| ripple_200k | < 50 mV | <= 50 | mV | 47.69 | 2.31 | pump_200k@ss/-40C/1.8V | PASS |
| t90 | 90 % within 10 us of enable | <= 10 | us | 8.802 | 1.2 | pump_toggle@fs/-40C/1.62V | PASS |
| i_active | < 150 uA active | <= 150 | uA | 96.73 | 53.3 | pump_start@ll/-40C/1.98V | PASS |
| i_disabled | < 10 nA disabled | <= 10 | nA | 5.181 | 4.82 | pump_off@sf/125C/1.98V | PASS |
| area | fit in 0.03 mm2 | <= 0.03 | mm2 | 0.02853 | 0.00147 | layout@layout | PASS |
| stress | - | <= max(1.98, vdd + 0.15) | V | 2.101 | 0.0292 | pump_toggle@fs/125C/1.98V | PASS |
| vpp_vs_ib3 | - | >= 0.9 and <= 1.1 | ratio | 0.9814 | 0.0814 | pump_start@tt/27C/1.8V | PASS |
| freq_vs_ib4 | - | >= 0.9 and <= 1.1 | ratio | 1.048 | 0.0515 | wfg_ib4@tt/27C/1.8V/ib4=2.737u | PASS |

Mismatch, 50 runs at tt 27 C 1.8 V: midpoint - VDD/2 mean -3.62 mV, sigma 2.47 mV, worst -10.51 mV
(limit 20 mV); clock of the wfg cell mean 2.267 MHz, sigma 50.4 kHz (2.2 %), range 2.164-2.372 MHz.

Tightest margins: stress 2.101 V against 2.13 V (toggle, fs/125/1.98: enable toggling at the high
supply); ripple at 200 kHz 47.7 mV against 50 (ss/-40/1.8); VOUT 3.106 V against 2.99 V at 1.62 V
(ss/-40); t90 8.8 us against 10 (re-enable in the toggle bench, fs/-40/1.62); disabled current 5.2 nA
against 10 (sf/125/1.98).

## Post-layout (R+C extraction): partial, two FAILs found
`make signoff` runs the sign-off benches on the extraction at the 10 points of `signoff_post`
(specs/pump.yaml). The first attempt this session was lost: a 1800 s per-run time limit killed the
110 us cold-start runs on the loaded machine, and the error surfaced only at the end (both fixed: limit
PUMPCLK_TIMEOUT, 4 h by default; a failed run is reported at once). In the time left, at all 10 points:
the start-up bench and the disabled-current bench (`pumpclk sim --set signoff_post --only start`,
734 s on 8 CPUs), then the 200 kHz and tuning benches (`--only 200k,tune`, 1349 s). Not yet run on the
extraction at these points: load steps, the long toggling bench, the cold start at 200 kHz.

| row | brief | limit | unit | worst | margin | worst at | verdict | post-layout worst | post margin | post worst at | post verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clock_nominal | 2 MHz nominal | >= 1.5 and <= 2.8 | MHz | 3.003 | -0.203 | pump_start@ll/-40C/1.98V | N/A | 1.447 | -0.0531 | pump_start@hh/125C/1.62V | FAIL |
| clock_typical | 2 MHz nominal | >= 1.9 and <= 2.1 | MHz | 2.243 | -0.143 | pump_start@tt/27C/1.8V | N/A | 1.987 | 0.0871 | pump_start@tt/27C/1.8V | PASS |
| clock_tune_low | tunable down to 200 kHz | <= 200 | kHz | 173.2 | 26.8 | pump_tune@ll/-40C/1.98V | PASS | 166.3 | 33.7 | pump_tune@ll/-40C/1.98V | PASS |
| clock_tune_high | - | >= 2.0 | MHz | 2.728 | 0.728 | pump_tune@hh/125C/1.62V | PASS | 2.321 | 0.321 | pump_tune@hh/125C/1.62V | PASS |
| midpoint | within 20 mV of VDD/2 | |x| <= 20 | mV | -11.57 | 8.43 | wfg_osc@sf/-40C/1.62V | PASS | -9.235 | 10.8 | pump_tune@ss/-40C/1.62V | PASS |
| vout | >= 3.2 V at 5 uA | >= min(3.2, 2*vdd - 0.25) | V | 3.106 | 0.116 | pump_start@ss/-40C/1.62V | PASS | 3.013 | 0.023 | pump_start@ss/-40C/1.62V | PASS |
| vout_200k | >= 3.2 V at 5 uA | >= min(3.2, 2*vdd - 0.25) | V | 3.1 | 0.11 | pump_200k@ss/-40C/1.62V | PASS | 3.022 | 0.0317 | pump_200k@ss/-40C/1.62V | PASS |
| ripple | < 50 mV | <= 50 | mV | 35.58 | 14.4 | pump_start@tt/125C/1.98V | PASS | 44.06 | 5.94 | pump_start@ff/125C/1.98V | PASS |
| ripple_200k | < 50 mV | <= 50 | mV | 47.69 | 2.31 | pump_200k@ss/-40C/1.8V | PASS | 51.55 | -1.55 | pump_200k@ss/-40C/1.8V | FAIL |
| t90 | 90 % within 10 us of enable | <= 10 | us | 8.802 | 1.2 | pump_toggle@fs/-40C/1.62V | PASS | 9.579 | 0.421 | pump_start@ss/-40C/1.62V | PASS |
| i_active | < 150 uA active | <= 150 | uA | 96.73 | 53.3 | pump_start@ll/-40C/1.98V | PASS | 112 | 38 | pump_start@ll/-40C/1.98V | PASS |
| i_disabled | < 10 nA disabled | <= 10 | nA | 5.181 | 4.82 | pump_off@sf/125C/1.98V | PASS | 5.522 | 4.48 | pump_off@sf/125C/1.98V | PASS |
| area | fit in 0.03 mm2 | <= 0.03 | mm2 | 0.02853 | 0.00147 | layout@layout | PASS | 0.02853 | 0.00147 | layout@layout | PASS |
| stress | - | <= max(1.98, vdd + 0.15) | V | 2.101 | 0.0292 | pump_toggle@fs/125C/1.98V | PASS | 1.969 | 0.0113 | pump_tune@ss/-40C/1.8V | PASS |
| vpp_vs_ib3 | - | >= 0.9 and <= 1.1 | ratio | 0.9814 | 0.0814 | pump_start@tt/27C/1.8V | PASS | 0.9947 | 0.0947 | pump_start@tt/27C/1.8V | PASS |
| freq_vs_ib4 | - | >= 0.9 and <= 1.1 | ratio | 1.048 | 0.0515 | wfg_ib4@tt/27C/1.8V/ib4=2.737u | PASS | 0.9935 | 0.0935 | pump_start@tt/27C/1.8V | PASS |

spec check: 2 row(s) FAIL or not measured: clock_nominal, ripple_200k

Clock of the extracted block at the nominal ITUNE (2.737 uA), start-up bench:

| point | tt/27/1.8 | ss/-40/1.62 | ss/-40/1.8 | ss/125/1.62 | ff/-40/1.98 | ff/125/1.98 | sf/125/1.98 | fs/-40/1.98 | ll/-40/1.98 | hh/125/1.62 |
|---|---|---|---|---|---|---|---|---|---|---|
| f (MHz) | 1.987 | 1.867 | 2.106 | 1.697 | 2.129 | 1.783 | 1.806 | 2.136 | 2.618 | **1.447** |

**ripple_200k FAILS after extraction at ss/-40 C/1.8 V: 51.55 mV against 50 mV (-1.55 mV).** The
schematic had 47.69 mV there (2.3 mV margin); the wiring R of the extraction adds the rest (`make pexr`
measured ~6 mV more dip with R than with C only at tt). At 200 kHz the charge per cycle is fixed by the
flying caps, so the ripple is ILOAD/(f*COUT) plus the switching dip: a larger output cap (area: 0.00147
mm2 left) or a lower 200 kHz load ceiling are the ways out; the limit stays.

**clock_nominal FAILS after extraction at hh/125 C/1.62 V: 1.447 MHz against the 1.5 MHz floor
(-53 kHz, -3.5 %).** The milestone-1 limit (1.5-2.8 MHz untrimmed) was set from -21 % for the kit's
high-R/high-C corner and ~-6 % for temperature, i.e. ~1.49 MHz at hh and hot: the hand analysis
already had no margin there, and the low supply takes the rest (the comparator loop delay grows at
1.62 V). The limit stays (it may not be revised after milestone 1). Ways out, for the next step: centre
the nominal ITUNE a few per cent higher (clock_typical has 2.1 - 1.987 = 113 kHz of room, not enough
alone), make IB3 track 1/R (Vpp = 2*IB3*R then independent of the res_high_po corner, which is most of
the -21 %), or trim (the IB4 DAC of the next release). Every other measured post-layout row passes; the
tightest are VOUT 3.013 V against 2.99 V (ss/-40/1.62), VOUT at 200 kHz 3.022 V, and t90 9.58 us
against 10 us (ss/-40/1.62).
