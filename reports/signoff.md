# Sign-off record (`make signoff`)

Written by `python -m pumpclk signoff-report` on 2026-12-17 from `build/results.json`; commit 32dae36.
The data it was rendered from is `reports/data/signoff.json` (`make reports` re-renders this text from it).
Seeds, corners and step controls are fixed: on another machine only the run times differ.

## What ran
* Schematic: condition set `signoff` (`specs/pump.yaml`): 65 PVT and R/C-corner points, the pump
  benches at each (`start`, `200k`, `200k_5u`, `tune`, `load`, `toggle` (long form), `200k_cold`) plus the disabled current, the oscillator benches at each, and
  the mismatch run; 20 min of simulation. The points: ff/-40C/1.62V, ff/-40C/1.8V, ff/-40C/1.98V, ff/125C/1.62V, ff/125C/1.8V, ff/125C/1.98V, ff/27C/1.62V, ff/27C/1.8V, ff/27C/1.98V, fs/-40C/1.62V, fs/-40C/1.8V, fs/-40C/1.98V, fs/125C/1.62V, fs/125C/1.8V, fs/125C/1.98V, fs/27C/1.62V, fs/27C/1.8V, fs/27C/1.98V, hh/-40C/1.62V, hh/-40C/1.98V, hh/125C/1.62V, hh/125C/1.98V, hh/27C/1.8V, hl/-40C/1.62V, hl/-40C/1.98V, hl/125C/1.62V, hl/125C/1.98V, hl/27C/1.8V, lh/-40C/1.62V, lh/-40C/1.98V, lh/125C/1.62V, lh/125C/1.98V, lh/27C/1.8V, ll/-40C/1.62V, ll/-40C/1.98V, ll/125C/1.62V, ll/125C/1.98V, ll/27C/1.8V, sf/-40C/1.62V, sf/-40C/1.8V, sf/-40C/1.98V, sf/125C/1.62V, sf/125C/1.8V, sf/125C/1.98V, sf/27C/1.62V, sf/27C/1.8V, sf/27C/1.98V, ss/-40C/1.62V, ss/-40C/1.8V, ss/-40C/1.98V, ss/125C/1.62V, ss/125C/1.8V, ss/125C/1.98V, ss/27C/1.62V, ss/27C/1.8V, ss/27C/1.98V, tt/-40C/1.62V, tt/-40C/1.8V, tt/-40C/1.98V, tt/125C/1.62V, tt/125C/1.8V, tt/125C/1.98V, tt/27C/1.62V, tt/27C/1.8V, tt/27C/1.98V; the mismatch run: 50 seeds at tt/27C/1.8V.
* Post-layout (R+C extraction): condition set `signoff_post`, the pump benches (`start`, `200k`, `200k_5u`, `tune`, `load`, `toggle` (long form), `200k_cold`) and
  the disabled current at 17 points: ff/-40C/1.98V, ff/125C/1.98V, fs/-40C/1.98V, hh/-40C/1.62V, hh/125C/1.62V, hl/-40C/1.62V, hl/125C/1.62V, hl/125C/1.98V, lh/-40C/1.98V, ll/-40C/1.98V, sf/-40C/1.62V, sf/125C/1.98V, ss/-40C/1.62V, ss/-40C/1.8V, ss/125C/1.62V, ss/125C/1.98V, tt/27C/1.8V; 6 of them (hh/-40C/1.62V, hl/-40C/1.62V, hl/125C/1.62V, lh/-40C/1.98V, sf/-40C/1.62V, ss/125C/1.98V) are where a row had its worst case in the schematic run (`worst_of`);
  38 min of simulation.
* Post-layout under mismatch (`mc_post`): the start-up bench at 4 seeds: tt/27C/1.8V/mc1, tt/27C/1.8V/mc2, tt/27C/1.8V/mc3, tt/27C/1.8V/mc4.
* Stage wall times: check 1 s, datasheet 4 s, layout 76 s, netlist 4 s, post 2287 s, report 2 s, sim 1198 s, unmet 1 s (1.0 h in all; the stages after this record, check, unmet
  list and datasheet, are not in it).

## Where the time goes

| label | bench | runs | simulation wall s | simulator CPU s | CPU s per run | measurement s | share of the label's CPU |
|---|---|---|---|---|---|---|---|
| post_layout | pump_200k_cold | 17 | 4708 | 4042 | 238 | 224 | 27 % |
| post_layout | pump_start | 17 | 3637 | 2908 | 171 | 42 | 20 % |
| post_layout | pump_200k_5u | 17 | 2732 | 2322 | 137 | 59 | 16 % |
| post_layout | pump_load | 17 | 1749 | 1473 | 87 | 34 | 10 % |
| post_layout | pump_toggle | 17 | 1712 | 1457 | 86 | 54 | 10 % |
| post_layout | pump_200k | 17 | 1384 | 1155 | 68 | 71 | 8 % |
| post_layout | pump_tune | 17 | 1261 | 1048 | 62 | 66 | 7 % |
| post_layout | pump_mc | 4 | 274 | 236 | 59 | 7 | 2 % |
| post_layout | pump_off | 17 | 123 | 103 | 6 | 0 | 1 % |
| post_layout | all | 140 | 17581 | 14745 | - | 557 | 100 % |
| schematic | pump_load | 65 | 2969 | 2930 | 45 | 230 | 61 % |
| schematic | pump_off | 65 | 652 | 647 | 10 | 0 | 14 % |
| schematic | wfg_osc | 65 | 645 | 642 | 10 | 0 | 13 % |
| schematic | wfg_mc | 50 | 454 | 452 | 9 | 0 | 9 % |
| schematic | wfg_ib4 | 5 | 59 | 59 | 12 | 0 | 1 % |
| schematic | wfg_ib3 | 5 | 48 | 48 | 10 | 0 | 1 % |
| schematic | pump_200k | 65 | 0 | 0 | 0 | 741 | 0 % |
| schematic | pump_200k_5u | 65 | 0 | 0 | 0 | 353 | 0 % |
| schematic | pump_200k_cold | 65 | 0 | 0 | 0 | 1094 | 0 % |
| schematic | pump_start | 65 | 0 | 0 | 0 | 549 | 0 % |
| schematic | pump_toggle | 65 | 0 | 0 | 0 | 795 | 0 % |
| schematic | pump_tune | 65 | 0 | 0 | 0 | 791 | 0 % |
| schematic | all | 645 | 4828 | 4778 | - | 4554 | 100 % |

4 of the post_layout runs, 403 of the schematic runs were taken from an interrupted run of the same decks on the same netlists (PUMPCLK_REUSE=1: identical deck text, netlist unchanged since): measured again here, their simulation time is not in this table nor in the stage times.

## Result: 6 row(s) FAIL or not measured: ripple_200k, ripple_200k_0u5, stress, vout, vout_200k, vout_200k_0u5

| row | brief | limit | unit | worst | margin | worst at | verdict | post-layout worst | post margin | post worst at | post verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clock_nominal | - | >= 1.5 and <= 2.8 | MHz | 2.687 | 0.113 | pump_start@ll/-40C/1.98V | N/A | 1.64 | 0.14 | pump_start@hh/125C/1.62V | PASS |
| clock_typical | 2 MHz nominal | >= 1.9 and <= 2.1 | MHz | 2.296 | -0.196 | pump_start@tt/27C/1.8V | N/A | 1.99 | 0.0901 | pump_start@tt/27C/1.8V | PASS |
| clock_tune_low | tunable down to 200 kHz | <= 200 | kHz | 152.6 | 47.4 | pump_tune@ll/-40C/1.98V | PASS | 144.4 | 55.6 | pump_tune@ll/-40C/1.98V | PASS |
| clock_tune_high | - | >= 2.0 | MHz | 2.983 | 0.983 | pump_tune@hh/-40C/1.62V | PASS | 2.409 | 0.409 | pump_tune@hh/-40C/1.62V | PASS |
| midpoint | within 20 mV of VDD/2 | -20 <= x <= 20 | mV | -11.56 | 8.44 | wfg_osc@sf/-40C/1.62V | PASS | -10.6 | 9.4 | pump_tune@sf/-40C/1.62V | PASS |
| vout | >= 3.2 V at 5 uA | >= 3.2 | V | 3.087 | -0.113 | pump_start@hl/-40C/1.62V | FAIL | 2.969 | -0.231 | pump_start@sf/-40C/1.62V | FAIL |
| vout_200k | >= 3.2 V at 5 uA | >= 3.2 | V | 1.214 | -1.99 | pump_200k_5u@hl/-40C/1.62V | FAIL | 1.13 | -2.07 | pump_200k_5u@hl/-40C/1.62V | FAIL |
| vout_200k_0u5 | - | >= min(3.2, 2*vdd - 0.25) | V | 3.09 | 0.0996 | pump_200k@hl/-40C/1.62V | PASS | 2.982 | -0.00761 | pump_200k@hl/-40C/1.62V | FAIL |
| ripple | < 50 mV | < 50 | mV | 31.92 | 18.1 | pump_start@hl/125C/1.98V | PASS | 44.55 | 5.45 | pump_start@hl/-40C/1.62V | PASS |
| ripple_200k | < 50 mV | < 50 | mV | 468 | -418 | pump_200k_5u@hl/125C/1.62V | FAIL | 479.1 | -429 | pump_200k_5u@hl/125C/1.62V | FAIL |
| ripple_200k_0u5 | - | <= 50 | mV | 41.55 | 8.45 | pump_200k@hl/125C/1.98V | PASS | 54.02 | -4.02 | pump_200k@hl/-40C/1.62V | FAIL |
| t90 | 90 % within 10 us of enable | <= 10 | us | 7.903 | 2.1 | pump_toggle@ss/-40C/1.62V | PASS | 8.932 | 1.07 | pump_toggle@ss/-40C/1.62V | PASS |
| i_active | < 150 uA active | < 150 | uA | 97.07 | 52.9 | pump_start@lh/-40C/1.98V | PASS | 112.4 | 37.6 | pump_start@lh/-40C/1.98V | PASS |
| i_disabled | < 10 nA disabled | < 10 | nA | 5.338 | 4.66 | pump_off@sf/125C/1.98V | PASS | 5.796 | 4.2 | pump_off@sf/125C/1.98V | PASS |
| area | fit in 0.03 mm2 | <= 0.03 | mm2 | 0.02841 | 0.00159 | layout@layout | PASS | 0.02841 | 0.00159 | layout@layout | PASS |
| stress | - | <= max(1.98, vdd + 0.15) | V | 2.263 | -0.133 | pump_200k_5u@ss/125C/1.98V | FAIL | 2.279 | -0.149 | pump_200k_5u@ss/125C/1.98V | FAIL |
| vpp_vs_ib3 | - | >= 0.9 and <= 1.1 | ratio | 0.9816 | 0.0816 | pump_start@tt/27C/1.8V | PASS | 0.9959 | 0.0959 | pump_start@tt/27C/1.8V | PASS |
| freq_vs_ib4 | - | >= 0.9 and <= 1.1 | ratio | 1.028 | 0.0723 | wfg_ib4@tt/27C/1.8V/ib4=2.912u | PASS | 0.995 | 0.095 | pump_start@tt/27C/1.8V | PASS |

Rows marked N/A in the schematic columns are held after extraction only (the clock: the nominal
ITUNE is sized for the laid-out block, whose wiring the schematic lacks).

Mismatch: 50 fixed-seed runs at tt/27C/1.8V: midpoint - VDD/2 mean -3.61 mV, sigma 2.47 mV, worst (farthest from VDD/2) -10.49 mV (limit -20 <= x <= 20 mV); clock of the wfg cell 2.224-2.422 MHz, mean 2.321 MHz, sigma 2.1 %.

## Mismatch after extraction

The extracted pump's start-up bench at tt/27C/1.8V under mismatch (`mc_post`, results bench `pump_mc`), beside the schematic oscillator cell's mismatch run (`wfg_mc`) at the same seed. A seed gives each device of a netlist its draw in netlist order, and the extraction orders and splits the devices differently: the same seed is not the same sample of mismatch, so the columns to compare are the shifts, each taken from its own netlist's run without mismatch at that condition, in sigmas of the schematic's whole run. The pump holds more than the oscillator cell: its bias mirrors make IB3 and IB4 from IREF and ITUNE, which the cell's bench takes from ideal sources, so the pump's clock may spread more than the cell's without any extraction effect.

| seed | schematic wfg clock (MHz) | schematic wfg midpoint (mV) | post-layout clock (MHz) | post-layout midpoint (mV) | post clock shift (%) | post midpoint shift (mV) | post shifts in schematic sigmas (clock, midpoint) |
|---|---|---|---|---|---|---|---|
| 1 | 2.3013 | -4.06 | 1.9251 | -0.35 | -3.26 | +4.72 | -1.6, +1.9 |
| 2 | 2.2940 | 1.16 | 2.0032 | -3.66 | +0.66 | +1.41 | +0.3, +0.6 |
| 3 | 2.3444 | -4.69 | 1.9820 | -3.49 | -0.41 | +1.58 | -0.2, +0.6 |
| 4 | 2.2749 | -4.11 | 2.0285 | -9.61 | +1.93 | -4.54 | +0.9, -1.8 |

Spread of the shifts: schematic oscillator over 50 seeds clock sigma 2.10 %, midpoint sigma 2.47 mV; extracted pump over 4 seeds clock sigma 2.21 %, midpoint sigma 3.87 mV (a rough estimate from 4 seeds).

After extraction the midpoint row holds these runs too (its post-layout column above): the farthest from VDD/2 is -9.61 mV at seed 4 (limit -20 <= x <= 20 mV); the clock_nominal row holds their clock.
