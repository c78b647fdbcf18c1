..
   ==============================================================================
   design_review.rst    review findings and the tests that cover them
   ==============================================================================

DLSAR design review
###################

1 Scope
=======

The plan of the DAC-less SAR converter was reviewed before any converter was simulated, and its
changes were reviewed as they came. The first review hunted failures in ordinary operation, at the
limits and in the budgets, and gave the nine findings of Section 2. The cases of Section 3 came
after the first cells, the findings of Section 4 from the review of the plan change they forced,
and those of Section 5 from the review of the gate booster. LSB is
4.69 mV (1.2 V over 256 codes), and C is the 1 pF unit capacitor.

A test or run is named below only where it exists in this repository. Everything else is marked
*not yet built*, and its part stands on signoff/pending.

2 Findings of the first review
==============================

The table gives each finding, its severity, the fix that the design carries and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The comparator gate on Vrbt and Vcin and the Metal3 shield over poly (near 15 aF/um2) load
       Crb in halving and Cin in subtraction, but not Cra. A 1.8 um2 input pair turns 0.61 V into
       code 132 instead of 130 and loses code 128 (DNL 3.1 LSB).
     - serious
     - Each pair is matched in the state at the end of its phase. Cra has a replica Metal3 plate
       over grounded poly, drawn 0.8 um past its bottom plate against 1.0 um for the shield under
       Crb. Cin is drawn 25.75 um against 25.77 um. C is 1 pF. The replica comparator input device
       on Cra comes with the comparator.
     - Prediction bench (signoff spec run): ``cra_crb_mismatch_pct`` with S2 open and
       ``cin_crb_mismatch_pct`` with S2 closed, read from the Magic-extracted cells. Pair
       extraction is tested in ``test_prediction.py`` (``test_pair_halving``,
       ``test_pair_subtraction``). The comparator attached to the bench, the sizer test that a
       0.2 % pair mismatch fails and the residues rows are not yet built.
   * - R2
     - The comparator offset was missing from the DNL budget. At 0.5 LSB of offset, code 128 is
       0.49 LSB narrow and the total comes to 1.04 to 1.15 LSB against 0.8 LSB. Larger input
       devices load the capacitors (R1).
     - serious
     - A 5-bit capacitive offset trim, set by the sequencer with both inputs tied and kept through
       power-down. The residual offset must stay within 0.1 LSB in every mismatch sample. It
       counts 1.0 times in DNL and 1.8 times in INL.
     - Not yet built (comparator, model, dnl_mismatch and inl_mismatch rows).
   * - R3
     - With phases of fixed clock counts every conversion takes 875 ns, so a quarter-width S6
       driver that leaves 75 mV on Crb at ss gives a wrong code but still passes the
       conversion-time row.
     - serious
     - Phases end on completion, and a count is only a time-out that reports an overrun past
       900 ns. The driver_quarter fault must fail conversion_time_ss.
     - Not yet built (sequencer, driver_quarter fault).
   * - R4
     - One 80 ns subtraction budget for every step cannot reach a 0.15 LSB last step. At
       Vi = 0.8 V the first subtraction needs at least 121 comparator cycles, which also cost 21
       to 97 uW.
     - serious
     - Per-step budgets from the discharge law with break and acceleration. The comparator loop
       cycles in 0.7 ns at ss and -40 C, the fast clock is 128 MHz, and power is counted as cycles
       times the measured energy of one cycle.
     - Not yet built (discharge-law bench, slowest bench, analog_power row).
   * - R5
     - S0 sized to settle at ss and -40 C leaks 2.5 to 6.5 nA at ff and 85 C, and the charge
       reaching Cin before the last decision costs 1.45 LSB (TUE 1.53 LSB).
     - serious
     - Switches are sized at both ends of the range, and the model carries a leakage term from a
       900 ns hold window at each corner. Residues run at tt 27 C, ss -40 C and ff 85 C.
     - ``tarn-sizer size`` weighs three kinds of switch for S0 and S1 (Section 5) at both ends of
       the range and picks thick-oxide NMOS on gate boosters. The hold bench runs a 900 ns hold
       with the far side at the opposite rail, both ways, on the extracted cells at every corner
       and temperature (rows hold_droop_s0 and hold_droop_s1), and ``test_switch_sizing.py``
       and ``test_hold.py`` hold the droop against the sizer and against the off current by
       hand. The model and the residues rows are not yet built.
   * - R6
     - A codes bench that checks only 0.25 LSB either side of each model transition passes a model
       that reports DNL 0.45 LSB while the circuit has 0.93 LSB.
     - serious
     - The model is held against recorded step residues within 0.2 LSB at three corners (rows
       model_residue_typical, model_residue_cold and model_residue_hot).
     - Not yet built (model, residues bench).
   * - R7
     - The CI budget did not close. A 72-conversion codes deck was one serial ngspice run of 144
       to 156 CPU minutes, and all benches came to 128 to 300 CPU minutes against 120.
     - serious
     - Windows start from stored states, each bench run stays under 20 CPU minutes, and only the
       conversion, slowest and residues benches run whole conversions. The budget is 90 CPU
       minutes.
     - ``.ci/run`` prints the CPU and wall time of each of its stages and of each signoff bench,
       read from the bench's run folders. The prediction bench prints ``halving_cpu_s`` and
       ``subtraction_cpu_s``, the CPU time of one halving and one subtraction window on the
       extracted cells (Section 4). The cost of a whole conversion is not yet measured.
   * - R8
     - ``.lib cornerCAP.lib cap_tt`` stops ngspice, because the kit's sections are cap_typ, cap_bcs
       and cap_wcs.
     - minor
     - Capacitor sections follow the corner (tt to cap_typ, ff to cap_bcs, ss to cap_wcs, with
       ``_mismatch`` for samples).
     - ``test_kit.py``: ``test_unknown_capacitor_section_fails``,
       ``test_capacitor_corner_tt_fails_in_model_lines`` and
       ``test_limits_corner_with_cap_tt_fails_in_model_lines``; ``test_tables.py``:
       ``test_sweep_deck_of_a_process_the_kit_lacks_fails``.
   * - R9
     - The capacitor-ratio line counted a single split-charge halving (3 sigma 0.15 LSB). The
       chained halvings and the Cin to Crb ratio give 0.29 LSB at 0.5 pF.
     - minor
     - The line is 0.3 LSB from the chained model, and C starts at 1 pF.
     - ``tarn-sizer size`` takes the least side from the chained line (17.76 um) and keeps the
       drawn 25.77 um unit, 0.21 LSB at 3 sigma. ``test_capacitor_sizing.py`` holds the
       equation against hand calculations (``test_msb_transition_dnl_sensitivity``,
       ``test_chained_dnl_of_drawn_unit``) and against a 40-seed Monte Carlo of a two-capacitor
       charge share with the kit's mismatch section
       (``test_monte_carlo_of_charge_share_matches_prediction``).

The review also found these parts sound: the crb_large fault is caught with margin, the
shield-coverage check catches shield_deleted, the unit capacitor agrees with the kit's cap_cmim
mismatch, and kT/C noise and area close. Of these, the unit capacitor's mismatch and its kT/C
noise are now built (``test_capacitor_sizing.py``); the fault, the shield check and the area are
not.

3 Cases of the second review
============================

Three cases were found after the first cells were drawn, by reading the plan against the
specification, and each was measured where its part existed. Each changed the plan. The table
gives each case with its severity, the fix that the design carries and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A capacitive offset trim set with both inputs at 0.6 V is right at that level only, while
       the comparator decides at every level from 0.6 V down to 0 V. One code can leave more than
       1 LSB late in the search, and no row sees it.
     - serious
     - The trim must hold its correction over level (finding D1 below). The comparator bench
       measures the residual after trim from 0 V to 0.6 V in every mismatch sample, and the model
       takes that curve.
     - Not built yet, since the comparator does not exist. Listed as
       ``tarn:miss:trim_single_level``.
   * - C2
     - The first hold window kept the input at the held level, so S0 saw no voltage. With the
       input at the opposite rail the transmission gates drifted 3.09 LSB and 3.52 LSB (S0) and
       1.59 LSB (S1) over 900 ns at ff and 85 C, against 0.05 LSB. Cin is discharged by the
       subtractions while vin stays, so this happens in every conversion.
     - serious
     - S0 and S1 are now sg13_hv_nmos on a gate booster, chosen by the sizer among a low-voltage
       transmission gate with a length for each device, a low-voltage NMOS on the booster and the
       thick-oxide NMOS on the booster (Section 5). The hold window drives the far side to the
       opposite rail both ways.
     - The hold bench (signoff spec run, rows hold_droop_s0 and hold_droop_s1) on the extracted
       cells at every corner and temperature. ``test_switch_sizing.py``
       (``test_prediction_within_a_factor_of_two_of_its_bench``) holds the sizer's droop
       against the same cases on the schematic, and ``test_hold.py``
       (``test_droop_matches_the_off_current_by_hand``) holds the bench's droop against the
       off current of S0 by hand.
   * - C3
     - The conversion-time row read one easy input from a deck that converted it twice. The
       slowest inputs ran at ss only, and the power row read the same deck.
     - medium
     - The conversion deck converts the slowest inputs (0.25 LSB above the 127/128 and 63/64
       transitions, Vi/Vr = 1.33 at step one, and 0.8 V) at every corner and temperature of the
       conversion_time and analog_power rows, and reports the longest time and the greatest power.
     - Not built yet, since the conversion bench does not exist. Listed as
       ``tarn:miss:conversion_slowest_input``.

4 Review of the plan change
===========================

The change that C2 forced (thick-oxide holding switches with a boosted gate, the trim and the
slowest inputs) was reviewed by one reviewer given the requirements, the plan, the change and the
earlier findings. D1, D2 and D4 rest on hand numbers, D3 on an ngspice probe of one sg13_hv_nmos
device, and D5 on the cost estimate of R7. The table gives each finding with its severity, fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - A subtraction stops when Crb is empty, with both comparator inputs at the residue, which
       can be anywhere from 0 to Vr[k]. At Vi = 601.2 mV, 0.25 LSB above the 127/128 transition,
       step one compares near 0.6 V and stops near 1.2 mV. A 5 mV mismatch trimmed at 0.6 V, with
       ID/gm doubling towards 0 V, leaves Cin 1.07 LSB off and moves that transition by about
       1 LSB.
     - serious
     - The residual offset after trim must stay within 0.47 mV at every level from 0 to 0.6 V.
       The trim holds its correction over level (a current trim against a fixed current density
       in the pair, or a threshold trim through the wells), chosen by the sizer from the predicted
       correction against level and temperature.
     - Not built yet. The planned run is a residues run with one mismatch sample at 601.2 mV,
       listed as ``tarn:miss:residue_601mv``, beside the comparator bench's residual from 0 to
       0.6 V in 40 samples.
   * - D2
     - A code kept through power-down is wrong after a change of temperature, because a
       capacitive correction scales with ID/gm and the threshold mismatch does not. A 4.4 mV
       offset trimmed at -40 C leaves 2.4 mV (0.5 LSB) at 85 C.
     - serious
     - The trim search runs at every enable, and its time counts in the wake-up time, unless a
       bench shows a kept code within 0.47 mV from -40 to 85 C and back.
     - Not built yet. The planned run trims at -40 C and measures at 85 C, and the reverse,
       listed as ``tarn:miss:trim_temperature_step``; the conversion deck reports the wake-up.
   * - D3
     - A bootstrap capacitor gives VDD Cb/(Cb + Cg + Cpar), not VDD, and body effect lifts the
       sg13_hv_nmos threshold to about 0.95 V with its source at 1.2 V. At ss and -40 C 1 um
       carries 6.12 uA at 1.2 V of drive but 0.97 uA at 1.0 V, so a 2 um S0 would settle in
       about 180 ns, not 28 ns.
     - medium
     - The sizer takes the gate level from the booster's divider, with the parasitics it assumes
       on the top plate and the gate, at 1.14 V and 1.2 V, sizes the booster capacitor so that
       the switch settles within 80 % of its time at 1.14 V with the gate 50 mV short, and
       records both settling times.
     - Rows switch_settling_s0 and switch_settling_s1 on the extracted cells with the drawn
       booster at every corner and temperature. ``test_switch_sizing.py``
       (``test_prediction_within_a_factor_of_two_of_its_bench``) holds the predicted settling
       at 1.14 V and 1.2 V against the hold bench's cases on the schematic at ss and -40 C.
   * - D4
     - A single-shot successive approximation of the trim cannot land within 0.47 mV. With 32
       codes over 4 sigma the step is 0.78 mV, and 0.2 mV of comparator noise ends about one
       search in eight one code out. A search without trnoise hides it.
     - medium
     - Each trim decision is a majority of several comparisons, with a half-step offset or one
       more bit, and the search time counts in the wake-up.
     - Not built yet. The planned run is the trim search with the comparator's trnoise on in 40
       samples, listed as ``tarn:miss:trim_search_noise``.
   * - D5
     - The widened conversion deck (4 inputs, each twice, at 9 corners and temperatures) is 72
       conversions, which at 2 CPU minutes each passes the 90 CPU-minute line on its own.
     - medium
     - One transient for each corner and temperature converts the first input after enable, each
       other slowest input once and the first input again, 45 conversions in all, each run under
       20 CPU minutes. Its measured cost sets the CI budget.
     - Not built yet. The conversion deck with its CPU cost is listed as
       ``tarn:miss:conversion_deck_cost``; ``.ci/run`` prints the CI wall time.

5 Review of the gate booster
============================

The booster that puts S0 and S1 on thick oxide was reviewed before it was built, by one reviewer
given only the specification, the plan and the proposal: a ground-referenced doubler of two
halves, each an inverter pair from one phase, a cap_cmim, an sg13_hv_nmos charger, an
sg13_hv_pmos pass gated by the other half's bottom plate and an sg13_hv_nmos pull-down. The
reviewer drew it with sizes of its own and ran about 50 ngspice decks, so its numbers show
mechanisms, not the drawn cell. The table gives each finding, its severity, what the drawn design
does about it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix in the drawn design
     - test or run
   * - B1
     - The pass device, gated by the other half's bottom plate, stays on while its top plate is
       boosted. With both phases low, pass and pull-down conduct together and drain the boost
       capacitor; a 7.8 ns gap at ss, -40 C and 1.14 V left S0 48.5 mV short and took 0.6 to
       0.86 mV from Vr in every S1 step. With overlap, the gate collapsed before phi fell.
     - serious
     - Each half's inverter pair is fed by a NOR of its phase and the other half's bottom plate,
       so the two halves form a latch: a half starts only after the other has fallen, and a gap
       or overlap of the phases holds the state. The charger is gated by the boosted gate, and
       pass and pull-down both take the half's first inverter, so they switch as one stage from
       the top plate. The reviewer's own fix (pass gated by the other top plate) was tried and
       left the pass device at about 0.7 V of drive at ss and -40 C, so it was not kept.
     - The hold bench's cases, on the schematic in ``test_switch_sizing.py`` and on the
       extracted cells in the signoff run, settle within the predicted time (D3). A bench with
       the phase gap swept is not built.
   * - B2
     - With complementary phases the top plate fell 0.13 ns before the gate, forward-biasing the
       pass device's drain against its well by 0.72 to 0.81 V at every opening, a vertical PNP
       into the substrate.
     - serious
     - The pass device conducts until its half has fallen, so the gate follows the top plate
       down through the channel instead of through the junction.
     - Not met on the drawn cell: on the extracted dlsar_switch the pass devices' drains stand
       more than 0.3 V above their wells at every phase edge, listed as failing in
       ``tarn:miss:booster_forward_bias``. No bench of this repository measures it.
   * - B3
     - With empty boost capacitors the first gate reaches only 1.27 to 1.39 V, so the first S0
       samples and the first S1 halving after enable are far off until the third toggle.
     - serious
     - Every bench toggles both boosters three times before its measured phase. The sequencer
       must do the same during the trim search after each enable, in the wake-up time.
     - Not built yet. The conversion deck's first_code row with the booster nodes started at 0 V,
       listed as ``tarn:miss:booster_start``.
   * - B4
     - S0's settling hangs on tens of millivolts of gate level at ss, -40 C and 1.14 V, and the
       well of the pass device loads the top plate without appearing in Magic's extraction.
     - medium
     - The sizer sizes at 1.14 V with the gate level 50 mV short and assumes 4 fF of device and
       6 fF of wiring on each top plate, and 5 fF and 3 fF on each gate.
     - ``test_switch_sizing.py`` at 1.14 V on the schematic with the assumed wiring added. The
       well capacitance is not in any run.
   * - B5
     - A half-width dummy leaves S0's step on opening above 0.1 LSB at low inputs, because the
       stiff input takes back part of the channel charge while the gate falls.
     - medium
     - S0's dummy is drawn at 0.45 of the switch width; the sizer's model splits only the fast
       part of the gate's fall evenly and gives the slow part to the input.
     - The hold bench reports injection_s0_low_lsb and injection_s0_high_lsb. The step still
       exceeds 0.1 LSB (``tarn:miss:injection_s0``), and the model misses its bench by more than
       a factor of two at the high end and at ff 85 C (``tarn:miss:injection_model``).
   * - B6
     - The dummies stay on through the hold and add 6 to 9 fF of gate capacitance to Cin, varying
       with level, which Magic's extraction does not report, so the Cin and Crb pair no longer
       matches within 0.1 %.
     - medium
     - Not fixed. The prediction bench's capacitance runs are AC runs of the extracted cells with
       the device models, so they include it.
     - The prediction bench reports cin_crb_mismatch_pct. The trim of Cin with the dummies
       counted is listed as ``tarn:miss:dummy_capacitance``.
   * - B7
     - A long phase gap raises the gate-drive energy to about 4.1 uW of the 5 uW line.
     - medium
     - The latch holds the boosters through a gap without a crowbar.
     - The analog_power row of the conversion deck, not built.
   * - B8
     - A low-voltage NMOS on the booster breaks the 1.2 V oxide rule at every input.
     - minor
     - The sizer renders that candidate's netlist and rejects it on the oxide check of every
       node.
     - ``test_boost.py`` (``test_thin_switch_on_a_boosted_gate_fails_the_oxide_check``) and
       ``test_size.py`` (``test_sizing_from_stand_in_lookups``).
   * - B9
     - The thin-oxide inverters saw 1.255 V in transients.
     - minor
     - Not fixed; the oxide check reads node ranges, not transient maxima.
     - Not covered.
   * - B10
     - The edge order of phi and phi_b would be set by the sequencer model in the benches, not by
       the drawn cell.
     - minor
     - The latch of B1 fixes the order inside dlsar_switch.
     - The hold bench drives complementary phases.
   * - B11
     - The swinging wells of the pass devices push 140 to 190 uA peaks into the substrate.
     - minor
     - Not fixed.
     - Not covered.
   * - B12
     - The ground-referenced gate gives S0 a conductance that falls with the input, up to about
       0.13 LSB of tracking lag at 1.1 V.
     - minor
     - For the behavioural model.
     - The search bench, not built.

6 Cost of one window
====================

The figures below come from the prediction and hold benches in ``signoff run
signoff/dlsar.toml``, started by ``.ci/run`` on a clean clone of commit ca5aff6 on an 8-core
machine, with the nine corner runs side by side. The whole of ``.ci/run`` took 537 s of wall
time. Each window is one ngspice process with one thread on the Magic-extracted cells with RC
parasitics, and its CPU time is that of the ngspice process alone. Every window now starts with
three toggles of the boosters (130 ns), and the hold cases run 1.1 us each.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - window
     - tt 27 C (s)
     - all corners (s)
   * - halving, S1 closing on Cra and Crb
     - 8.06
     - 6.82 to 8.12
   * - passive subtraction, S0 and S1 closing
     - 7.96
     - 7.49 to 9.03
   * - hold bench, four cases of 1.1 us
     - 185.3
     - 145.8 to 185.3

The hold bench is the largest part of the signoff run, about 27 CPU minutes over the nine
corners and temperatures. An earlier run on the same machine (commit 780326b, before the
boosters) took 1.98 s and 4.44 s for the two windows at tt and 27 C, and single windows differed
by up to 61 % between runs on a loaded machine. Note that the subtraction window uses S0 and S1 as
stand-ins for S2, which is not drawn yet.

7 Review of the comparator
==========================

The comparator of Section 6 of the sizing note was reviewed by one reviewer who had no part in
it, given the plan, the specification table, the earlier findings, the paper and a description
of the cell with the first figures of its schematic at tt and 27 C. The review came after the
first schematic and its benches had been built, not before. The reviewer worked by hand and ran
no simulation. Its findings are below, numbered on from the cases of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix in the design
     - test or run that covers it
   * - C4
     - The first stage gains little before the second stage starts (gm1 t/C near 0.3 to 0.7 on
       about 28 fF a side), so the second stage's offset reaches the input through a gain that
       moves with the start delay, the tail current and temperature.
     - serious
     - Not fixed. The first stage holds its current density, and the trim search runs at every
       enable, which takes up the part that moves with temperature.
     - The comparator bench's residual over level in 40 samples at three temperatures
       (comparator_offset, pending).
   * - C5
     - The first-stage latch acts late; where it disagrees with the second stage it can flip the
       decision after the search comparisons end, and the sequencer sees no completion signal.
     - serious
     - Not fixed.
     - Listed as ``tarn:miss:comparator_completion``.
   * - C6
     - A 2.8 % drift of the correction over level leaves about 0.56 mV on a 20 mV correction;
       at ss, -40 C and 1.14 V the tail source loses its headroom at a 0.6 V input.
     - serious
     - The sizer predicts the drift from the tables for every candidate (2.3 to 2.8 % at tt)
       and records that no candidate meets the residual.
     - ``test_comparator.py`` on the candidates; comparator_offset, pending.
   * - C7
     - The winning first-stage drain kicks about 1.2 fC onto the lower input; if S1 opens before
       the reset, Crb keeps it and every later subtraction carries it.
     - serious
     - Not fixed; the order of the reset against the switches belongs to the sequencer.
     - Listed as ``tarn:miss:comparator_kickback``; the core's benches, not built.
   * - C8
     - 400 cycles at 76 fJ and 9.5 uA of static current pass the 40 uW row on the comparator
       alone.
     - serious
     - The second-stage tail was narrowed from 1 um to 0.4 um, which takes the cycle to about
       44 fJ at tt and 27 C on the schematic.
     - comparator_energy, pending; the analog_power row of the conversion deck, not built.
   * - C9
     - A 0.52 ns decision leaves too little of the 0.7 ns loop, and the last discharge step
       grows at ss and -40 C.
     - serious
     - Not fixed; the decision time trades against the cycle energy (Section 6 of the sizing
       note).
     - comparator_delay, pending; the loop bench of the delay line, not built.
   * - C10
     - An operating-point .noise run does not describe an integrating comparator, and the DNL
       budget has no line for noise.
     - serious
     - The .noise density is weighted by the window of the first stage's integration, and the
       trnoise source is checked against a run of decisions with its noise on.
     - ``test_comparator.py`` (``test_transient_noise_against_the_noise_analysis``), which fits
       0.94 mV (0.71 to 1.28 mV at 90 %) from 84 independent first decisions against 0.72 mV and
       passes. An earlier fit of 168 decisions in one transient gave 2.66 mV, its later decisions
       carrying the memory. The noise line of the budget is not written; the search model
       carries the noise into DNL and INL (model note, Section 5).
   * - C11
     - One step of the steered trim moves two units, so a half unit on one side is a quarter
       step and the code does not round.
     - medium
     - Fixed: the search adds one whole unit on da.
     - comparator_offset, pending.
   * - C12
     - The tail and trim biases need tens to hundreds of nanoseconds to settle after enable, and
       a search started at once keeps a wrong code.
     - medium
     - Not fixed; the bench starts from a settled operating point.
     - Listed as ``tarn:miss:trim_bias_settling``.
   * - C13
     - The symmetric schematic shows a systematic offset of about 6 mV, which uses up range on
       one side.
     - minor
     - The first two output inverters are mirrored on both second-stage outputs, which took the
       offset of the first prototype from 14.5 mV to about 6 mV. With the trim drawn, the
       search on the nominal schematic ends at codes 65 to 68 of 0 to 127 at tt and 27 C, about
       0.5 to 1.4 mV from mid-code.
     - The comparator bench's code at every corner.
   * - C14
     - Ideal input sources hide the kickback and loading of the capacitor network, and the
       levels between 0.3 and 0.6 V were not measured.
     - medium
     - A level of 0.45 V is added to the bench.
     - The comparator bench; the residues run on the core, not built.

The reviewer found these parts sound: the choice of the current trim among the three
candidates, the constant total trim current, the continuous first stage that keeps the tail and
the input capacitance still through the loop, the output held high while disabled, and the
search at every enable with the noise source on.

8 Review of a comparator revision, not built
============================================

A revision of the comparator was worked out on the schematic after the measurements of Section
6.4 of the sizing note, and reviewed three times before any layout, each time by one fresh
reviewer given the plan, the specification table and a description of the change with its
schematic figures at tt and 27 C. The reviewers worked by hand and ran no simulation. Each
version answered the findings on the one before. None of the three reviewers would have built
the version put to them, and the revision was not built. The cell as drawn stays as it was.

The three versions shared two parts.

- Cascoded trim. Each side's trim sources drive a node (ta, tb) that a PMOS cascode passes on
  to da or db, and a fixed source of 32 units on each node keeps both cascodes conducting. The
  swing of da and db then no longer reaches the gates of the trim sources.
- Completion. An output ``ready`` rises once the second stage has decided, and two clamps then
  hold da and db at ground, so that the first-stage latch cannot turn the decision over.

The first version also turned the second-stage tail off once decided, and the third started the
second stage on en_b itself instead of two gates later. The findings are given below, numbered
on from Section 7. "Caused" marks a failure that the change would bring, "left" one that it
would leave as it is.

.. list-table::
   :header-rows: 1
   :widths: 5 45 10 40

   * - id
     - failing case
     - severity
     - answer
   * - C15
     - With the tail off after a decision, the high output discharges through both input devices
       and the floating tail node, and the stage decides again or oscillates (caused).
     - serious
     - The tail was kept on in the later versions. Two 7.8 ns enables at three corners and two
       temperatures then gave one edge of out and ready a cycle.
   * - C16
     - ready can fire before the latch has separated qa and qb (caused).
     - serious
     - Open; see C30 and C41.
   * - C17, C27, C42
     - The decision time at 0.25 LSB rises from 0.70 to 0.84 ns at ss and -40 C, beyond the 0.7 ns
       of the whole loop (caused); the loop must be checked at ss and 85 C as well.
     - serious
     - Starting the second stage on en_b (third version) took it to 0.76 ns; the delay row fails
       in every version.
   * - C18, C35, C39
     - About 2 mV of noise a decision leaves more than 1 mV after a majority of five, and the
       stops of the subtraction carry it into later bits (left).
     - serious
     - Open. Fitted from independent decisions the noise is 0.94 mV; the trim search's error
       stands in comparator_offset (pending), and the stops in the search model (model note,
       Section 5).
   * - C19
     - The noise alone puts ENOB near 7.1 b, or 6.2 b with the subtraction stops counted
       (estimate; left).
     - serious
     - Open; the behavioural model with the noise sources is not built.
   * - C20, C29
     - ready came two gates after qa and out three, so a sequencer could latch an old out
       (caused).
     - moderate
     - ready was moved after oc and od; it then rose 56 to 94 ps after out at tt, ss and ff and
       -40, 27 and 85 C, with 5 fF on each.
   * - C21, C43, C34
     - The trim gates switched between avdd and vbt kick vbt at each code change, and vbt, on
       about 0.37 pF, settles over tens of nanoseconds; the fixed sources add 40 % to it.
     - serious
     - A fourth form, with every source's gate held at vbt and its drain steered to ta or tb,
       was simulated but not reviewed.
   * - C22, C36, C41
     - The completion gates load oa and ob, or oc and od, unequally at 20 mV per fF of
       imbalance on qa and qb (caused).
     - moderate
     - Open; a dummy inverter on od and ready as an exclusive OR of oc and od were simulated in
       the fourth form but not reviewed.
   * - C23, C28, C46
     - The hold current after a decision rises from 14 to 69 uA to 44 to 78 uA over tt, ss and
       ff and three temperatures, so a 7.8 ns phase-one enable costs up to 0.7 pJ (caused).
     - moderate
     - Open; the enable of phase one must end on ready.
   * - C24, C33, C44
     - The least drop across the trim sources, 0.17 V, is shown only at tt and at ss and -40 C;
       at 85 C the sources need about 0.12 V (estimate).
     - moderate
     - Open.
   * - C25
     - The ready clamps kick about 0.36 to 0.5 fC back onto the inputs mid-enable (estimate;
       caused).
     - minor
     - Open, with ``tarn:miss:comparator_kickback``.
   * - C26, C40
     - The evidence was at code 64, tt and 27 C only; with the second stage started on en_b its
       own mismatch may reach the input through a gain that moves with level (caused).
     - serious
     - Open; the residual against level in 40 samples was not run for the revision.
   * - C30, C31
     - ready could fire on a slow decision with qa and qb both past the threshold, and fell
       only 0.4 ns after en_b rose at ss and 85 C, so the clamps held da and db into the next
       decision (caused).
     - moderate
     - The clamps were put in series with a device gated by en_b inverted, which lets go one
       gate after en_b rises.
   * - C32, C38
     - At the end codes the two cascodes carry 160 and 32 units, and a first decision and the
       later ones still differ by 1.2 to 1.3 mV at codes 8 and 120 (left, reduced from 4.1 to
       4.5 mV).
     - serious
     - Open. In the fourth form, longer cascodes (1 um instead of 0.13 um) took it to 1.0 to
       1.1 mV, and holding the second-stage tail node low through the reset to 0.5 to 0.9 mV.
   * - C37
     - The balance moves with the length of the enable, by 0.6 mV at code 64 and 1.3 to 2.4 mV at
       codes 8 and 120 between 0.7 and 1.6 ns (left, reduced).
     - serious
     - Open, ``tarn:miss:comparator_enable_length``.
   * - C45
     - A trim unit of 0.215 um2 in weak inversion mismatches by about 9 %, so the step from code 63
       to 64 has a sigma near 0.22 mV (estimate; left).
     - moderate
     - Open; the trim transfer over 40 samples is not run.

A fourth form answers C21, C41 and part of C38 and has not been reviewed. Each trim bit has one
source with its gate held at vbt, and two 0.3 um PMOS switches steer its drain to ta or tb, so a
code change moves no gate; the search unit is steered to ta or to ground. The cascodes are 4 um
by 1 um, against the short-channel drain effect that moves ta and tb with da and db. ready is the
exclusive OR of oc and od (an AND-OR-invert of oc, ob, od and oa, then an inverter), od drives a
copy of the out inverter, and an NMOS holds the second-stage tail node at ground through the
reset. On the schematic at tt and 27 C a first decision and the second to fifth differ by up to
0.13 mV at code 64 and by 0.5 to 0.9 mV at codes 8 and 120, where the balance still drifts over
tens of nanoseconds with the cascode gate vbc.

The reviewers found the revision better than the drawn cell for the memory between decisions,
the gain of the trim (0.298 mV a code against the sizer's 0.301 mV, where the drawn cell gives
0.43 to 0.52 mV a code towards the ends), the cycle energy (34 against 42 fJ at tt and 27 C) and
the kickback, and worse for the decision time and the hold current. The figures of this section
came from single transient runs of the comparator bench command and of its search deck, with
scratch netlists of each version outside the repository, on the schematic.


9 Review of the loop budget
===========================

The comparator bench measured 0.98 to 1.6 ns a decision after extraction, 51 to 81 fJ a cycle and
a memory of several millivolts between a first and a later decision, and the plan's loop
allocation was withdrawn. One reviewer with no part in the change was given the requirements,
the plan, the change, the comparator section of the sizing note and the numpy estimate behind
the new figures, and ran short numpy cases of the discharge law. Its findings are given below,
with the test or run of this repository that covers each as far as the search model, first form,
covers it (model note, Sections 4 and 5) and the loop designed from it (sizing note,
Section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 22 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The step of the active subtraction is a fixed fraction of Vcin + Vcrb (eq. 15), so the
       pulse count depends on Vi/Vr, not on Vr, and grows without bound as Vi/Vr nears 1. In the
       reviewer's estimate the worst input of a ramp takes 1656 pulses at a fraction of 0.0035.
     - serious
     - Counts from eq. 15 over a fine ramp and the slowest inputs, with break, acceleration
       (strength and threshold in loop cycles, per step) and a time-out per step.
     - ``test_pulse_count_against_the_geometric_decay_of_eq_15`` (Vi/Vr = 1.33 and 1.02, the
       closed form of the decay). The model on the ideal array at a fraction of 0.0035 without
       noise gives 1656 pulses at the worst ramp input and 2050 at the worst input of the sine
       (model note, Section 5). The loop design of ``tarn-sizer size`` times the ramp and the
       slowest inputs at every corner (sizing note, Section 8: 754.8 ns at ss and 85 C with the
       fractions of eq. 15, 682.0 ns with the settled law of Section 9.2);
       ``test_design_just_past_one_line_misses_that_line_only``. The discharge_prediction row
       holds the settled law within 15 % of the loop bench at every corner (sizing note, Section
       9.4); the conversion_time row is not yet built.
   * - E2
     - Near the end of a subtraction the step is a fraction of the residue, so comparator noise
       stops it early. With 1.0 mV a decision the reviewer's estimate gives |DNL| 0.53 LSB.
     - serious
     - The DNL lines are combined in the search model with the noise, offset curve and memory
       of the comparator and the discharge law.
     - ``tarn-sizer model`` with noise on (model note, Section 5): on the ideal array |DNL| 0.62
       LSB and ENOB 7.49 b at 1.0 mV a decision. The loop design sets the noise at 0.72 mV with
       |DNL| within 0.6 LSB at every corner and in the Monte Carlo (sizing note, Section 8), and
       the comparator_noise row holds the bench to it.
   * - E3
     - The comparator's static current was counted only during its cycles.
     - serious
     - The static current counts over the whole period.
     - The loop design's power line (sizing note, Section 8: 12.0 uW static, 8.0 uW of
       decisions, 20 uW of other lines), ``test_power_by_hand`` and
       ``test_power_just_past_its_line_misses``. The analog_power row of the conversion deck is not
       yet built.
   * - E4
     - Checks with noise off and a hand ENOB cannot see E2, since ENOB moves 0.06 b where |DNL|
       moves 0.3 LSB.
     - moderate
     - The model's stops are held once against a transistor-level subtraction with noise on, 100
       or more seeds at step 5 and Vi/Vr = 1.02.
     - The stops bench (``python -m tarn_sizer.benches.stops``) ran 100 seeds on the extracted
       cells at tt and 27 C with a bench source for the S6 driver (sizing note, Section 8), and
       ``test_transistor_stops_against_the_model`` holds the model's spread and mean of the stop
       to it. The model's halving and passive subtraction are held against the prediction bench
       (``test_halving_and_passive_subtraction_against_the_prediction_bench``).
   * - E5
     - A quarter-width S6 driver could end a step with a wrong code instead of an overrun if the
       threshold were in elapsed time.
     - moderate
     - The timing model counts the on-time of S6 (the fraction grows with its square) and the
       acceleration threshold in loop cycles.
     - ``test_fraction_grows_with_the_square_of_the_on_time`` and
       ``test_time_out_gives_an_overrun_not_a_code``. In the model a quarter-width driver overruns
       the designed time-outs at ss (sizing note, Section 8). The driver_quarter fault entry comes
       with the core.
   * - E6
     - The estimate entered the offset with the wrong sign in the subtraction.
     - minor
     - Cin and Crb end at e + Voff and Voff (Section 4.1 of the paper).
     - ``test_forced_offset_leaves_crb_at_the_offset`` and
       ``test_offset_moves_the_bit_decision_by_its_sign``, each with both signs.

10 Later cases
==============

The cases below were found after the reviews above, each by a run against the drawn cells. The
table gives each case in one row of at most 40 words, with where the design carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - id
     - case
     - where carried
   * - G1
     - Three statements claimed more than the drawn cells give: S6's fraction in the drawn loop,
       the booster's edges, and a monotonic trim. Each now states what the extracted cells show.
     - Sizing note, Sections 4, 6.1, 8 and 9.2; signoff/pending
   * - G2
     - The sizer read the 16 um bias setter at the tables' 2 um, scaled by length, and gave the
       comparator's static current 18 % below the extracted cell. The tables now reach 16 um.
     - Sizing note, Sections 2 and 6.2; prediction bench, id_prediction
   * - G3
     - The sizer's booster divider assumed 10 and 8 fF of parasitics and the switch gates' cgg at
       the supply, and put S1's halving 23 to 47 % above the extracted cells. It now takes the drawn
       parasitics and the gates' charge.
     - Sizing note, Sections 4 and 4.1; prediction bench, halving_time_prediction
