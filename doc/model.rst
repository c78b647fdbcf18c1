..
   ==============================================================================
   model.rst    behavioural model of the DLSAR search, first form
   ==============================================================================

DLSAR search model, first form
##############################

1 Model
=======

``tarn_sizer.model`` converts a row of inputs at once in numpy, one conversion an input, after
"Versatile DAC-less successive approximation ADC architecture for medium speed data
acquisition", Sections 2 to 4. A conversion samples vin on Cin through S0 and vref on Cra, with
Crb empty. Each of the eight steps then has two phases.

- Phase one. Cra and Crb are joined, so the reference is Vr = (Cra Vra + Crb Vrb) / (Cra + Crb),
  with Vrb what the last step left on Crb. The comparator decides Vcin - Vr against its balance
  at the level of both inputs, and S1 opens with its step on Cra.
- Phase two, bit one. Cin with the bottom-plate parasitic Cp is joined to the bottom of Crb,
  and the top of Crb with its parasitic Cpt to the empty Cix. The passive subtraction is the
  charge share of eq. 11 on these unequal plates. Then S6 is pulsed. Each pulse takes a fraction
  of Vcin + Vcrb from Cin (eq. 15) and the same charge from Crb, and the comparator decides
  before every pulse whether Crb has reached its balance. What is left on Crb goes into the
  next halving.
- Phase two, bit zero. Crb is emptied.

Every decision draws its own Gaussian noise. The balance point of inp - inn is interpolated on
the comparator bench's curve against level, and held at the end value beyond it. A decision
whose sign differs from the one before it is moved by the memory (a positive memory makes a flip
need more input). The offset enters as Section 4.1 of the paper gives it, so a subtraction leaves
Cin and Crb at e + Voff and Voff. Cin leaks towards the input, and Cra towards the top of Crb,
at the droop of the hold bench scaled by the voltage across the open switch.

The step of a pulse is raised by the acceleration strength of its step once the step has run
its threshold in loop cycles. A step that runs its time-out in loop cycles is an overrun, and
the conversion gives no code. With the brake off, the pulse in flight when the comparator stops
a subtraction still runs, which is how the model reads the break switches of Section 3.2.2. The
discharge fraction follows the S6 on-time as 0.5 dt^2 / (tau1 tau2), so it grows with the
square of the on-time.

2 Inputs
========

``tarn-sizer model-inputs`` writes design/model_inputs.toml from the runs of one corner of a
signoff run. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - section
     - figures
     - from
   * - [array]
     - cra_ff, crb_ff (halving), cin_ff, cp_ff, crb_closed_ff, cpt_ff, cix_ff (subtraction)
     - prediction bench, port capacitance matrix of the extracted cells
   * - [comparator]
     - balance_mv against levels_v
     - comparator bench, offset_curve.csv of the nominal run
   * - [comparator]
     - noise_mv, memory_mv
     - comparator bench, independent first decisions and the step from a first to a second
       decision, taken as easing a flip (sizing note, Sections 6.4 and 8)
   * - [hold]
     - steps of S0 at 0 V and vref, of S1 at 0 V and vref / 2, droop of each over 900 ns
     - hold bench

The loop figures are options of ``tarn-sizer model``. They default to the loop that
``tarn-sizer size`` designs ([loop] of design/sizing.toml, sizing note, Section 8), or to the
plan's starting points where the sizing holds none: a 1.4 ns loop cycle, a fraction of 0.0035 a
pulse, no acceleration and a time-out of 4000 cycles a step. A halving takes 12.5 ns, phase one
15.6 ns, the passive subtraction 7.8 ns and emptying Crb 7.8 ns.

3 Figures
=========

DNL and INL come from the histogram of a uniform ramp of 16 points a code (4096 conversions).
The transition levels are read off the cumulative histogram, DNL is each code's width against
the mean width between the end transitions, and INL is end-point. The offset error is the first
transition against 1 LSB, the gain error the span of the end transitions against 254 LSB, and
TUE the root-sum-square of the offset, gain and largest INL. ENOB comes from the SINAD of a
coherent 1024-point record with fin = 103/1024 fs, half an LSB inside the range, every bin but
DC and the signal counted as noise. The model also gives the pulses, decisions and time of each
conversion, the slowest inputs and the overruns. A Monte Carlo (``--seeds 40``) draws Cin, Cra,
Crb and Cix from the cap_cmim mismatch of their drawn sizes with seeds 1 to 40 and gives the
worst DNL and INL with their seeds.

4 Checks
========

The tests in ``tests/test_model.py`` hold the model against closed forms and hand calculations,
and against the prediction bench. The main cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - held against
   * - ideal array, quiet comparator, exact subtraction
     - |DNL| and |INL| within 0.05 LSB, ENOB within 0.05 b of 8, codes equal to the truncated input
   * - white noise on the input, 0.3 and 1.0 LSB rms
     - ENOB of the hand calculation (quantisation and noise powers added) within 0.1 b
   * - one subtraction at Vi/Vr = 1.33 and 1.02
     - pulse count of the geometric decay of Vcin + Vcrb by 1 - 2 fraction a pulse, exactly
   * - forced offset of +2 and -2 mV
     - Crb left at Voff within one step, Cin at e + Voff, and the bit decision moved by the sign
   * - Crb 3 % large
     - first halving of 1.2 V at 591.1 mV and |DNL| past 0.8 LSB
   * - halving and passive subtraction with the capacitances of the prediction bench at tt 27 C
     - the bench's simulated halving (0.07 LSB apart) and its charge share of the extracted
       capacitances (0.18 LSB apart), each within 0.2 LSB
   * - a time-out of 8 cycles at Vi/Vr = 1.02
     - an overrun and no code, and no linearity or ENOB from a record that holds one
   * - worst of DNL, INL and Monte Carlo seeds, slowest inputs
     - the pick in both orders of unequal values
   * - garbled or missing inputs, offset curve, bench figure or loop
     - an error that names the file and the figure

Two cases stay in as expected failures. The passive subtraction of the prediction bench's
transistor window ends at 0.4044 V, 1.86 LSB above the model's 0.3957 V; the window closes S0 and
S1 as stand-ins for S2, and the model carries no closing step of the phase-two switches
(``tarn:miss:passive_window``). With the extracted array and a quiet comparator, 206 of
the 4096 ramp inputs never end a subtraction (``tarn:miss:cin_crb_charge``, Section 5).

5 Results
=========

The figures below come from ``tarn-sizer model`` on design/model_inputs.toml of the commit that
brought the loop design in, each with ``--fraction 0.0035 --timeout 4000 --threshold 0`` and
``--noise`` set as given. The first two groups run the ideal array with no switch steps, no
offset and no memory (``--ideal --offset 0 --memory 0``), without and with an acceleration of four
times the fraction after 40 loop cycles (``--strength 4 --threshold 40``); the last group runs
the extracted inputs without acceleration.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - decision noise
     - 0 mV
     - 0.72 mV
     - 1.0 mV
     - 1.5 mV
     - 2.66 mV
     - unit
   * - ideal, ENOB
     - 8.00
     - 7.73
     - 7.49
     - 7.22
     - 6.54
     - b
   * - ideal, DNL
     - 0.13
     - -0.50
     - -0.62
     - -0.81
     - -1.00
     - LSB
   * - ideal, INL
     - 0.13
     - -0.41
     - -0.56
     - -0.96
     - -1.82
     - LSB
   * - ideal, most pulses
     - 2050
     - 734
     - 709
     - 632
     - 620
     -
   * - accelerated, ENOB
     - 7.93
     - 7.67
     - 7.54
     - 7.16
     - 6.59
     - b
   * - accelerated, DNL
     - 0.38
     - 0.38
     - 0.50
     - -0.75
     - 0.88
     - LSB
   * - accelerated, INL
     - 0.50
     - 0.47
     - -0.58
     - -0.66
     - -1.36
     - LSB
   * - accelerated, most pulses
     - 538
     - 298
     - 321
     - 279
     - 275
     -
   * - extracted, ENOB
     - 319 overruns
     - 4 overruns
     - 7.26
     - 7.00
     - 6.45
     - b
   * - extracted, DNL
     - 319 overruns
     - 4 overruns
     - -1.00
     - -1.00
     - -1.00
     - LSB
   * - extracted, INL
     - 319 overruns
     - 4 overruns
     - 2.69
     - 2.69
     - 2.40
     - LSB

Without noise the slowest input of the ideal array takes 2050 pulses, 3159 ns at 1.4 ns a cycle,
and 1656 pulses at the slowest input of the ramp. Noise cuts the count, because a noisy decision
ends a subtraction early, and it costs DNL and INL through the stops, as finding E2 of the design
review gives it. At 1.0 mV the ideal array gives |DNL| 0.62 and |INL| 0.56 LSB. The acceleration
cuts the slowest conversion to 538 pulses without noise and about 300 with it.

The extracted inputs fail through the array. Its Cin of 1011.98 fF against a Crb of 1022.53 fF
(-1.03 %) and its Cp of 6.0 fF make the subtraction take Vr 0.45 % large and scale Vi by 0.994,
so that with an exact stop and a quiet comparator the array alone gives |DNL| 1.37 and |INL| 3.07
LSB. An input less than about 1 % above its reference passes phase one with less charge on Cin
than Crb gives up, and its subtraction never ends: with a quiet comparator 206 of the 4096 ramp
inputs overrun at 4000 cycles, and only a noisy decision ends such a subtraction, which is why the
overruns fall as the noise rises. The switch steps and droop alone give 0.31 LSB of DNL. The
comparator bench gives 0.76 mV of noise a decision and 0.016 mV of memory on the extracted cell at
tt and 27 C (design/model_inputs.toml). An earlier fit on the schematic at code 64 gave 0.94 mV
and a memory of 2.77 mV, with which the extracted inputs gave ENOB 6.42 b, |DNL| 1.98 and |INL|
2.94 LSB. With the designed loop (sizing note, Section 8) the extracted inputs give 43 overruns in
the ramp, the sine and the slowest inputs, and no linearity.

6 Run time
==========

One figure set (4096 ramp and 1024 sine conversions) takes 0.25 to 0.7 CPU s, the most where
the slowest input takes the most pulses, and a 40-seed Monte Carlo 5 to 15 CPU s. One
transistor-level window of a passive subtraction on the extracted cells takes 7.3 CPU s in the
prediction bench at tt and 27 C. ``make benchmark`` prints these figures.
