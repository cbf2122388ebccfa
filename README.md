# balancepoint

balancepoint measures how fast the IHP SG13G2 flip-flops and latches leave metastability. For each cell and corner we find the master latch's balance point and saddle point with ngspice, measure every master-latch device at its bias, and prove a hand model of the MOSFET against those measurements (release 1). Release 2 gives the regeneration time constant tau of each storage loop (the master, and a flip-flop's slave) by a hand estimate (a) and by the linearised cell (b), the latter checked against the growth from the saddle, and tau and T0 of both data edges by transient bisection and fit (c), for all six cells at all five corners. A flip-flop's late transition finishes resolving in its slave loop, so a handover bench lets the clock fall while the master is still unresolved and measures the slave's tau_s and the handover factor K. The published tau and T0 are held against clock-to-Q simulated afresh on the kit's own netlist at offsets that no fit saw, and (a) and (b) are compared with (c) as error histograms per cell. A Liberty library of all six cells at the five corners carries delay, slew, capacitance, constraint and power tables from our own ngspice runs, with the tau and T0 of each data edge and a flip-flop's handover as cell attributes, and signoff judges it whole; CI builds and judges the sample of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt. A later part adds a two-flop synchroniser timed in OpenSTA with its MTBF.

Every number comes from our own ngspice 45 runs on the kit installed at `$PDK_ROOT/ihp-sg13g2`. The kit's cell netlist is its schematic, which carries no layout parasitics, so every figure here is a pre-layout figure and does not hold for the laid-out cells. On them the flip-flops resolve more slowly and setup, hold and pin capacitances differ, so an MTBF from these figures is optimistic for a laid-out synchroniser. This was found in runs of the extracted cells made outside this project's benches. None of our runs simulates a laid-out cell, and no figure of one is given here. The kit's cell netlist is read where it lies, a copy of each cell with its master storage nodes as extra ports is written under `build/`, and each run gets its own folder under `build/runs/` with the kit's `.spiceinit` beside the deck.

## Set-up and use

Two commands do all the set-up on a fresh machine (they make `.venv/` and install the package into it):

| Command | What it does |
|---|---|
| `make release` | the main job on its default: release 1, release 2 (a) and (b), and release 2 (c) with the handover, the unseen-offset check and the fine-setting comparison, for all six cells at all five corners, written to `reports/release1.md`, `reports/release2_ab.md` and `reports/release2.md` with their plots; then `make liberty`, the libraries of all six cells at the five corners (`libraries/balancepoint_CORNER.lib`, `reports/liberty.md`) |
| `make test` | release 1, (a)(b) and (c) of the CI sample, sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt, without its own unseen check (`make transient`), the sample's library under `build/liberty/` (`balancepoint liberty --cells sg13g2_dfrbp_1 sg13g2_dlhq_1 --corners tt --build-only`), the unit tests, then `signoff run signoff/ci.toml` |

Python 3.11 or later is taken from `PYTHON` (default `python3`). The machine must have ngspice 45, Yosys (the mapping test) and the kit at `$PDK_ROOT`, and it needs `signoff`, the project's sign-off tool. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `.ci/run` prints. CI judges the two-cell sample of `signoff/ci.toml` at tt: OpenSTA and Yosys read the library, every delay and slew table is re-simulated on and between grid points, the constraints, capacitances and function are simulated, leakage, energy and capacitance are compared within signoff's factor, and the median error against the kit's tt tables is bounded. At a release, `signoff run signoff/library.toml` judges the five libraries whole, holds the committed files under `libraries/` to a fresh build, and runs the benches of all six cells at all five corners, after `make release`. Each release-1 bench runs release 1 and release 2 (a) and (b) on the kit's netlist as `signoff` hands it over, and the [[spec]] rows hold the hand model's errors and tau_b at the saddle against the growth. `balancepoint unseen CELL` runs the unseen-offset check on the kit netlist that `signoff` hands over, against the tau and T0 that release 2 (c) wrote, and for a flip-flop holds the published tau_s against the slave's tau_b linearised afresh on that netlist and prints the spread of K. `balancepoint unseen` reads each data edge's tau and T0, and tau_s, from the written library (`build/liberty/balancepoint_CORNER.lib`, or `--liberty`), so it checks what a user reads; `signoff/library.toml` passes `--pairs-from liberty-where-written`, which reads release 2 (c)'s results only for a cell that the corner's library leaves out. In CI four planted faults (tests/faults/) must each make an item fail: the fit taking log10 in place of ln, the master pMOS length doubled in the probe copy and T0 written in ns under a ps name (the unseen-offset check), and the handover's fit taking log10, whose tau_s then misses the slave's tau_b in release 2 (c)'s own check, so that the cell is left out of the library. The kit-netlist bisection and runs are kept under `build/unseen/`, keyed by the netlist, deck and setting, so the faults reuse them. The last run of the release stages, at 8f92471 one after another on 8 cores shared with other runs, took 82.9 minutes in release 2 (c) on 4 workers, whose report gives its own time; the last `make release`, at bc8a913 on 6 of the 8 cores, took 115 minutes, 108.8 of them in release 2 (c). Both are over the 60 minutes on 8 cores set for release 2 (c), and the miss stands in `signoff/pending`.

balancepoint runs on ihp-sg13g2 alone, and every command refuses a `PDK` that names another kit, so that no figure is taken for another kit's. The Makefile sets `PDK=ihp-sg13g2` for its jobs. This machine's shell sets `PDK=sky130A`, so before calling `.venv/bin/balancepoint` yourself, run `export PDK=ihp-sg13g2` (or `unset PDK`).

## The Liberty library

`make liberty` runs `balancepoint liberty` on its default, all six cells at the five corners, after release 2 (c) (`make release`). Its job list has three benches a cell and corner, `arcs CELL CORNER` (delay, slew and input capacitance), `constraints CELL CORNER` (setup, hold, recovery, removal and pulse width) and `power CELL CORNER` (leakage and internal power), each in its own folder under `build/runs/liberty/`; a cell-corner that release 2 (c) left out gets no bench and is listed. The libraries are then written to `build/liberty/balancepoint_CORNER.lib` and, for the default run, to `libraries/`, each file's first line naming the command and commit. signoff judges them (`signoff run signoff/library.toml --only liberty,arcs,reference,goals`), and `balancepoint report --stage liberty` writes `reports/liberty.md` from the benches and signoff's report. At sf and fs the kit ships no Liberty, so those libraries take tt's units, thresholds and templates with their own operating conditions, and their comment says so. CI builds the sample alone (sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt) under `build/`. The default run at 6cc46de ran 81 benches (release 2 (c) left three cell-corners out) in 113.8 minutes on 8 workers, 115.3 minutes with the libraries and the setup cross-checks, over the 50 minutes set for it on 8 cores; the constraint benches, which bisect every point that their tables gain, take most of it, and the miss stands in `signoff/pending` (reports/liberty.md).

The header, units, thresholds, operating conditions and table templates are read from the kit's Liberty of the corner, and areas from the kit's LEF; no table value comes from a shipped library. Delays and slews use the kit's 7x7 index of input slew and load, with a point added where interpolation would err by more than 3% and 1.2 ps, and each arc is simulated between grid points. Constraints start on the kit's 4x4 index, each constraint table is bisected at the centre of every cell of its grid and, where a centre errs by more than 3% and 1.2 ps, at the middle of each side of that cell, and a point is added wherever a side errs as much (in both slews where the centre alone does), for up to six checks. A cell is written only where release 2 (c) published it, and an arc or a constraint table that misses 5% or 2 ps between grid points is left out; each is listed in the report with its reason. The metastability figures are cell attributes with the unit in their names, as in sg13g2_dfrbp_1 of `libraries/balancepoint_tt.lib`:

```
metastability_tau_rise_ps : 63.6959143;
metastability_t0_rise_ps : 320.7388891;
metastability_reference_load_ff : 1;
```

Leakage and internal power take the kit's structure for each cell: a `leakage_power` group for every `when` state that the kit lists, `cell_leakage_power` as their mean (the kit's is the mean too), and the kit's `internal_power` groups on each pin with its templates. The leakage of a state is the mean power that every source gives the cell, the supply and the inputs held high, in that state: after 10 µs the run takes six windows of 5 µs, and the first two in a row that agree within 2% give the value, or the bench fails. A state with a stored value is reached by a clock or gate sequence first. The energy of an event is VDD times the charge the supply gives over the event's window, less the supply's leakage over the window, less C_load VDD² for each output that rises and so charges its load. An output's rise_power or fall_power holds the whole energy of the related pin's edge that makes it switch, so Q's rise_power and Q_N's fall_power from CLK describe the same event. An input's tables hold its edges that move no output. Where the kit has a scalar for an edge that moves one, we write 0, since the output's table holds that energy, and the input's group without `when`, which a tool takes where it evaluates no `when` string, is the mean over every state of the cell (each level of the other inputs and each stored value the cell holds there) of the pin's edges that move no output, as `cell_leakage_power` is the mean of the leakage states. Note that the kit's output tables of sg13g2_dfrbp_1 grow by half of C_load VDD² on each edge, where ours do not.

`balancepoint liberty --cells sg13g2_dlhq_1 --corners tt` runs other cells or corners and writes under `build/` only, as does `--build-only`; `--rewrite` writes the libraries again from the kept bench results without simulating. `designs/sync2.v` (a two-flop synchroniser with an asynchronous active-low reset), `designs/latch.v` and `designs/capture.v` (every storage function of the six cells, the scan flip-flop's among them) are mapped onto the written libraries by Yosys in the tests.

## Stages

`make release1`, `make release2ab` and `make release2c` run one stage alone. Release 2 (a) and (b) reads release 1's results from `build/release1/`, and release 2 (c) reads those of (a) and (b), so each runs after the one before for the same cells and corners, and refuses to start without them. `.venv/bin/balancepoint release2c --refit` fits the kept master bisections again without simulating, and `--edges rise` bisects one data edge again and refits the other from its kept runs. A cell-corner whose master fit, unseen-offset check or handover fails is left out of the table whole and listed in the report with the reason or the measured error. Any other failure (an ngspice error, a time-out, a crash) is listed the same way, and the run then exits with an error.

The work is a job list of one line a stage, cell and corner, run on a process pool with one worker a core (`--jobs`), each job in its own folder under `build/runs/`. In release 2 (c) each job runs up to two ngspice sessions at once, so the pool has half as many workers as `--jobs`, and each cell-corner's handover and unseen-offset check join the pool as soon as its master bisections are done. Other cells and corners are named on the command line, for example `.venv/bin/balancepoint release1 --cells sg13g2_dfrbp_2 --corners tt ss`, and such a run writes its report to `build/reports/release1.md`, because `reports/` holds only what the default run wrote.

Each job holds its run folder while it runs (a lock file beside the folder, such as `build/runs/release1/ff/sg13g2_dfrbpq_1.lock`), so a second run of the same job in the same build folder is refused at once with the pid and command of the run that holds it, and a stage refuses to start if any of its folders is held. A job first loads and checks the results it reads, and only then removes its own last result. SIGTERM or Ctrl-C ends every worker and every ngspice run of the command before it exits, so no result is written after the stop.

`.venv/bin/balancepoint release1 --job-list > jobs.txt` prints the job list (lines such as `release1 sg13g2_dfrbp_1 tt`), and a batch scheduler runs it as a job array whose task N calls `.venv/bin/balancepoint job "$(sed -n Np jobs.txt)"` (in Slurm, N is `$SLURM_ARRAY_TASK_ID`), each task reading and writing only its own folder. When every task has ended, `.venv/bin/balancepoint report` gathers the results into the report. `release2ab` works the same way once release 1 has ended, and `report --stage release2ab` writes its report. So does `release2c` once (a) and (b) have ended, in two rounds: first its own job list (which in the default run ends with the fine-setting comparison, `fine sg13g2_dfrbp_1 tt`), then for each cell-corner `job "unseen CELL CORNER"` and, for a flip-flop, `job "handover CELL CORNER"`, and last `report --stage release2c`.

## Layout

| Path | Contents |
|---|---|
| src/balancepoint/ | kit.py (cell check, corner table), netlist.py (storage-node tracer, probe copy), spice.py (runner and watchdog), devices.py (balance point, saddle, device benches), handmodel.py, tau.py (tau_a, tau_b, growth from the saddle), transient.py (bisection and clock-to-Q), fit.py (tau and T0), handover.py (the slave's tau_s and K), unseen.py (the unseen-offset check), characterise.py, release2.py (the published table and the comparison), arcs.py (delay, slew and capacitance benches), power.py (leakage and internal power), constraints.py (constraint bisections and the setup against release 2 (c)), liberty.py (the writer and the kit's header), library.py (the Liberty stage and its report), report.py, jobs.py (run-folder locks and the stop), cli.py |
| src/balancepoint/decks/ | SPICE deck templates with `{name}` fields, installed with the package |
| signoff/ | signoff configurations (ci.toml for CI, library.toml for a release), their generated limits files, the pending list |
| libraries/ | the committed Liberty, one file a corner, written by the default `balancepoint liberty` at 6cc46de: all six cells at tt, ff and sf, five at fs (without sg13g2_dfrbpq_1) and four at ss (without sg13g2_dfrbp_1 and sg13g2_sdfrbp_1), as reports/liberty.md lists |
| designs/ | Verilog that the mapping test synthesises onto our library (sync2.v, latch.v) |
| reports/ | short reports, each naming the command and commit that made it |
| tests/ | pytest tests, with cases/ (inputs we write), fixtures/ (files from elsewhere) and faults/ (planted bugs) |
| doc/ | design notes and the project's review table |

`.venv/bin/balancepoint loops` releases the master loop (and a flip-flop's slave loop) from its saddle and times the growth, for the cases of the design review, and releases the master loop again with 10 fF and with 30 fF on every output (reports/loops.md).

`signoff/ci.limits.toml` (tt, with the 25% goal on the constraints' median error against the kit) and `signoff/library.limits.toml` (all five corners) are written by `.venv/bin/balancepoint limits` from the kit's corner table, and a test holds the committed files to the generator.

## Packages

The package depends on numpy, scipy, lmfit, pandas, matplotlib and liberty-parser, and its tests on pytest and setuptools (the test that installs a copy of the package), all as served by PyPI.
