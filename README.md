# balancepoint

balancepoint measures how fast the IHP SG13G2 flip-flops and latches leave metastability. For each cell and corner we find the master latch's balance point and saddle point with ngspice, measure every master-latch device at its bias, and prove a hand model of the MOSFET against those measurements (release 1). Later releases add tau and T0 by three methods, a Liberty library whose sequential timing comes from our own ngspice runs, and a two-flop synchroniser timed in OpenSTA with its MTBF.

Every number comes from our own ngspice 45 runs on the kit installed at `$PDK_ROOT/ihp-sg13g2`. The kit's cell netlist is read where it lies, a copy of each cell with its master storage nodes as extra ports is written under `build/`, and each run gets its own folder under `build/runs/` with the kit's `.spiceinit` beside the deck.

## Set-up and use

Two commands do all the set-up on a fresh machine (they make `.venv/` and install the package into it):

| Command | What it does |
|---|---|
| `make release1` | the main job on its default: release 1 for sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt, written to `reports/release1.md` |
| `make test` | the unit tests, then `signoff run signoff/ci.toml` |

Python 3.11 or later is taken from `PYTHON` (default `python3`). The machine must have ngspice 45 and the kit at `$PDK_ROOT`, and it needs `signoff`, the project's sign-off tool. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `.ci/run` prints.

Other cells and corners are named on the command line, for example `.venv/bin/balancepoint release1 --cells sg13g2_dfrbp_2 --corners tt ss`. The work is a job list of one line a cell and corner, run on a process pool with one worker a core (`--jobs`). The same list, printed by `--job-list`, can be handed to a batch scheduler as a job array: each array task runs `.venv/bin/balancepoint job "CELL CORNER"` on its own line, which reads and writes only its own folder, and `balancepoint report` then gathers the results.

## Layout

| Path | Contents |
|---|---|
| src/balancepoint/ | kit.py (cell check, corner table), netlist.py (storage-node tracer, probe copy), spice.py (runner and watchdog), devices.py (balance point, saddle, device benches), handmodel.py, characterise.py, report.py, cli.py |
| decks/ | SPICE deck templates with `{name}` fields |
| signoff/ | signoff configurations, the generated limits file, the pending list |
| reports/ | short reports, each naming the command and commit that made it |
| tests/ | pytest tests, with cases/ (inputs we write), fixtures/ (files from elsewhere) and faults/ (planted bugs) |
| doc/ | design notes and the project's review table |

`.venv/bin/balancepoint loops --loads 10f 30f` releases the master loop (and a flip-flop's slave loop) from its saddle and times the growth, for the cases of the design review (reports/loops.md).

`signoff/balancepoint.limits.toml` is written by `.venv/bin/balancepoint limits --output signoff/balancepoint.limits.toml` from the kit's corner table, and a test holds the committed file to the generator.

## Packages

The package depends on numpy, scipy, lmfit, pandas, matplotlib and liberty-parser, and its tests on pytest, all as served by PyPI.
