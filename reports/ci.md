# CI wall time on 2 cores (issue 9)

What CI runs: `.ci/run` (prints UNMET.md, then `make test`: the venv from requirements.txt, then
`pytest -n $(nproc) --dist loadfile`), from a fresh clone, so every cell is built, extracted and
simulated from nothing (the Liberty is regenerated from `lib/char-cache`, not simulated).

Command, per run: `git clone /work/main ciX && cd ciX && taskset -c <two cores> bash .ci/run`
on the 8-core session machine; the last line of the log is the figure.

| date (UTC) | commit | cores | load from | result | wall |
|---|---|---|---|---|---|
| 2026-12-16 22:04 | 4fa6681 (b5eba16 + the Verilog fixture's build) | 0,1 | four helpers (load 12) | 368 passed | 2044 s |
| 2026-12-17 01:02 | 876ee14 | 0,1 | run B below on cores 2,3 and a block flow on 4-7 (load 8-9) | 453 passed | 2993 s |
| 2026-12-17 01:02 | 876ee14 | 2,3 | run A above on cores 0,1 and a block flow on 4-7 (load 8-9) | 453 passed | 2942 s |
| 2026-12-17 01:54 | 4724f26 | 0-3 (4 cores) | the run below on cores 4,5 | 453 passed | 1398 s |
| 2026-12-17 01:54 | 4724f26 | 4,5 | the run above on cores 0-3 for its first 23 min | 453 passed | 3484 s |

The suite grew between the first run and the later two (453 tests from 368: the two-deck
bench and sizing method of issue 14, pins.py, route_m2.py; pin access routing costs lab 1/2
builds about 300 CPU s more); user CPU 96-98 min against 61 min. The longest fixtures on 2 cores
(`--durations`): the typ Liberty regeneration (762 s, almost all of it building and extracting
every cell), the lab 2 and lab 1 grading fixtures (644 s, 515 s), the extracted lab 1 bench
(226 s), the block flows (175 s + 187 s).

- CI on 2 cores (fresh clone, `.ci/run`, under 30 min) **NOT met**: measured 2993 s and 2942 s (two passing runs at 876ee14, each on 2 cores while the other ran).
