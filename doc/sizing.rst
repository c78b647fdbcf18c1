..
   ==============================================================================
   sizing.rst    how the first cells are sized, and by which runs
   ==============================================================================

DLSAR sizing note
#################

1 Scope
=======

This note gives how ``tarn-sizer size`` turns the converter's specification (design/dlsar.toml)
into the sizes of the first cells (design/sizing.toml), and the figures that stand behind each
choice. Each figure names the run that made it. LSB is 4.69 mV (1.2 V over 256 codes). The runs
of Sections 2 and 3 were made on an 8-core machine of this project on 2026-12-24, on the working
tree of commit f989d3d, on commit aa161d2 and in ``.ci/run`` on a clean clone of 233f309. Those of
Section 4 and the table build of Section 6 were made on 2026-12-25 on the working tree after
commit ca5aff6 (the thick-oxide switches) and in ``.ci/run`` on a clean clone of that commit.

2 gm/ID tables
==============

``tarn-sizer tables`` sweeps sg13_lv_nmos and sg13_lv_pmos with the kit's cornerMOSlv sections
mos_tt, mos_ff and mos_ss, and sg13_hv_nmos with the cornerMOShv sections of the same names, at
-40, 27 and 85 C. Each table is one pandas frame per device,
process and temperature, with gm, ID, gds, cgg, vth and fT over the axes below. gm/ID is the
ratio of two looked-up values. A lookup outside an axis is an error; between points, current,
gm, gds, cgg and fT are interpolated in their logarithm, and W and VDS on a logarithmic axis.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - axis
     - points
     - note
   * - L
     - 0.13, 0.15, 0.17, 0.2, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0 um
     - 14 points; sg13_hv_nmos 0.45, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0 um, from its least drawn
       length
   * - W
     - 0.3, 0.5, 1, 2, 5, 10 um
     - one finger
   * - VGS
     - -0.7 to 1.2 V in 25 mV; sg13_hv_nmos to 2.4 V
     - magnitude; negative values hold the off state of a switch, values past the supply the
       boosted gate
   * - VDS
     - 1, 3, 10, 30 mV, then 50 mV to 1.2 V in 50 mV
     - magnitude
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2 V
     - magnitude

One ngspice deck holds every L and W of a device on shared nodes at one bulk bias, and sweeps
VGS inside a loop over VDS; the 135 decks run one thread each, side by side. Far below threshold
PSP gives a current, gm and fT of exactly zero (narrow thin-oxide devices, and thick oxide at
negative VGS); such points are raised to a floor of 1e-21 A, 1e-20 S and 1 Hz so that their
logarithms can be interpolated. ``make benchmark``
prints the build's ngspice CPU and wall time; Section 6 gives its figures.

The prediction bench (``tarn-sizer prediction``, started by ``signoff run signoff/dlsar.toml``)
holds the tables against ngspice operating points of six devices whose L, W, VGS, VDS and VSB
all lie off the grid, at each of the nine corners and temperatures. gm is taken from a 1 mV step
of the gate either side. The signoff run in ``.ci/run`` on a clean clone of commit 233f309 gave
the figures below, against a limit of 15 % for both; a run on the working tree of f989d3d gave the
same.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - figure
     - worst
     - at
     - least of the nine
   * - gm_error_pct
     - 6.13 %
     - ss, -40 C
     - 1.33 %
   * - id_error_pct
     - 5.65 %
     - ss, -40 C
     - 1.62 %

3 Unit capacitor
================

The unit is a square cap_cmim. Its ratio error follows the split-charge variance of "High-linear,
energy-efficient and area-efficient switching algorithm for high-speed SAR ADCs", Section 2, whose
peak lies at alpha = M/2; with the kit's 1 % um matching it is chained over the eight halvings and
the Cin to Crb ratio of the subtraction of "Versatile DAC-less successive approximation ADC
architecture for medium speed data acquisition", Sections 4.2 and 4.3.1. The mapping of the
chained error to DNL and INL is the project's own. The sizer takes the least side that keeps the
3-sigma DNL from ratios within the budget, and never draws less than the unit_pf of the
specification. ``tarn-sizer size`` gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - value
     - note
   * - least side for 0.3 LSB of DNL
     - 17.76 um
     - 0.48 pF
   * - chosen side
     - 25.77 um
     - 1.00 pF, the drawn unit
   * - sigma of one unit
     - 0.039 %
     -
   * - sigma of a pair ratio
     - 0.055 %
     -
   * - DNL from ratios, 3 sigma
     - 0.21 LSB
     - budget 0.3 LSB
   * - INL from ratios, 3 sigma
     - 0.18 LSB
     -
   * - kT/C noise at 85 C
     - 0.015 LSB
     - sampled and after the halving chain

``tarn-sizer benches`` runs a 40-seed Monte Carlo of two units sharing charge, with the kit's
cap_cmim mismatch section, seeds 1 to 40 and seed 1 once more to show that it repeats. It gave a
sigma of the shared voltage of 1.525e-4 of the charge, against 1.372e-4 predicted, a ratio of
1.11. The 0.1 % chi-square band of a 40-sample sigma is 0.646 to 1.384.

4 Switches
==========

S0 and S1 hold a node through the conversion, so each is sized at both ends of the corner range:
settling at ss and -40 C with the cap_wcs capacitors, droop over the 900 ns hold at ff and 85 C
with cap_bcs and the far side at the opposite rail both ways, and the step of the held node when
the switch opens. S1 must settle each of the eight halvings within 80 % of two 128 MHz counts,
12.5 ns, and S0 a full-scale step either way within 80 % of the 100 ns sample, 80 ns, both to
0.25 LSB. The sizer designs to 80 % of those times at the low end of the supply, 1.14 V. The
droop may take 0.05 LSB and the step 0.1 LSB.

The sizer weighs three kinds of switch for each and keeps the least area that meets all three
figures. A low-voltage transmission gate is tried at every pair of lengths from 0.13 to 2 um for
its nmos and pmos, each with its fewest fingers that settle. A low-voltage NMOS and a thick-oxide
sg13_hv_nmos (L 0.45 um, 2 um fingers) are tried on a gate booster. The booster has two halves,
one lifting the switch gate while the phase is high and one lifting the gate of the dummies while
it is low; each half is a NOR of its phase with the other half's bottom plate, an inverter pair,
a cap_cmim, an sg13_hv_pmos charger and pass device and an sg13_hv_nmos pull-down, so the halves
form a latch and never overlap. A booster is ground-referenced, because a bootstrap capacitor on
one of S1's floating nodes would draw the gate charge from Cra and Crb. Its gate level is the
divider VDD (2 Cb + Ct)/(Cb + Ct + Cg), with Ct the device junctions (4 fF) and wiring (6 fF) on
the top plate and Cg the switch gates from the tables plus 5 fF and 3 fF on the gate. For each
finger count the sizer takes the least booster capacitor that settles with the gate 50 mV below
that level at 1.14 V. The step on opening counts half of the channel charge moved by the fast
fall of the gate as the bottom plate drops, and, where the far side is a stiff input (S0), only
the part below threshold of the slow fall after it; the dummies take their whole channel charge.
Every node of the rendered dlsar_switch is then checked against the oxide of each device on it:
no thin-oxide device may see more than 1.2 V between two terminals. The low-voltage NMOS on the
booster fails that check (2.31 V between vin and the gate of S0), and ``tarn-sizer size`` would
fail if the drawn switch did.

The table below gives the candidates as ``tarn-sizer size`` recorded them in design/sizing.toml,
with what each misses.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 12 12 16

   * - switch
     - candidate
     - sizes
     - droop
     - step
     - misses
   * - S0
     - lv_gate
     - nmos 1 at 0.13 um, pmos 2 at 2 um
     - 0.92 LSB
     - 1.14 LSB
     - droop, step
   * - S0
     - lv_boosted
     -
     -
     -
     - oxide
   * - S0
     - hv_boosted
     - 3 fingers, booster 18 um
     - 0.013 LSB
     - 0.41 LSB
     - step
   * - S1
     - lv_gate
     - nmos 4 at 0.13 um, pmos 8 at 0.5 um
     - 2.12 LSB
     - 0.024 LSB
     - droop
   * - S1
     - lv_boosted
     -
     -
     -
     - oxide
   * - S1
     - hv_boosted
     - 2 fingers, booster 5.3 um
     - 0.0068 LSB
     - 0.011 LSB
     - nothing

No candidate of S0 meets all three, and the drawn one is the thick-oxide switch, the only one that
meets settling and droop; its step stands on signoff/pending as ``tarn:miss:injection_s0``. S0's
dummy is drawn at 0.45 of the switch width, because the stiff input takes back part of the channel
charge and half-width dummies left 0.35 to 0.43 LSB at 0 V held (hold bench on the schematic).

``tarn-sizer benches`` runs the hold bench's four cases on the schematic with the drawn boosters
and the assumed wiring added on the top plates and gates, at ss and -40 C with cap_wcs at 1.14 V
and 1.2 V and at ff and 85 C with cap_bcs. The signoff run of the same bench on the Magic-extracted
cells in ``.ci/run`` on the clean clone of ca5aff6 gave the last column at 1.2 V, and
``signoff sim signoff/dlsar.toml hold --corner ss --at vdd=1.14`` on that clone gave it at
1.14 V. The step is given with the node held at the low end of its range, at ss and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - predicted
     - schematic
     - extracted
     - limit
   * - S0 settling, ss -40 C, 1.14 V
     - 27.8 ns
     - 24.0 ns
     - 20.4 ns
     - 80 ns
   * - S0 settling, ss -40 C, 1.2 V
     - 11.4 ns
     - 10.8 ns
     - 10.2 ns
     - 80 ns
   * - S1 settling, ss -40 C, 1.14 V
     - 7.58 ns
     - 7.17 ns
     - 5.18 ns
     - 12.5 ns
   * - S1 settling, ss -40 C, 1.2 V
     - 5.73 ns
     - 5.62 ns
     - 4.39 ns
     - 12.5 ns
   * - S0 droop, ff 85 C
     - 0.0131 LSB
     - 0.0132 LSB
     - 0.0128 LSB
     - 0.05 LSB
   * - S1 droop, ff 85 C
     - 0.0068 LSB
     - 0.0071 LSB
     - 0.0068 LSB
     - 0.05 LSB
   * - S0 step, 0 V held
     - 0.169 LSB
     - 0.100 LSB
     - 0.249 LSB
     - 0.1 LSB
   * - S1 step, 0 V held
     - -0.011 LSB
     - -0.019 LSB
     - -0.044 LSB
     - 0.1 LSB

Over all nine corners and temperatures of the signoff run, the longest settling is 16.4 ns (S0)
and 7.06 ns (S1), both at ss and 85 C, and at 1.14 V 27.9 ns and 8.37 ns at ss and 85 C; the sizer
sizes at ss and -40 C only. The largest droop is 0.0128 LSB (S0) and 0.0068 LSB (S1) at ff and
85 C. ``test_switch_sizing.py`` holds every predicted settling, droop and step at the low end
within a factor of two of the schematic bench. The step at the high end of S0's range and at ff
and 85 C misses its bench by more than that (``tarn:miss:injection_model``). The bench also
reports what a far side that moves after the switch has opened couples onto the held node: 0.11
to 0.14 LSB on Cin for a 1.2 V swing of vin, and 0.29 to 0.36 LSB on Cra when Crb is emptied
from 0.6 V, through 2.3 fF between vra and vrbt in the extracted cells
(``tarn:miss:hold_feedthrough_s0``, ``tarn:miss:cra_crb_coupling``).

5 Trims of the extracted cells
==============================

Two figures in design/sizing.toml come from the extracted cells, not from equations, and are
carried over from design/dlsar.toml [trim]: Cin is drawn 0.02 um smaller than the unit, to match
Crb with the shield's load when S2 closes, and the replica plate under Cra extends 0.8 um past
its bottom plate, to match Crb with S2 open. The prediction bench reads both pairs from the
Magic-extracted cells at every corner. With the thick-oxide dummies on through the hold, that
bench gives Cin against Crb from -0.59 % to +0.33 % over the corners (-0.44 % at tt and 27 C), so
the Cin trim must be read again with the dummies counted (``tarn:miss:dummy_capacitance``). S0's
dummy ratio of 0.45 is read off the hold bench in the same way.

6 Comparator
============

``dlsar_comparator`` is a two-stage dynamic comparator after Section 3.3 of "Versatile DAC-less
successive approximation ADC architecture for medium speed data acquisition": a PMOS input pair
with an NMOS cross-coupled latch as its load and a recovery device M0 across its outputs, and a
second stage whose output is high while the comparator is disabled. Unlike the paper's, the first
stage runs whenever ``enable`` is high. Its tail source holds the pair at one current density at
every input level, and while ``en_b`` is high two clamps and M0 hold the first-stage outputs da
and db at ground and take the pair's current, so the tail node does not move with the enable.
When ``en_b`` falls, da and db integrate the pair's current and the latch joins in. The second
stage is a dynamic latch with PMOS inputs on da and db, started two gates after ``en_b``. out is
taken through three inverters from one second-stage output, and the first two are mirrored on the
other. out falls in a decision when inn is above inp.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - meaning
   * - inp, inn
     - in
     - inputs (Vcin and Vrbt in the core)
   * - en_b
     - in
     - low enables a decision, high resets
   * - out
     - out
     - high while reset, low after a decision with inn above inp
   * - trim6 to trim0
     - in
     - offset trim code, a high bit moves out towards high
   * - search
     - in
     - high during the trim search: one unit on da, half a step
   * - enable
     - in
     - low turns the bias and the first stage off
   * - avdd, avss
     - supply
     - 1.2 V and ground

6.1 Trim
--------

The trim is a current on the first-stage outputs. Bit k has a PMOS source 2^k units wide on da
and another on db, and biases one of them from the trim bias vbt while the other is held off at
avdd, so the total trim current does not change with the code. The sources drive da and db
directly. A first version steered one source per bit onto da or db through a pair of switches,
and the node between the source and its switches, charged by a few nanoamperes, could not follow
da within a decision. The comparator then alternated its decisions from one cycle to the next at
ff and -40 C with the inputs balanced, and a search ended 1.9 mV off.

A current trim moves the balance point by its current over gm of the pair, and gm holds at a
fixed current. A capacitive trim moves it by (dC/C) ID/gm, which follows the pair's gate drive, and
a threshold trim through separate wells held near VDD moves it by the body factor at the well-to-
source voltage, which moves with the input. ``tarn-sizer size`` predicts the correction of one
step of each from the tables at the search level and at every bench level from 0 to 0.6 V, at tt
and -40, 27 and 85 C, for the same step and for a range of 4 sigma of the offset before trim. Its
residual is the largest drift of the correction over level times that range, plus half a step.
The candidates are given in the table below, from design/sizing.toml.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - trim
     - drift over level (-40 / 27 / 85 C)
     - code carried from -40 to 85 C
     - residual
     - static current
     - area
     - misses
   * - capacitive
     - 82.8 / 78.1 / 73.9 %
     - 1.18
     - 14.5 mV
     - 0
     - 0.26 um2
     - residual
   * - current
     - 2.80 / 2.31 / 2.37 %
     - 1.23
     - 0.634 mV
     - 8.95 uA
     - 32.3 um2
     - residual
   * - well
     - 7.12 / 7.02 / 6.06 %
     - 1.09
     - 1.38 mV
     - 8.23 uA
     - 400 um2 (assumed DAC)
     - residual

No candidate meets the 0.47 mV residual, so the sizer draws the current trim, which drifts least,
and records that choice and its reason. Its drift comes from the tail source, which loses its
headroom as the pair's source rises above 1 V at a 0.6 V input. The static current of the well
trim assumes a 1 uA voltage DAC and its area a 400 um2 one, both given in design/dlsar.toml, since
no such DAC is drawn. A code carried from -40 C to 85 C gives 1.23 times its correction, so the
search runs at every enable.

6.2 Sizes
---------

The pair has the fewest fingers of 1 um by 0.13 um whose threshold sigma is within 4.5 mV (4
fingers a side, 4.32 mV from 2.2 mV um). The trim unit is set so that a step is 0.3 mV, and the
number of bits so that the range covers 4 sigma. The predictions of design/sizing.toml are given
below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - predicted
     - note
   * - bias current
     - 1.29 uA
     - setter read at 2 um and scaled by length
   * - tail current
     - 5.94 uA
     - at a 0.3 V input
   * - pair gm
     - 65.6 uS
     - at a 0.3 V input
   * - pair gate capacitance
     - 0.89 fF
     - budget 5 fF; the load of the replica on Cra
   * - offset sigma before trim
     - 4.32 mV
     - pair and first-stage latch only
   * - trim step and range
     - 0.301 mV, +-19.1 mV
     - 7 bits
   * - input-referred noise
     - 717 uV
     - .noise weighted over a 502 ps integration
   * - trnoise source
     - 1.88 mV at 73 ps
     - for the benches

The noise figure is the .noise density of the pair and its tail at the decision point (first-stage
outputs at 0.15 V), from 1 MHz, below which noise moves the offset between searches, weighted by
the window of the first stage's integration. The benches take it as a trrandom source on inp,
held for 73 ps at a time, because trnoise does not repeat from run to run and trrandom draws
from the run's seed. The source is checked against independent decisions with it on, as given in
Section 6.4.

The trim step of the sizer is compared with the bench in ``test_trim_step_against_the_sizer``,
from the balance points at codes 56 and 72 at 0.3 V, tt and 27 C. The bench gave 0.246 mV a code
against the predicted 0.301 mV.

6.3 Bench and results
---------------------

The comparator bench (``tarn-sizer comparator``, started by signoff on the extracted cell) runs the
trim search at 0.3 V with the noise source on, a majority of 5 comparisons of 2 ns a bit, then
turns the noise and the search unit off and finds the balance point at each of 0, 5, 20, 75, 150,
300, 450 and 600 mV by three halvings over +-1 mV. A balance beyond that span, or a search that
ends at code 0 or 127, is reported as out of range and given as the span. The transient of each
search bit pauses once three comparisons are in and after each one past them, and ends as soon as
either side holds the majority, so a bit takes three to five comparisons. The level nearest the
search level is balanced by bisection, and each other level, outwards from it, starts from the
balance of its neighbour and steps out by one, two and four bins until the balance is bracketed,
then bisects. Every trial starts afresh with the noise off, so wherever the decision is monotonic
in the input the bin found is the one that bisection alone finds, in fewer trials where
neighbouring levels balance close together; the bench
fails a level whose search ends wider than one bin. The deck skips direct iteration for the reset
operating point of each trial, which it never finds, and goes straight to gmin stepping
(``.option noopiter``). In the nominal runs it
also gives the decision time at 0.25 LSB past each balance point and the energy of one 0.7 ns
loop cycle at 10 mV of overdrive. In a mismatch sample at -40 or 85 C, the code is then carried to
the other end of the range and the balance found again at 0.3 V. The search itself takes 70 ns.
The comparator's rows are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - row
     - limit
     - result
   * - comparator_offset
     - 0.47 mV
     - Not met. 45 of the 120 runs within the limit, the others from 0.625 mV to out of range.
       In single bench runs, samples 1 and 2 at -40 C: the residual grows from 0.13 to 0.63 mV at 0 V to
       beyond 1 mV towards 0.6 V. The nominal cell gives 0.375 mV at tt and 27 C.
   * - comparator_delay
     - 0.35 ns
     - Not met. 0.980 to 1.6 ns over the corners, with no decision within the 1.6 ns enable at
       ss and 85 C. A single run gives 1.32 ns at tt and 27 C; the schematic gives 0.52 ns.
   * - comparator_energy
     - 40 fJ
     - Not met. 51.5 to 80.9 fJ over the corners, the most at ff and -40 C. The schematic gives
       44 fJ at tt and 27 C.
   * - trim_search_ns
     - 1000 ns
     - Met, 70 ns.
   * - comparator_offset_carried
     - 0.47 mV (stretch)
     - 47 of the 80 runs within 0.47 mV, the others up to out of range.

The first figure of each row comes from ``.ci/run`` on a clean clone of commit fca7bfa held to
two cores, on the Magic-extracted cell with capacitance only (Section 7). The delay, energy and
search time are those of the CI run of commit 1bbf3e7 to the printed digits. The offset counts
moved with the bench's faster search (38 and 48 runs within the limits in the CI run of 1bbf3e7).
The early exit and the skipped direct iteration change the numerical path of each transient, so a
decision near a bin edge of a noisy search can fall the other way; the runs were not traced one
by one. The nominal run at tt and 27 C gives the same code and residuals with either bench.
The figures of single runs came from the bench command on the netlist of ``signoff extract``,
with resistance and capacitance, on the working tree of commit 7d3073d, and those of the schematic
from ``signoff sim`` and the bench command on netlist/dlsar_comparator.spice. The comparator bench
took 3372 CPU s over its 129 runs in the CI run of commit 1bbf3e7, about 26 s a run, and the whole
of ``.ci/run`` 1179 s of wall time; in the CI run of fca7bfa it took 1624 CPU s. The earlier CI run
of commit 7d3073d, with resistance extracted, gave 36 and 47 runs within the offset and carried
limits, 0.985 to 1.6 ns and 51.1 to 80.5 fJ, and its comparator bench took 10831 CPU s.

The first drawing of the cell balanced 30 mV off at mid-code after extraction, beyond the trim
range, where the schematic balances within 1.4 mV. Its second-stage nodes qa and qb carried 7.51
and 6.18 fF of wiring, and 1.33 fF added to qb in the extracted netlist moved the balance to 2.3
mV. The second stage starts before the first has gained much, so its balance sets the
comparator's. The drawn cell matches qa and qb within 0.03 fF (6.70 and 6.73 fF) and oa and ob
within 0.03 fF, and balances 2.1 mV off at mid-code, with the codes reaching +27.3 mV and
-24.6 mV, 0.41 mV a code. The extracted wiring also slows the decision from 0.52 ns to 1.32 ns at
tt and 27 C, most of it in the start of the second stage.

Three designs of the trim were built and run on the schematic. With the tail switched by the
enable, as in the paper, a fixed trim current moved the balance by 70 % more at 0.6 V than at
0.15 V, because the tail's source node discharges into the pair at each enable by an amount that
follows the level. With the tail always on, the same current moved it by the same amount within
2.5 % from 0 to 0.6 V. Drawn as sources steered onto da or db through switches, the trim then
gave a third of the sizer's step and made the comparator remember its last decision through the
nodes between the sources and their switches. The drawn trim biases a source on each output from
its gate instead; it gives 0.82 of the sizer's step, and on the nominal schematic the residual
after a search changes by at most 0.25 mV over the eight levels. What is left is the noise of one
decision against a majority of five, the memory of 1.6 to 2.0 mV between a first and a later
decision, and the extracted imbalance of the second stage. The energy and the decision time trade
against each other through the second-stage tail: in a scan at tt and 27 C with the steered trim,
a tail of 1 um gave 0.52 ns and 74 fJ, and one of 0.4 um 0.56 ns and 39 fJ.

6.4 Memory, enable length and noise
-----------------------------------

Two tests on the schematic at tt and 27 C hold the balance at code 64 and 0.3 V, found by eleven
halvings without noise, against the timing of the trial. ``test_first_decision_against_the_second``
compares a first decision after a settled operating point with the one after it, and
``test_balance_over_the_enable_length`` the balance after four decisions at the bench's 1.6 ns
enable with that at one 0.7 ns loop cycle. Both hold the difference within a quarter of the offset
limit, 0.117 mV, and both stay in as expected failures, listed as ``tarn:miss:comparator_memory``
and ``tarn:miss:comparator_enable_length``. The table below gives their balance points, with those
of single runs of the same search deck at codes 8 and 120.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - trial
     - code 64
     - code 8
     - code 120
   * - first decision, 1.6 ns
     - 1.59 mV
     - 25.7 mV
     - -24.1 mV
   * - second decision, 1.6 ns
     - -1.18 mV
     - 29.8 mV
     - -28.7 mV
   * - fifth decision, 1.6 ns
     - 1.59 mV
     - 30.7 mV
     - -27.6 mV
   * - fifth decision, 0.7 ns
     - 0.26 mV
     - 26.4 mV
     - -26.7 mV

Three causes were found in single runs of the search deck with scratch netlists. The trim sources
of up to 13.8 um have their gates switched to vbt through 0.3 um devices, and the swing of da and
db kicks those gates through the overlap; they recover over tens of nanoseconds through vbt. With
every trim gate held by an ideal 20 pF, a first and a tenth decision differ by 0.2 mV instead of
1.35 mV. The same kicks raise the gain of the trim towards the ends of the range, 0.43 to 0.52 mV
a code from code 64 to codes 8 and 120 against the sizer's 0.301 mV. The tail node of the second
stage floats while the comparator is reset, and starts a decision at 0.19 V after a settled
operating point and at 0.54 V after a 0.4 ns reset. A decision near the balance that has not
settled within a 0.7 ns enable is read as high, which moves the balance read at that enable.

The noise of one decision is fitted from first decisions, each in its own ngspice run of the
comparator_decision deck (``comparator.decision_noise``). A run settles the reset operating point
at a fixed code and input difference with the noise source of Section 6.2 on, drawn from the
run's own ``.option seed``, and reads out 20 ps before the end of its first 1.6 ns enable. The
input differences are the balance of a first decision, found without noise as in the table above,
and 1, 2 and 3 times the sizer's 717 uV on either side of it. Each difference is run at 12 seeds,
and no seed is used at two differences, because a seed draws the same noise at every difference.
A cumulative normal is fitted to the counts of high decisions by binomial maximum likelihood, with
its centre free. The 90 % interval of sigma is the profile likelihood: every sigma whose
likelihood, with the centre fitted again, lies within half the 90 % chi-square quantile of one
degree of freedom (1.35) of the best. A regression on the probits of the fractions, with the
fractions of 0 and 1 clipped, is not used because it flattens on a wide grid.

The results at code 64 and 0.3 V on netlist/dlsar_comparator.spice at tt and 27 C are given
below. They were made by ``taskset -c 4-7 tarn-sizer benches`` on the working tree after commit
fca7bfa, four ngspice runs at a time. ``test_transient_noise_against_the_noise_analysis`` runs
the same decks and seeds.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - result
   * - balance of a first decision, noise off
     - 1.586 mV
   * - balance of a second decision, noise off
     - -1.180 mV
   * - high decisions of 12 at -3 to +3 sigma
     - 0, 2, 1, 7, 10, 11, 12
   * - fitted centre
     - 1.520 mV
   * - noise of one decision, 90 % interval
     - 0.937 mV, 0.711 to 1.279 mV
   * - against the sizer's 716.9 uV
     - 1.31, 0.99 to 1.78
   * - cost
     - 84 runs in 48.2 CPU s, and 8.3 CPU s for the two balances

The interval is 1.8 times as high at its top as at its bottom, so it tells a sigma from twice
that sigma, and it lies within the factor of two that the test holds. The test passes. The
fitted noise is larger than the sizer's figure because the second stage decides well before the
502 ps of the sizer's integration. An earlier fit took 24 decisions at each difference from one
long transient and gave 2.66 mV, 3.7 times the sizer's figure. Its decisions were not
independent: each balance moved with the decision before, as the table above shows.

The noise of one decision is bounded by the pair's transconductance and the time the comparator
integrates before it commits. The input-referred density of the pair and tail at the decision
point is 5.2e-16 V2/Hz at 5.94 uA (the 717 uV of Section 6.2 over 502 ps), and an average of
white noise over a window T has a variance of that density over 2T. At the 0.35 ns of the
comparator_delay row the noise is therefore at least 0.86 mV, and 0.2 mV would take a window of
6.5 ns or a tail 18 times larger, near 110 uA, against the 16 uW that the plan gives the
comparator. A revision worked out on the schematic (cascoded trim, a completion output and
clamps that hold the decision) gave 0.95 to 1.16 mV on the one-transient fit and is described,
with the three reviews that stopped it, in Section 8 of the design review. In 40 mismatch samples
at tt and 27 C, the whole bench on the schematic left 5 samples within 0.47 mV with the drawn
cell and 8 with the fourth form of that revision, the others up to out of range. A majority of
five decisions does not take out the noise and memory that the one-transient fit put at 1 to
2.7 mV.

The decision time and the cycle energy were also run on schematics with the changes below, at
tt and 27 C, ss and -40 C, ff and -40 C and ss and 85 C, in that order. None meets 0.35 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - decision time (ns)
     - cycle energy (fJ)
   * - none (drawn cell)
     - 0.64, 0.70, 0.49, 0.81
     - 42, 38, 76, 34
   * - second-stage tail 0.8 um, with the cascoded trim of the design review, Section 8
     - 0.61, 0.70, 0.46, 0.75
     - 47, 41, 82, 38
   * - delay gates twice as wide, on the second version in the design review, Section 8
     - 0.72, 0.82, not run, 0.88
     - 44, 40, not run, 37
   * - second-stage inputs 3 um, on the second version in the design review, Section 8
     - 0.76, 0.88, not run, 0.94
     - 39, 34, not run, 31
   * - third version in the design review, Section 8
     - 0.67, 0.76, 0.51, 0.83
     - 34, 31, 50, 27

7 Run time
==========

``make benchmark`` built all 27 tables into a scratch folder on the 8-core machine. The 135 sweeps
kept 6.7 cores busy on average; reading the sweeps and writing the tables runs one process a
table. The earlier build of the 18 low-voltage tables took 455.9 s of CPU and 67.0 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - value
     - note
   * - ngspice CPU time
     - 755.5 s
     - sum over the 135 decks
   * - wall time
     - 112.1 s
     - sweeps, reading and writing of the tables

The comparator bench ran about 97 CPU s a run on the cell extracted with resistance and
capacitance, 129 runs in CI, which alone passed the 90 CPU minutes that the plan allows all
benches. As the plan provides, the comparator is now extracted with capacitance only, and the
difference was run once at two corners. The table below gives single nominal bench runs on the
two netlists of the same layout, four runs side by side on the 8-core machine while a CI run of
another commit used the other cores.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt 27 C, rc
     - tt 27 C, c
     - ss -40 C, rc
     - ss -40 C, c
   * - CPU time of the run
     - 140.7 s
     - 27.0 s
     - 141.0 s
     - 28.2 s
   * - decision time
     - 1.315 ns
     - 1.298 ns
     - 1.479 ns
     - 1.471 ns
   * - cycle energy
     - 65.39 fJ
     - 65.70 fJ
     - 57.18 fJ
     - 57.61 fJ
   * - code found
     - 68
     - 68
     - 66
     - 66

The decision time moves by 1.3 % and the energy by 0.8 % at most. The residual offset is left out
of the table, because with the noise source on it moves by a bisection step between any two runs.
The other two cells keep their resistance. In the CI run of commit 1bbf3e7 the benches took 5268
CPU s together (prediction 149 s, hold 1747 s, comparator 3372 s), 87.8 CPU minutes against the
plan's 90.


``.ci/run`` prints the CPU and wall time of each of its stages and of each signoff bench, the
latter read from the bench's run folders (``tarn-sizer budget``). The benches were made cheaper
without dropping a corner, temperature, sample, level or row. The hold bench runs each case as
two transients, the phase and the opening of the switch on the 50 ps step up to 1 ns into the
hold, then the whole window again on a step of up to 1 ns for the droop, a slow leak; at ff and
85 C on the extracted cells the droop moved from 0.01233 to 0.01225 LSB (S0) and from 0.00681 to
0.00676 LSB (S1) in single runs, while a 1 ns step over the whole run moved the settling of S1
from 4.85 to 4.21 ns and was not taken. The comparator bench leaves each search bit once a
majority is in and finds each level's balance from its neighbour's (Section 6.3), and the table
sweeps write every saved vector with one ``wrdata`` (the 27 tables are equal to those of the
earlier deck, frame by frame). The table below gives two clean-clone runs of ``.ci/run`` with an
empty HOME, one held to two cores by ``taskset -c 0,1`` and one on all eight. The figures before
come from clean-clone runs of commit 513223e (stages timed from the log, two cores) and from the
CI run of commit 1bbf3e7 (benches, eight cores).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - stage
     - before, 2 cores
     - fca7bfa, 2 cores
     - before, 8 cores
     - fca7bfa, 8 cores
   * - venv
     - 33 s
     - 29.8 s
     -
     - 25.6 s
   * - tables (CPU)
     - 343 s
     - 278.5 s (545 s)
     -
     - 77.6 s (552 s)
   * - size, netlists, layout
     - 38 s
     - 33.6 s
     -
     - 26.8 s
   * - tests (CPU)
     - 316 s
     - 174.9 s (200 s)
     -
     - 140.2 s (187 s)
   * - signoff (CPU)
     - about 2000 s
     - 1243.1 s (2463 s)
     -
     - 321.3 s (2503 s)
   * - prediction bench, 9 runs (CPU)
     -
     - 159.5 s (238 s)
     - (149 s)
     - 97.5 s (269 s)
   * - hold bench, 9 runs (CPU)
     -
     - 199.7 s (361 s)
     - (1747 s)
     - 68.0 s (418 s)
   * - comparator bench, 129 runs (CPU)
     -
     - 920.2 s (1624 s)
     - (3372 s)
     - 240.3 s (1573 s)
   * - whole run (CPU)
     - 2736 s (5204 s)
     - 1760 s (3270 s)
     - 1205 s (6319 s)
     - 591 s (3295 s)

Both runs of fca7bfa gave the same value for every row and run (values.csv compared whole), the
verdict SIGNOFF OPEN and the same rows met and pending as before. A bench figure moved only where
the search of a noisy comparator moved (Section 6.3). On two cores signoff is 71 % of the wall
time, and the comparator's 120 mismatch runs, about 11 CPU s each, are most of it.

8 Subtraction loop
==================

``tarn-sizer size`` designs the loop of the active subtraction in the search model (model note)
and writes it to [loop] of design/sizing.toml, with its figures in [prediction.loop], every
candidate it weighed in [candidate.loop] and its pick in [choice.loop]. The lines and candidates
are set in [loop] of design/dlsar.toml. A design must hold, at every corner and temperature with
that corner's discharge fraction and the comparator bench's offset curve, a slowest conversion
within 800 ns at ss with no overrun (over a ramp of 16 points a code, the sine and the slowest
inputs of the conversion deck), ENOB of 7.3 b or more, |DNL| within 0.6 LSB and |INL| within 0.8
LSB (ramp of 64 points a code, because at 16 the counts of a noisy comparator alone move the DNL
by about 0.2 LSB), the same over the 40-seed Monte Carlo of the capacitor ratios at tt and 27 C,
and 40 uW of analog power at tt and 27 C.

The fraction a pulse follows eq. 15, 0.5 dt^2 / (tau1 tau2), with tau1 = R_S2 Cin and tau2 = R_S6
Cix. R_S6 is read off the tables for a 1 um by 0.13 um sg13_lv_nmos with its gate at the supply,
and R_S2, which is not drawn yet, for the drawn S1 with its boosted gate, each with 50 mV across at
0.3 V. A candidate names its fraction at tt and 27 C; the on-time that gives it is held, and the
fraction at every other corner follows from the resistances, from 0.59 times the typical fraction
at ss and 85 C to 1.77 times at ff and -40 C. The array is taken ideal, because the extracted
array's own error (``tarn:miss:cin_crb_charge``) is no line of the loop; the switch steps and
droop are the hold bench's. The comparator's noise and memory are requirements that the design
sets, tried loosest first, and the memory is taken with the sign that eases a flip, as the bench
measures it. Within one requirement the candidates that hold every line at the slowest, typical
and fastest fraction are checked in full, ordered by the dynamic energy a decision that the power
line leaves and then by the slowest conversion, and the first that holds everywhere is taken. Each
step's time-out is 1.5 times the most loop cycles the step took at the slowest fraction. The power
line counts the comparator's 8.95 uA over the whole period, its dynamic energy for each decision
of the worst conversion at tt and 27 C, and 20 uW for the delay lines and S6 driver, the switch
gate drive, the capacitor charge and the margin of the plan's Section 7.

The chosen loop is given below beside the allocation that the plan withdrew.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - figure
     - designed
     - withdrawn allocation
   * - loop cycle
     - 1.4 ns
     - 0.7 ns
   * - comparator decision, the cycle less 0.5 ns
     - 0.9 ns
     - 0.35 ns
   * - S6, on-time at tt and 27 C
     - 1 um by 0.13 um, 0.113 ns
     -
   * - fraction a pulse at tt and 27 C
     - 0.01 (0.0059 to 0.0177 over the corners)
     - 0.0035 in the plan's estimate
   * - acceleration
     - four times after 80 loop cycles, every step
     - four times after 40 pulses in the plan's estimate
   * - time-outs, steps 1 to 8
     - 260, 246, 273, 212, 194, 182, 165, 170 cycles
     -
   * - comparator noise a decision
     - 0.72 mV
     - 1.0 mV starting point
   * - comparator memory
     - 0.12 mV
     - 0.12 mV
   * - comparator dynamic energy a decision
     - 34.0 fJ
     - 40 fJ a 0.7 ns cycle, bias included
   * - comparator static current
     - 8.95 uA
     - 8.95 uA

The model figures of the chosen loop at every corner are given below; the slowest input is the
one of the longest conversion.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - corner
     - slowest conversion
     - its input
     - ENOB
     - DNL
     - INL
   * - tt -40 C
     - 540.6 ns
     - 0.693 V
     - 7.61 b
     - -0.53 LSB
     - 0.60 LSB
   * - tt 27 C
     - 656.8 ns
     - 0.683 V
     - 7.65 b
     - 0.42 LSB
     - 0.60 LSB
   * - tt 85 C
     - 733.8 ns
     - 0.772 V
     - 7.63 b
     - -0.56 LSB
     - 0.58 LSB
   * - ff -40 C
     - 533.6 ns
     - 1.060 V
     - 7.55 b
     - -0.42 LSB
     - 0.70 LSB
   * - ff 27 C
     - 599.4 ns
     - 0.796 V
     - 7.61 b
     - 0.42 LSB
     - 0.56 LSB
   * - ff 85 C
     - 714.2 ns
     - 1.024 V
     - 7.62 b
     - -0.55 LSB
     - 0.62 LSB
   * - ss -40 C
     - 599.4 ns
     - 0.696 V
     - 7.67 b
     - 0.44 LSB
     - 0.56 LSB
   * - ss 27 C
     - 682.0 ns
     - 0.941 V
     - 7.63 b
     - -0.48 LSB
     - 0.57 LSB
   * - ss 85 C
     - 754.8 ns
     - 0.995 V
     - 7.62 b
     - 0.50 LSB
     - 0.54 LSB

The Monte Carlo at tt and 27 C gives |DNL| 0.596 and |INL| 0.738 LSB at worst, with no overrun.
At tt and 27 C the worst conversion takes 272 decisions, so the power lines are 10.74 uW of
static current, 9.26 uW of decisions at 34.0 fJ each, and 20 uW of the other lines, 40 uW in all.
The candidates of 1.0 mV of noise held every line at the screening corners but not in full, most
of them on DNL in the Monte Carlo; with 0.72 mV and a memory allowance of 0.5 mV none held. The
step took 70 s of wall time on six cores (``taskset -c 2-7 tarn-sizer size``), most of it in the
156 candidates it weighed.

The loop sets two new rows of the comparator bench, each read at every corner and temperature from
84 independent first decisions and two balances without noise at the code that the search finds:
comparator_noise at 0.72 mV and comparator_memory at 0.12 mV. The rows comparator_delay (0.35 ns)
and comparator_energy (40 fJ a 0.7 ns cycle) keep their limits, because a limit is never eased; the
loop needs a decision within 0.9 ns and 34.0 fJ of dynamic energy a decision, and both rows stay
pending against their tighter limits. The loop_cycle and last_step rows come with the delay line
and the S6 driver.

With the S6 driver cut to a quarter of its width, its gate edge is taken four times slower (the
nominal edge a fifth of the on-time, S6 conducting above 0.45 V), so S6 gets 0.40 of its on-time
and 0.16 of its fraction, and the 0.5 ns of the loop outside the comparator grows to 2.0 ns, a
2.9 ns cycle. At ss the model then overruns the designed time-outs in 285 (-40 C), 1249 (27 C)
and 2420 (85 C) of the 5124 conversions, and its longest conversions reach 1824 to 2448 ns, so the
fault shows as an overrun past 900 ns through the completion events, not as a wrong code. The
driver is not drawn, so the edge is an assumption of [loop] in design/dlsar.toml.

With the extracted array in place of the ideal one, the chosen loop overruns in 43 of the 17412
conversions of a 64-point ramp, the sine and the slowest inputs at tt and 27 C, through the
charge that Cin lacks against Crb (model note, Section 5).

The model's stops were held once against a transistor-level subtraction with the noise on
(``python -m tarn_sizer.benches.stops --reset-ns 0.8 --cycle-ns 2.4 --work build/stops/cycle_2.4``
on the working tree of commit 27977d8, 100 seeds, 2121 CPU s, 6 min 25 s on six cores). The deck
takes the extracted capacitor array, switch and comparator at tt and 27 C, trim code 68, step 5
of a conversion (Vr = 37.5 mV, Vi/Vr = 1.02) and an S6 of 1 um by 0.13 um whose gate a bench
source drives to the supply for 0.2 ns each loop cycle until the comparator says stop; S0 and S1
stand in for S2, as in the prediction bench. At the comparator bench's 0.4 ns reset the extracted
comparator repeats its last decision for inputs up to 20 mV and the loop never stops; it follows
its input from a 0.6 ns reset, so the run takes a 0.8 ns reset and a 2.4 ns cycle
(``tarn:miss:comparator_reset``). The passive subtraction ends 8.4 mV above eq. 11, as in the
prediction bench (``tarn:miss:passive_window``), and each pulse takes 0.079 to 0.082 of
Vcin + Vcrb, where eq. 15 gives 0.031 for the same 0.2 ns (``tarn:miss:discharge_fraction``). The
model is therefore started from the run's mean state after the passive subtraction (21.44 and
8.23 mV) with the run's fraction, the extracted array and the comparator bench's noise, memory and
offset curve, over 4000 draws. The two are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - transistor run, 100 seeds
     - model, 4000 draws
   * - Vcrb at the stop, mean
     - -0.257 mV
     - -0.579 mV
   * - Vcrb at the stop, standard deviation
     - 0.658 mV
     - 0.677 mV
   * - pulses, mean and standard deviation
     - 4.80, 0.55
     - 5.20, 0.64
   * - noise off, stop and pulses
     - -0.515 mV, 5
     - -0.369 mV, 5

At a fraction of 0.08 each pulse moves Crb by 1.2 to 1.5 mV, so the stops fall on four levels, one
for each pulse count, and the spread is set by where the noise lets the comparator stop among
them. ``test_transistor_stops_against_the_model`` holds the two spreads within a ratio of 1.5 and
the means within three standard errors of the run plus a quarter of the model's spread (0.32 mV
apart against 0.37 mV). Twice the noise in the model moves its spread to 1.12 mV and fails the
test, and a swapped sign of its mean fails it too. Half the noise gives a spread of 0.43 mV, 1.54
times smaller, only just past the ratio, and a mean 0.35 mV from the run's against a 0.30 mV
allowance, so the test tells half the noise by a small margin on either figure.
