# Sign-off record of the trim rows (`make signoff-trim`)

Written by `python -m pumpclk trim-record` on 2026-12-17 from `build/results.json`; commit 247b623 with uncommitted changes. The data it was rendered from is `reports/data/signoff_trim.json`.

Each part is trimmed at 27 C, 1.8 V at its own process or R/C corner (the trim procedure of `src/pumpclk/trim.py`, `python -m pumpclk trim --corner <c>`: the clock at the mid code, the code it predicts, the code interpolated between the two and its neighbour across 2 MHz, single steps until the clock is seen on both sides); the code is then held at every sign-off condition of that corner, and the 200 kHz ITUNE setting is run with it at the trim point.

No trim sign-off has run for this commit.
