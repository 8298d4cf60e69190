# Sign-off record (`make signoff`)

No sign-off has been recorded for the circuit at commit fb28a54 yet (noted on 2026-12-17).

`make signoff` runs the full condition sets (`signoff` on the schematic, `signoff_post` on the
extraction, `specs/pump.yaml`) and writes this record with its data, `reports/data/signoff.json`,
before the strict check. Until then the figures of the circuit are those of the CI set in
`reports/datasheet.md`; earlier sign-off records, of earlier circuits, are in the history of this file.
