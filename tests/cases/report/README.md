# Report cases

These files stand in for Tilqa's results and the sign-off's report.json in `tests/tilqa.test`.
`signoff.json` keeps only the sections that the report reads.

| file | used as | expected |
|---|---|---|
| `results.json` with `signoff.json` | both inputs | the report is written: a failed wells check on tap_1, one caught and one missed flaw, 9 of 10 junctions laid, inv_1's A with 1 of 2 crossings free |
| `all_junctions.json` | sign-off report | every distinct junction laid |
| `garbled.json` | sign-off report | refused, not JSON |
| `no_checks.json` | sign-off report | refused, no `checks` section |
| `no_faults.json` | sign-off report | refused, no `faults` check |
| `bad_status.json` | Tilqa results | refused, a status other than pass, fail or error |
| `signoff.json` given as the results | Tilqa results | refused, no `cells` section |

A sign-off report from a run with `--only` lacks some of the drc, lef, abutment and faults
checks, and is refused like `no_faults.json`. Not covered: figures of a pins result that are
not a list.
