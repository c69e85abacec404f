# Olas design review: findings, their tests and their last results

One row for each finding of the design review of the architecture plan
(DR-1 to DR-10) and of the second review of the plan, with the test or run
that covers it and that run's last result. "Not built yet" names the part of
the work that will build the test; each such item also stands in
`signoff/pending`. Figures name the run that made them: `signoff sim
signoff/olas.toml BENCH --corner C [--at temp=T]` on the committed files.

| finding | test or run | last result |
|---|---|---|
@ROWS@
