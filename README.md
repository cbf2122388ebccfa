# balancepoint

balancepoint measures how fast the IHP SG13G2 flip-flops and latches leave metastability. For each cell and corner we find the master latch's balance point and saddle point with ngspice, measure every master-latch device at its bias, and prove a hand model of the MOSFET against those measurements (release 1). Later releases add tau and T0 by three methods, a Liberty library whose sequential timing comes from our own ngspice runs, and a two-flop synchroniser timed in OpenSTA with its MTBF.

Every number comes from our own ngspice 45 runs on the kit installed at `$PDK_ROOT/ihp-sg13g2`. The kit's cell netlist is read where it lies, a copy of each cell with its master storage nodes as extra ports is written under `build/`, and each run gets its own folder under `build/runs/` with the kit's `.spiceinit` beside the deck.

## Set-up and use

Two commands do all the set-up on a fresh machine (they make `.venv/` and install the package into it):

| Command | What it does |
|---|---|
| `make release1` | the main job on its default: release 1 for all six cells at all five corners, written to `reports/release1.md` with its plot `reports/release1_errors.png` |
| `make test` | the unit tests, then `signoff run signoff/ci.toml` |

Python 3.11 or later is taken from `PYTHON` (default `python3`). The machine must have ngspice 45 and the kit at `$PDK_ROOT`, and it needs `signoff`, the project's sign-off tool. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `.ci/run` prints. CI judges the two-cell sample of `signoff/ci.toml` at tt. At a release, `signoff run signoff/library.toml` judges the release-1 benches of all six cells at all five corners.

balancepoint runs on ihp-sg13g2 alone, and every command refuses a `PDK` that names another kit, so that no figure is taken for another kit's. The Makefile sets `PDK=ihp-sg13g2` for its jobs. This machine's shell sets `PDK=sky130A`, so before calling `.venv/bin/balancepoint` yourself, run `export PDK=ihp-sg13g2` (or `unset PDK`).

The work is a job list of one line a cell and corner, run on a process pool with one worker a core (`--jobs`), each job in its own folder under `build/runs/`. Other cells and corners are named on the command line, for example `.venv/bin/balancepoint release1 --cells sg13g2_dfrbp_2 --corners tt ss`, and such a run writes its report to `build/reports/release1.md`, because `reports/` holds only what the default run wrote.

`.venv/bin/balancepoint release1 --job-list > jobs.txt` prints the job list, and a batch scheduler runs it as a job array whose task N calls `.venv/bin/balancepoint job "$(sed -n Np jobs.txt)"` (in Slurm, N is `$SLURM_ARRAY_TASK_ID`), each task reading and writing only its own folder. When every task has ended, `.venv/bin/balancepoint report` gathers the results into the report.

## Layout

| Path | Contents |
|---|---|
| src/balancepoint/ | kit.py (cell check, corner table), netlist.py (storage-node tracer, probe copy), spice.py (runner and watchdog), devices.py (balance point, saddle, device benches), handmodel.py, characterise.py, report.py, cli.py |
| decks/ | SPICE deck templates with `{name}` fields |
| signoff/ | signoff configurations (ci.toml for CI, library.toml for a release), the generated limits file, the pending list |
| reports/ | short reports, each naming the command and commit that made it |
| tests/ | pytest tests, with cases/ (inputs we write), fixtures/ (files from elsewhere) and faults/ (planted bugs) |
| doc/ | design notes and the project's review table |

`.venv/bin/balancepoint loops` releases the master loop (and a flip-flop's slave loop) from its saddle and times the growth, for the cases of the design review, and releases the master loop again with 10 fF and with 30 fF on every output (reports/loops.md).

`signoff/balancepoint.limits.toml` is written by `.venv/bin/balancepoint limits --output signoff/balancepoint.limits.toml` from the kit's corner table, and a test holds the committed file to the generator.

## Packages

The package depends on numpy, scipy, lmfit, pandas, matplotlib and liberty-parser, and its tests on pytest, all as served by PyPI.
