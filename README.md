# icpadlimits

icpadlimits characterises the output, three-state and bidirectional pads of the IHP SG13G2 I/O
library (sg13g2_io) with ngspice and gives their timing and their load and current-density limits.
For each corner it writes a Liberty library with timing tables, pin capacitance,
`max_capacitance`, `max_transition` and electromigration toggle-rate limits, and a report with each
pad's toggle rate against load and the average, RMS and peak current of every wire segment of each
driver. A toggle is one transition of the pad, so a square wave of frequency f toggles at 2f. The
reports give toggle rates in toggles per us and the Liberty in toggles per ns. The method is that of Lecture 2: Wires and Wire Models: sheet-resistance wire resistance,
pi sections, electromigration on unidirectional segments and Joule heating on bidirectional ones.
`doc/method.rst` describes it and `doc/specification.rst` gives its figures.

## Set-up

The project needs a machine with ngspice 45, OpenSTA (`sta`), Yosys, the `ihp-sg13g2` kit under
`$PDK_ROOT`, the `signoff` command, `make`, and Python 3.11 with its `venv` module (Debian's
`python3-venv`). These commands work from a fresh clone. Each makes the virtual environment `.venv`
and installs the package with its Python dependencies there on first use:

    make run       # the main job: every cell at tt, into build/
    make test      # the tests
    make sample    # CI's sample: the cells and corners of its two signoff configurations, into build/
    make release   # the release run: every cell at every corner, into build-release/, signed off
    make clean     # removes build/ and build-release/

The main job writes `build/lib/sg13g2_io_pads_CORNER.lib` and `build/reports/`. Start with
`reports/summary.md`, which gives every pad's `max_capacitance`, `max_transition` and rated toggle rate at
every corner beside the kit's `max_capacitance` on one page. On a fresh clone
at commit 79a525d, `make run ARGS="--jobs 6"` on six free cores took 5 min 44 s after the
installation and left 150 MB in `build/`.

`make run ARGS="..."` passes options to `python -m icpadlimits.cli run`, which the package also
installs as the command `icpadlimits run` in `.venv/bin`:

| Option | Meaning | Default |
|---|---|---|
| `--cells CELL ...` | the pads to characterise, each once | all nine output, three-state and bidirectional pads |
| `--corners CORNER ...` | corners of `icpadlimits/data/corners.toml`, each once | `tt` |
| `--configs TOML ...` | signoff configurations, whose cells are characterised at their corners, in place of `--cells` and `--corners` | none |
| `--build DIR` | the build folder | `build` |
| `--stages STAGE ...` | some of netlist, simulate, measure, limits and write | all five |
| `--jobs N` | ngspice runs side by side | the cores that the process may use |

`--help` lists the valid values. Each list option is given once, and a second one is refused, since it would replace the first. A build folder may be reused: a run folder whose recorded inputs
equal those of the job is not run again, and any other is. Each job that runs ngspice prints one
line on standard error with its stage, count, kind, cell, corner and seconds, and the time left in
its batch from the expected cost of the jobs still to run at the pace of those that ran. Jobs that
reuse their finished runs print no line of their own, and each batch ends with their count. Plain
lines serve here, so no progress package is used. No line gives the time left in the whole run,
because the later batches depend on what the earlier ones find: the toggle runs go up the load index
until the rated toggle rate fails, and the limit search takes as many runs as its steps need. The run ends with each stage's time and the
files that it wrote. `python -m icpadlimits.views.plots --build DIR` draws the toggle-rate plots
of a build. A refused request, such as a cell named twice or
a garbled corner table, gives one line that starts with `icpadlimits:`. A run checks the kit, the
build folder and the netlists of a run without the netlist stage before it removes any earlier output.
Each figures and limits file records the runs, corner and tables that made it, and a stage refuses
one that the present inputs would not make. A build folder serves one flow at a time.

`.ci/run` does what CI does: it installs the Debian packages that it needs, runs `make test`, builds
CI's sample afresh with `make sample`, runs `signoff run` on `signoff/icpads.toml` (one pad of each
kind at tt) and `signoff/icpads_corners.toml` (InOut4mA at the seven other corners), whose
`[[rebuilt]]` entries hold each file of the sample build to the release's copy under `lib/sample/`
and `reports/sample/`, and prints `signoff/pending`. `doc/method.rst` gives the sample's reason, and `reports/runtime.md` its times.

## Committed libraries and reports

| Files | Made by |
|---|---|
| `lib/sg13g2_io_pads_CORNER.lib`, `reports/limits_CORNER.md`, `reports/drive_CORNER.md`, `reports/segments_max_capacitance_CORNER.csv` of all eight corners, `reports/accuracy.md`, `reports/summary.md`, `reports/toggle_rate_*.svg` | the release run named in `reports/release.md` |
| the same files of CI's sample, with the sample's cells and corners, under `lib/sample/` and `reports/sample/` | the same release run, from its own figures; signoff's rebuilt check holds the files that CI builds to them |
| `reports/pi_sections.md`, `reports/pattern_study.md`, `reports/p2c_slew_study.md`, `reports/solver_options.md`, `reports/driver_waveforms.md` and `.svg`, `icpadlimits/data/driver_waveforms.toml` | their tools in `tools/` |
| `reports/runtime.md`, `reports/release.md` | measured runs, as each says |

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It reads every Liberty in
OpenSTA and Yosys, simulates each cell's logic and capacitance again, and runs our own benches.
Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists what is not
met and every part of the plan that is not built yet, and no release is cut while it holds a row.
The libraries and reports that we commit come from the last release run, a full build and
sign-off that we make while the list still holds rows, so they are not a signed-off release.
The three configurations in `signoff/` come from `tools/signoff_configs.py`.

## Layout

| Path | Contents |
|---|---|
| `icpadlimits/spice/` | kit and corner access, the plain netlist, run folders and the pool, the raw-file reader, the driver waveforms of the core-side inputs, the benches' command line, and the SPICE deck templates (`decks/`) |
| `icpadlimits/wire/` | the wire method: wire resistance and limits, segments, the wired netlist, the pi-section study, segment currents, limits against load and rate |
| `icpadlimits/characterise/` | the stages: toggle runs, arc tables, pin capacitance and drive, pad capacitance, figures, the `max_capacitance` search |
| `icpadlimits/views/` | writers of Liberty, SPEF, reports and plots |
| `icpadlimits/benches/` | signoff's benches: playback, untimed arcs, pad capacitance, timed paths, mapping, kit median |
| `icpadlimits/` | the stage driver `flow.py`, the command line `cli.py`, the checked input files `config.py`, the inputs (`data/`) and the OpenSTA script (`sta/`); each folder above imports only from itself and those before it |
| `tools/` | generators of committed files (`measure_segments.py`, `pi_section_study.py`, `driver_waveforms.py`, `pattern_study.py`, `p2c_slew_study.py`, `solver_study.py`, `lever_study.py`, `signoff_configs.py`), the release run (`release.py`) and the sum of ngspice CPU time (`run_times.py`) |
| `signoff/` | the two configurations of CI's sample, the release configuration, and `pending` |
| `tests/` | tests, with inputs we write in `cases/` (among them the timed-path cases), planted faults in `faults/` |
| `lib/`, `reports/`, `lib/sample/`, `reports/sample/` | committed Liberty and short reports, as the table above gives them |
| `doc/` | specification, method and design review |
| `Makefile` | `make run`, `make test`, `make sample`, `make release` and `make clean` |
