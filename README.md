# tarn-sizer

tarn-sizer sizes, draws and signs off analog blocks on the IHP SG13G2 1.2 V devices. Its first
design is the analog core of an 8-bit 1 MS/s DAC-less SAR converter, in which the reference is
halved by charge sharing and subtracted from the input by discharge until a comparator flips. The
sizing equations are Python, each held against its own ngspice bench; netlists are rendered from
Jinja2 templates, layouts are drawn with laygo2 and written to GDS with klayout.db.

## 1 Commands

Both commands build the Python environment they need in `.venv` on a fresh machine.

| command | does |
|---|---|
| `make` | builds the gm/ID tables, renders the netlists, draws every layout into build/gds and runs `signoff run signoff/dlsar.toml` |
| `make test` | runs the unit tests |

The steps of the main job can be run alone, each through make or the `tarn-sizer` command.

| step | does |
|---|---|
| `make tables` (`tarn-sizer tables`) | sweeps the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ff and ss and -40, 27 and 85 C into build/tables |
| `make size` (`tarn-sizer size`) | writes design/sizing.toml from design/dlsar.toml and the tables |
| `tarn-sizer benches` | runs the sizing's own ngspice benches and prints each prediction beside its simulation |
| `tarn-sizer netlists` | renders netlist/ from templates/ and design/sizing.toml |
| `tarn-sizer layout [CELL ...]` | draws the cells into build/gds |
| `make benchmark` | builds the tables into a scratch folder and prints their CPU and wall time |

`tarn-sizer prediction` is a bench that signoff starts; it needs signoff's environment.
`tarn-sizer hold` runs the hold-leakage window of S0 on the extracted cells.

## 2 Tools

The project needs the `signoff` command, which runs the kit's KLayout DRC deck, Magic extraction,
netgen LVS and the project's benches at every corner of the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

It also needs ngspice, KLayout, Magic and netgen, Python 3.11 or later with venv, and the kit
under `PDK_ROOT` (default /opt/pdk) as `ihp-sg13g2`. `.ci/run` installs any missing tool with
apt-get and the Python packages with pip.

## 3 Layout of the repository

| path | holds |
|---|---|
| design/ | converter targets (dlsar.toml) and the cell sizes (sizing.toml) |
| templates/ | Jinja2 netlist templates |
| netlist/ | rendered schematic netlists, committed with their generator named |
| tarn_sizer/ | kit interface, ngspice runner, equations, prediction bench, layout generators |
| signoff/ | sign-off configuration, the specification table and the pending list |
| doc/ | design notes, the sizing note and the review table |
| tests/ | unit tests; own inputs in tests/cases/ |
| benchmarks/ | run times of the flow's steps, printed, never judged |
