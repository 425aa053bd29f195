# Release run

`signoff run -j 6 --release` was run on 2026-12-25 (14:17 to 14:52 UTC) on each configuration
in `signoff/`, in a clean clone of commit f358714, right after that clone's `.ci/run` had
passed. The release reused the build of that `.ci/run` (the same commit, built from source
with an empty HOME), and every figure of the maysram16 configuration equals the CI run's.

| Configuration | Last line |
|---|---|
| `signoff/bitcell.toml` | SIGNOFF PASS bitcell: 5 passed; not applicable: lef, rebuilt, goals, faults |
| `signoff/column.toml` | SIGNOFF PASS column: 6 passed; not applicable: lef, rebuilt, goals |
| `signoff/senseamp.toml` | SIGNOFF PASS senseamp: 6 passed; not applicable: lef, rebuilt, goals |
| `signoff/maysram16.toml` | SIGNOFF PASS maysram16: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals |

Every row of the specification and every project row is met, and the four planted faults
(`pre_b_stub_short`, `sa_pair_minimum_fingers`, `sa_pair_typed_minimum` and
`capture_held_into_p0`) are caught. One item stays in `signoff/pending`:
`crossing-wire-capacitance`, whose reason starts with 'tool:' because a signoff corner cannot
scale Magic's wiring capacitance. Its key has no colon, so it is the project's own item and
signoff does not judge it, and the release passed with it in the list. `make crossings` judges
the column read and access on the extraction scaled by 1.2 and 0.8 in its place. Its run on
commit f358714 met every row (`runs/crossings.md`).
