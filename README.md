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
| `make tables` (`tarn-sizer tables`) | sweeps the gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos at tt, ff and ss and -40, 27 and 85 C into build/tables |
| `make size` (`tarn-sizer size`) | writes design/sizing.toml from design/dlsar.toml and the tables: every switch and comparator trim candidate with its figures, the choice, the comparator's noise from one .noise run, the subtraction loop designed in the search model from design/model_inputs.toml with every loop candidate it weighed, the delay line and S6 driver drawn for it, and the phase-two budget of each step with the analog power and wake-up estimates |
| `tarn-sizer benches` | runs the sizing's own ngspice benches on the schematic and prints each prediction beside its simulation |
| `tarn-sizer deck NAME --corner C --temp T` | writes one bench deck and its run folder under build/decks, to be run by hand |
| `tarn-sizer netlists` | renders netlist/ from templates/ and design/sizing.toml |
| `tarn-sizer layout [CELL ...]` | draws the cells into build/gds |
| `tarn-sizer model` | runs the search model on design/model_inputs.toml and prints ENOB, DNL, INL, offset, gain, TUE, pulses, decisions, conversion time and the slowest inputs; options set the noise, memory, offset, discharge fraction, acceleration and time-out, which default to the loop of design/sizing.toml, `--seeds 40` adds the Monte Carlo of the capacitor ratios and `--plot build/model` the plots |
| `tarn-sizer model-inputs` | writes design/model_inputs.toml from the prediction, hold and comparator runs of a signoff run at one corner, the comparator's noise and memory included |
| `python -m tarn_sizer.benches.stops` | outside CI: runs one active subtraction of the extracted cells with the comparator's noise on, an S6 pulsed by a bench source from the comparator's decision, over 100 seeds, and writes where it stops into build/stops (sizing note, Section 8, gives the options of the recorded run) |
| `make benchmark` | builds the tables into a scratch folder and prints their CPU and wall time, then runs each signoff bench once at tt and 27 C (the comparator also in two mismatch samples) and prints the CPU seconds of each run, then times one figure set of the search model and a 40-seed Monte Carlo beside one transistor-level subtraction window |

`tarn-sizer prediction`, `tarn-sizer hold`, `tarn-sizer comparator` and `tarn-sizer loop` are
benches that signoff starts; they need signoff's environment. The prediction bench holds the gm/ID
tables at six device points off their grid, and at tt and 27 C the sizer's bias, tail and static
current and pair gm of the comparator against an operating point of the extracted cell, and the
sizer's S1 halving time ([prediction.halving]) against the extracted switch and array, timed from
phi1 driven through two kit inverters, at every corner and at 1.14 V at ss and -40 C. It gives the
rows gm_prediction, id_prediction, halving_time_prediction and vcin_prediction. The hold bench samples and holds through S0 and S1 and
their gate boosters on the extracted cells, and gives the rows hold_droop_s0, hold_droop_s1,
switch_settling_s0 and switch_settling_s1. The comparator bench runs the trim search on the
extracted dlsar_comparator with its noise source on, then measures the residual offset at every
level from 0 to 0.6 V, the decision time and the energy of one loop cycle, the noise of one
decision from independent first decisions and the memory between a first and a second decision,
and gives the rows comparator_offset, comparator_delay, comparator_energy, comparator_noise,
comparator_memory, trim_search_ns and the stretch row comparator_offset_carried. It writes the residual against level into its run folder as
offset_curve.csv, for the behavioural model. The loop bench runs one active subtraction at step 1
(Vi/Vr of 1.33 and 1.02) through the extracted comparator, delay line and S6 driver on the
extracted array, with a counter of S6's pulses standing in for the sequencer's acceleration and
time-out, and gives the rows loop_cycle, last_step and discharge_prediction, with the soft start,
the on-time of S6 and the energy of a loop cycle beside them.

Every deck that the tool runs is rendered from a template in templates/decks, and
`tarn-sizer deck` writes any of them with the `.spiceinit` that the tool's runs use. The decks of
the prediction and hold benches include the netlists that signoff extracted, so they can be
written only after `make`, or with `--schematic` on the schematic netlists. The S0 hold at ff and
85 C is run by hand as follows; it echoes the droop that the tool reads from the same case.

```
tarn-sizer deck hold_s0 --corner ff --temp 85 --schematic
cd build/decks/hold_s0_ff_85
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b deck.sp
```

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
| design/ | converter targets (dlsar.toml), the cell sizes (sizing.toml) and the search model's cell figures (model_inputs.toml) |
| templates/ | Jinja2 netlist templates, and the bench deck templates in templates/decks |
| netlist/ | rendered schematic netlists, committed with their generator named |
| tarn_sizer/ | kit interface, specification reader, ngspice runner and deck rendering |
| tarn_sizer/sizing/ | gm/ID tables, equations, capacitor, switch and comparator sizing, the size command |
| tarn_sizer/benches/ | the sizing's own benches, the prediction, hold and comparator benches, the deck command |
| tarn_sizer/layout/ | laygo2 layout generators |
| tarn_sizer/model/ | the behavioural model of the search, its figures and its inputs |
| signoff/ | sign-off configuration, the specification table and the pending list |
| doc/ | design notes, the sizing note, the model note and the review table |
| tests/ | unit tests; own inputs in tests/cases/ |
| benchmarks/ | run times of the flow's steps, printed, never judged |
