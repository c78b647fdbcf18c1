..
   ==============================================================================
   design_review.rst    review findings and the tests that cover them
   ==============================================================================

DLSAR design review
###################

1 Scope
=======

The plan of the DAC-less SAR converter was reviewed twice before any converter was simulated.
The first review hunted failures in ordinary operation, at the limits and in the budgets, and gave
the nine findings of Section 2. The second review gave the three cases of Section 3. LSB is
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
     - ``tarn-sizer size`` sizes S0 and S1 for settling at ss -40 C with cap_wcs and predicts
       their droop at ff 85 C with cap_bcs from the gm/ID tables; ``test_switch_sizing.py``
       (``test_benches_agree_with_the_recorded_prediction``) holds both figures against ngspice
       transients of the same switches. ``tarn-sizer hold`` runs the 900 ns hold window on the
       extracted cells, and ``test_hold.py`` holds its droop against two operating points of S0.
       The droop of both switches is over budget (``tarn:miss:hold_opposite_rail``,
       ``tarn:miss:hold_s1_leakage``). The model and the residues rows are not yet built.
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
     - ``.ci/run`` prints the CI wall time. The prediction bench prints ``halving_cpu_s`` and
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

Each case was checked by the shortest simulation that shows it, where its part exists. The table
gives the outcome and the rule that the missing parts must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - case
     - failing case
     - outcome
     - rule
   * - 1
     - The offset trim is set with both inputs at 0.6 V, but the balance point moves by
       (dC/C) ID/gm, and ID/gm of the PMOS pair rises as the inputs fall towards 0 V. One trim code
       can then leave more than 1 LSB late in the search, and no row sees it.
     - Not built yet. The comparator does not exist. Listed as ``tarn:miss:trim_single_level``.
     - The comparator bench measures the residual offset after trim from 0 V to 0.6 V in every
       mismatch sample, and the model takes that curve, not a single figure. Keeping ID/gm of the
       pair constant over the input level, or trimming through the well, are the fixes to weigh.
   * - 2
     - The hold window keeps the input at the held level, so S0 sees no voltage and hardly leaks.
     - Still open. ``tarn-sizer hold --corner ff --temp 85`` on the extracted cells gives a droop
       of -3.09 LSB with 1.2 V held and the input at 0 V, and +3.52 LSB with 0 V held and the input
       at 1.2 V, against -0.024 LSB and +0.047 LSB with the input at the held level. The budget is
       0.05 LSB. At tt 27 C the opposite-rail droop is -0.045 and +0.047 LSB, and at ss -40 C it is
       0.001 LSB. Listed as ``tarn:miss:hold_opposite_rail``.
     - After sampling, the hold window drives the input to the opposite rail, once with 0 V held
       and once with 1.2 V held, and the model takes its leakage as a function of the input during
       the hold. S0 is sized against that window at ff 85 C: ``tarn-sizer size`` predicts 3.24 LSB
       for the drawn S0, and no plain sg13_lv gate in the tables comes below 0.41 LSB.
   * - 3
     - The conversion-time row reads one deck that converts one input, and an easy input passes
       it. The slowest inputs run only at ss, so a design slow at ss -40 C passes both rows. The
       power row reads the same deck.
     - Not built yet. The conversion bench does not exist. Listed as
       ``tarn:miss:conversion_slowest_input``.
     - The conversion deck converts the slowest inputs (0.25 LSB above the 127/128 and 63/64
       transitions, and 0.8 V) at every corner and temperature of the conversion_time and
       analog_power rows, and reports the longest time and the greatest power.

4 Cost of one window
====================

The figures below come from the prediction bench in ``signoff run signoff/dlsar.toml``, started by
``.ci/run`` on a clean clone of commit 780326b on an 8-core machine, with the nine corner runs side
by side. The whole of ``.ci/run`` took 66 s of wall time. Each
window is one ngspice process with one thread on the Magic-extracted cells with RC parasitics, and
its CPU time is that of the ngspice process alone.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - window
     - tt 27 C (s)
     - all corners (s)
   * - halving, S1 closing on Cra and Crb
     - 1.98
     - 1.95 to 4.36
   * - passive subtraction, S2 closing
     - 4.44
     - 3.65 to 5.81

The halving window is longest at ss -40 C, because it runs for 40 time constants of S1. A second
run on the same machine differed by up to 61 % in single windows, so the figures carry the
load of the machine. Note that the subtraction window uses S0 and S1 as stand-ins for S2, which is
not drawn yet.
