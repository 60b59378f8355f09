# tandem-wave

tandem-wave characterises sg13g2_stdcell cells of the ihp-sg13g2 kit in ngspice and writes two models of each output driver from the kit's schematic transistor netlists, which hold no layout parasitics: a CCS/NLDM Liberty library, which is signed off, and IBIS-style driver tables, which are a study. The Liberty library is judged by its own CCS playback and by OpenSTA on loads that no grid point holds, each against a direct transistor run. The IBIS-style models and the CCS model of each study point are played back by `make run` on nine unseen loads of all six cells at the nine study points, and CI replays a check set of them (sg13g2_inv_1 and sg13g2_buf_8 at typ).

This release characterises sg13g2_inv_1 and sg13g2_buf_8 at tt, ss and ff for the Liberty library, and writes IBIS driver tables of all six cells of the set (sg13g2_inv_1, sg13g2_buf_8, sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_xnor2_1 and sg13g2_ebufn_2) at the typ, min and max columns and at the nine study points. What is not built yet is listed in `signoff/pending`. The figures of the library and of the study are in `doc/datasheet.rst`.

## 1 Requirements

The tools below must be on the machine. `.ci/run` stops with a clear message when one is missing, and each `tandem-wave` command names the tool it cannot find.

| Tool | Used for | Where to get it |
|---|---|---|
| Python 3.11 or later, with `venv` | the package and its tests | the system's packages |
| `signoff` | the project's sign-off of the written Liberty (`signoff run signoff/tandem_wave.toml`) | installed with the machine under `/opt/signoff`; `signoff help` describes it |
| `ngspice` (45) | every characterisation and gate run | ngspice.sourceforge.io, built with XSPICE and KLU |
| `sta` (OpenSTA 3.1.0) | the unseen-points and timed-paths gates, Liberty, SPEF and SDF reading | github.com/The-OpenROAD-Project/OpenSTA, or the `sta` of an OpenROAD build |
| `yosys` (0.69) | mapping the small design of the timed-paths gate with each written library | github.com/YosysHQ/yosys |
| ihp-sg13g2 kit | netlists, models, kit Liberty headers and LEF | github.com/IHP-GmbH/IHP-Open-PDK, placed as `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) |

The Python dependencies (numpy, scipy, pandas, matplotlib, jinja2, liberty-parser and pytest) are installed from PyPI into `.venv` by the Makefile.

## 2 Set-up and use

On a fresh machine with the tools above, the two commands below are the whole set-up. Each makes a virtual environment in `.venv` and installs the package into it first.

```
make run     # characterise on the committed indices, write the Liberty and the IBIS
             # files, record the study's check set, then the whole study and the C_comp sweep
make test    # unit tests, the library on the committed indices, the accuracy gates,
             # the IBIS files, the study's reproduction check, signoff run
```

`make run` rewrites the records `reports/findings.csv`, `reports/study.csv` and `reports/ccomp_sensitivity.csv` with their figures, and `make refine` rewrites the committed indices in `liberty/grids/`, so `git status` shows any result that differs from the committed one. Only a last line of `SIGNOFF PASS` from `make test` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Every target takes `JOBS=N`, the number of ngspice runs at a time. Without it a command takes every core that the process may use, so `taskset -c 0-3 make run` runs four. Each ngspice run uses one thread, and no process of `make run` grew past 279 MB.

The other targets of the Makefile run one stage each, as the following table shows. The command-line tool is `.venv/bin/tandem-wave` once `make install` has run, and `.venv/bin/tandem-wave COMMAND --help` lists each command's options with their valid values.

| Target | Command | What it does |
|---|---|---|
| `make install` | | makes `.venv` and installs the package |
| `make refine` | `tandem-wave lib --refine` | refines the indices of every pin into `liberty/grids/`, then characterises and writes the Liberty files on them |
| `make rewrite` | `tandem-wave lib --write-only` | rewrites the Liberty files from stored results in seconds |
| `make gates` | `tandem-wave gates` | the unseen-points and timed-paths gates and OpenSTA's calculators on the pi loads |
| `make replay REPLAY=FILE` | `tandem-wave gates --replay-file FILE` | only the unseen-points cases named in FILE, one a line |
| `make ibis` | `tandem-wave ibis` | I-V tables, C_comp, fixture waveforms and `.ibs` files of every cell and study point, read back and plotted |
| `make coefficients` | `tandem-wave study --coefficients` | solves the switching coefficients of the check set from the `.ibs` files |
| `make study-check` | `tandem-wave study --check` | replays the check set and compares it with `reports/findings.csv` |
| `make study` | | `coefficients`, then `study-check` |
| `make record` | `tandem-wave study --record` | solves, replays and writes `reports/findings.csv` anew |
| | `tandem-wave study --whole` | the whole study: six cells, nine study points, nine loads, five IBIS-style methods and the CCS model against the transistor netlist, written to `reports/study.csv` with histograms under `build/study/plots/` |
| `make ccomp` | `python -m tandem_wave.study.ccomp_sweep` | C_comp scaled by 0.5, 0.8, 1.25 and 2 in the single and dual waveform methods, written to `build/study/ccomp/` and summarised in `reports/ccomp_sensitivity.csv` |

`make ibis` writes `build/ibis/CELL.ibs` (typ, min and max columns) and `build/ibis/POINT/CELL.ibs` (one study point as the typ column) for every cell, and draws the I-V tables and waveforms of each column under `build/ibis/plots/`. `make test` runs `signoff run signoff/tandem_wave.toml` on what it has just built. Before it, signoff's model checks run on the candidate libraries (`-D libs=build/lib/candidate`) only when `signoff/pending` holds an `arc:CELL/PIN/CORNER` row, because only then does the written library leave an arc out.

A replayed case is named CELL/PIN/CORNER/STATE/CASE/EDGE in the gate's own labels, where STATE is the side state's `when`, or `-` for a pin with one side state (`sg13g2_inv_1/A/tt/-/C=213.4f S=23.62p/rise`). Only the transistor runs, OpenSTA and the CCS playback of the named cases are run, on the candidate library. The command prints one line a case and exits with 1 when a case misses. Each planted CCS fault of `signoff/tandem_wave.toml` replays its own list in `tests/cases/replay_*.txt`. The case labels are made from the committed indices, so a refinement that changes the indices of a listed pin must be followed by new lists.

## 3 Run time and disk

The figures below were measured on an 8-core machine, from a fresh clone with an empty HOME, and the datasheet (section 8) names the run that made each.

| Command | Cores | Time | Disk under `build/` |
|---|---|---|---|
| `make run` | 8 | 20 min 22 s | 34 MB |
| `tandem-wave lib --refine --corners C`, one process a corner | 2 a corner | 22 to 27 min | 4 MB a corner |
| `.ci/run` (`make test`) | 2 | 14 min 24 s | 19 MB |

`make refine` is forecast at about 30 core-hours, some 4 hours on 8 cores, once the four cells not built yet join it (datasheet, section 8.3).

Each worker keeps one run folder under `build/**/runs/` and empties it once a run's results are stored. A run that fails keeps its folder as it was, and the error names it.

## 4 Layout

The repository is laid out as the following table gives.

| Path | Contents |
|---|---|
| `src/tandem_wave/` | kit conventions, cell table, deck runner, measurements, tables, command line |
| `src/tandem_wave/decks/` | ngspice deck templates |
| `src/tandem_wave/ibis/` | I-V tables, C_comp, fixture waveforms, [Ramp], the .ibs writer and reader, the a(t) and b(t) solver |
| `src/tandem_wave/playback/` | the IBIS die model in ngspice behavioural sources, the ramp shapes, and the CCS playback of a library's output_current vectors through table2D |
| `src/tandem_wave/study/` | study loads, direct transistor runs, findings and their reproduction check |
| `src/tandem_wave/liberty/` | arc runs, grid refinement and the Liberty writer |
| `src/tandem_wave/sta/` | SPEF writer, OpenSTA scripts, the accuracy gates, OpenSTA's calculators on the pi loads and the ccs_ceff region recomputation |
| `liberty/grids/` | refined indices, generated by `make refine` (`tandem-wave lib --refine`) |
| `liberty/samples/` | a generated Liberty sample (sg13g2_inv_1 at tt, with its timing, CCS and power groups), compared by `signoff run` |
| `ibis/samples/` | generated .ibs samples (sg13g2_inv_1, sg13g2_ebufn_2), compared by `signoff run` |
| `reports/` | generated figures and findings, each named with its generator in `reports/README.md` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `tests/cases/` for inputs written here, `tests/faults/` for the planted faults |
| `benchmarks/` | speed benchmarks |
| `doc/` | the datasheet and the design review table |
