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
cgg is PSP's intrinsic gate capacitance of the operating point, without the overlap (cgsol, cgdol
and the gate-bulk overlap): by AC at tt and 27 C a 1 um by 0.13 um sg13_lv_nmos has 1.92 fF of
gate against a cgg of 0.64 fF. The booster's gate level takes the thick-oxide switch's overlap
from design/dlsar.toml (Section 4); every other figure that reads a gate capacitance off the
tables is low (``tarn:miss:table_gate_capacitance``).

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - axis
     - points
     - note
   * - L
     - 0.13, 0.15, 0.17, 0.2, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0,
       16.0 um
     - 18 points, up to the comparator's 16 um bias setter; sg13_hv_nmos 0.45, 0.5, 0.6, 0.75,
       1.0, 1.5, 2.0 um, from its least drawn length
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
form a latch and their bottom plates never overlap. The gates of switch and dummies still overlap
at each phase edge, and at each edge the pass devices' drains are forward-biased against their
wells (``tarn:miss:booster_forward_bias``). A booster is ground-referenced, because a bootstrap
capacitor on one of S1's floating nodes would draw the gate charge from Cra and Crb.

The gate level follows from charge. The top plate, charged to VDD with the bottom plate low, is
lifted by VDD and joined to the gate, so that::

    Cb (V - VDD) + Ct (V - VDD) + Cp V + Q(V) = Cb VDD

with Ct the top plate's capacitance to fixed nodes, Cp the gate's beyond the switch fingers, and
Q(V) the charge that the fingers take as the gate rises from ground to V with their channel where
the switch's settling ends: Vr/2 for S1, the middle of the input range for S0. Q is the integral
of the tables' cgg over that swing, and 0.884 fF a micron of gate width times V for the overlap
that the tables' cgg leaves out (PSP's cgsol and cgdol and the gate-bulk overlap; one 2 um finger
at tt and 27 C gives 4.83 fF by AC against a cgg of 3.07 fF). The parasitics in [boost] of
design/dlsar.toml are read off the drawn S1 booster: 2.57 fF of devices and 2.46 fF of wiring on
the top plate, and 2.94 fF of devices and 1.93 fF of wiring on the gate. The devices come from AC
runs of the schematic dlsar_switch at tt and 27 C with half A boosted to the sizer's level there,
which ``test_booster_device_capacitance_of_the_drawn_s1`` and
``test_overlap_that_the_tables_leave_out`` hold within 5 %; the wiring is the sum of the C elements
that Magic extracts on each net to every net but the capacitor's other plate and the gate, which
the prediction bench reports at every corner (booster_top_wiring_ff and booster_gate_wiring_ff).
For each finger count the sizer takes the least booster capacitor that settles with the gate 50 mV
below that level at 1.14 V. The step on opening counts half of the channel charge moved by the fast
fall of the gate as the bottom plate drops, and, where the far side is a stiff input (S0), only
the part below threshold of the slow fall after it; the dummies take their whole channel charge.
Every node of the rendered dlsar_switch is then checked against the oxide of each device on it:
no thin-oxide device may see more than 1.2 V between two terminals. The low-voltage NMOS on the
booster fails that check (2.30 V between vin and the gate of S0), and ``tarn-sizer size`` would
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
     - 3 fingers, booster 15.7 um
     - 0.013 LSB
     - 0.44 LSB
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
     - 2 fingers, booster 4.3 um
     - 0.0068 LSB
     - 0.012 LSB
     - nothing

No candidate of S0 meets all three, and the drawn one is the thick-oxide switch, the only one that
meets settling and droop; its step stands on signoff/pending as ``tarn:miss:injection_s0``. S0's
dummy is drawn at 0.45 of the switch width, because the stiff input takes back part of the channel
charge and half-width dummies left 0.35 to 0.43 LSB at 0 V held (hold bench on the schematic).

``tarn-sizer benches`` runs the hold bench's four cases on the schematic with the drawn boosters
and the wiring of [boost] added from the top plates and gates to ground, at ss and -40 C with
cap_wcs at 1.14 V and 1.2 V and at ff and 85 C with cap_bcs (``taskset -c 0,1 tarn-sizer
benches`` on the working tree after commit 3bbb264). The signoff run of the same bench on the
Magic-extracted cells of that working tree gave the last column at 1.2 V, and ``signoff sim
signoff/dlsar.toml hold --corner ss --at vdd=1.14`` on it gave it at 1.14 V. The step is given
with the node held at the low end of its range, at ss and -40 C.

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
     - 25.3 ns
     - 23.2 ns
     - 80 ns
   * - S0 settling, ss -40 C, 1.2 V
     - 11.5 ns
     - 11.2 ns
     - 10.9 ns
     - 80 ns
   * - S1 settling, ss -40 C, 1.14 V
     - 7.87 ns
     - 11.57 ns
     - 7.49 ns
     - 12.5 ns
   * - S1 settling, ss -40 C, 1.2 V
     - 6.01 ns
     - 8.10 ns
     - 5.94 ns
     - 12.5 ns
   * - S0 droop, ff 85 C
     - 0.0131 LSB
     - 0.0130 LSB
     - 0.0128 LSB
     - 0.05 LSB
   * - S1 droop, ff 85 C
     - 0.0068 LSB
     - 0.0072 LSB
     - 0.0068 LSB
     - 0.05 LSB
   * - S0 step, 0 V held
     - 0.183 LSB
     - 0.092 LSB
     - 0.235 LSB
     - 0.1 LSB
   * - S1 step, 0 V held
     - -0.012 LSB
     - -0.019 LSB
     - -0.053 LSB
     - 0.1 LSB

The schematic with the wiring loads settles S1 slower than the extracted cell: on the schematic
alone at ss and -40 C the boosted gate reaches 1.758 V and the halving takes 5.78 ns, with the
loads 1.658 V and 7.99 ns (single runs of the halving_edge deck), and the extracted cell 1.770 V
and 5.91 ns. Loads to ground stand in for the wiring only roughly; part of the extracted wiring
couples the top plate to its bottom plate and to nodes that move with the boost.

Over all nine corners and temperatures of the signoff run, the longest settling is 17.3 ns (S0)
and 9.75 ns (S1), both at ss and 85 C, and at 1.14 V 30.4 ns and 12.21 ns at ss and 85 C. The
sizer sizes at ss and -40 C only, and at ss, 85 C and 1.14 V the drawn S1 settles in 12.21 ns of
its 12.5 ns; the specification's rows hold it at 1.2 V. The largest droop is 0.0128 LSB (S0) and
0.0068 LSB (S1) at ff and 85 C. ``test_switch_sizing.py`` holds every predicted settling, droop
and step at the low end within a factor of two of the schematic bench. The step at the high end
of S0's range and at ff and 85 C misses its bench by more than that (``tarn:miss:injection_model``).
The bench also reports what a far side that moves after the switch has opened couples onto the
held node: 0.11 to 0.14 LSB on Cin for a 1.2 V swing of vin, and 0.29 to 0.37 LSB on Cra when Crb
is emptied from 0.6 V (``tarn:miss:hold_feedthrough_s0``, ``tarn:miss:cra_crb_coupling``).

4.1 Halving against the extracted cells
---------------------------------------

The prediction bench times the halving that the sizer predicts in [prediction.halving]: Cra at
1.2 V shared into the empty Crb through the extracted dlsar_switch and dlsar_capacitors, phi1 and
phi1_b from two kit sg13g2_inv_2 in series, 2 fF on vcin and vrbt for the comparator's gates,
from phi1 rising through half the supply until vrbt stays within 0.25 LSB of its final value. The
table below gives the signoff run of the working tree after commit 3bbb264, which the
halving_time_prediction row holds within 15 %. ``test_edge_halving_against_the_hold_bench_on_the_schematic``
holds the bench within 5 % of the hold bench's halving from an ideal phase edge on the schematic
(the extracted runs gave 6.68 against 6.74 ns at tt and 27 C).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - predicted
     - extracted
     - error
     - gate, predicted
     - gate, extracted
   * - tt -40 C
     - 4.934 ns
     - 4.973 ns
     - 0.8 %
     - 1.690 V
     - 1.711 V
   * - tt 27 C
     - 6.525 ns
     - 6.682 ns
     - 2.4 %
     - 1.687 V
     - 1.702 V
   * - tt 85 C
     - 7.946 ns
     - 8.286 ns
     - 4.1 %
     - 1.683 V
     - 1.692 V
   * - ff -40 C
     - 4.117 ns
     - 4.268 ns
     - 3.5 %
     - 1.636 V
     - 1.640 V
   * - ff 27 C
     - 5.437 ns
     - 5.782 ns
     - 6.0 %
     - 1.633 V
     - 1.630 V
   * - ff 85 C
     - 6.629 ns
     - 7.200 ns
     - 7.9 %
     - 1.629 V
     - 1.619 V
   * - ss -40 C
     - 6.007 ns
     - 5.912 ns
     - 1.6 %
     - 1.737 V
     - 1.770 V
   * - ss -40 C, 1.14 V
     - 7.873 ns
     - 7.504 ns
     - 4.9 %
     - 1.657 V
     - 1.691 V
   * - ss 27 C
     - 7.928 ns
     - 7.892 ns
     - 0.5 %
     - 1.734 V
     - 1.762 V
   * - ss 85 C
     - 9.619 ns
     - 9.729 ns
     - 1.1 %
     - 1.731 V
     - 1.753 V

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
     - offset trim code, a high bit moves out towards high; not monotonic across the carry from
       code 63 to 64 (Section 6.1)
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

The trim is not monotonic across its major carry. On the extracted cell code 64 balances above
code 63, the wrong way, at tt, ff and ss, at -40, 27 and 85 C, and at 0, 0.3 and 0.6 V. The search
of the nominal cell ends next to that carry (code 68 at tt and 27 C, the loop bench's code of
Section 9.4), so an offset that lands there is left off by the carry's error after the successive
approximation, and no later bit takes it back.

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
     - 2.47 / 2.02 / 2.54 %
     - 1.20
     - 0.589 mV
     - 10.0 uA
     - 31.7 um2
     - residual
   * - well
     - 7.11 / 7.01 / 6.29 %
     - 1.09
     - 1.38 mV
     - 9.11 uA
     - 400 um2 (assumed DAC)
     - residual

No candidate meets the 0.47 mV residual, so the sizer draws the current trim, which drifts least,
and records that choice and its reason. Its drift comes from the tail source, which loses its
headroom as the pair's source rises above 1 V at a 0.6 V input. The static current of the well
trim assumes a 1 uA voltage DAC and its area a 400 um2 one, both given in design/dlsar.toml, since
no such DAC is drawn. A code carried from -40 C to 85 C gives 1.20 times its correction, so the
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
     - 1.45 uA
     - setter read at its drawn 16 um
   * - tail current
     - 6.66 uA
     - at a 0.3 V input
   * - pair gm
     - 72.0 uS
     - at a 0.3 V input
   * - pair gate capacitance
     - 0.92 fF
     - budget 5 fF; the load of the replica on Cra
   * - offset sigma before trim
     - 4.32 mV
     - pair and first-stage latch only
   * - trim step and range
     - 0.301 mV, +-19.1 mV
     - 7 bits, unit 0.21 um
   * - static current
     - 10.0 uA
     - setter, tail, trim taps and trim units
   * - input-referred noise
     - 725 uV
     - .noise weighted over a 449 ps integration
   * - trnoise source
     - 1.80 mV at 73 ps
     - for the benches

The noise figure is the .noise density of the pair and its tail at the decision point (first-stage
outputs at 0.15 V), from 1 MHz, below which noise moves the offset between searches, weighted by
the window of the first stage's integration. The benches take it as a trrandom source on inp,
held for 73 ps at a time, because trnoise does not repeat from run to run and trrandom draws
from the run's seed. The source is checked against independent decisions with it on, as given in
Section 6.4.

The trim step of the sizer is compared with the bench in ``test_trim_step_against_the_sizer``,
from the balance points at codes 56 and 72 at 0.3 V, tt and 27 C. The same two balances on the
schematic of the working tree after commit b767b30 gave 0.354 mV a code against the predicted
0.301 mV, and 0.359 mV with the 0.215 um unit drawn before.

The setter, 0.15 um by 16 um, is read off the tables at its drawn length. The prediction bench
holds the bias, tail and static current and the pair gm of the table above against one operating
point of the extracted comparator at tt and 27 C, inputs at 0.3 V, enable and en_b high and code
64; the tail is the sum of the eight pair fingers. The signoff run of the working tree after commit
b767b30 gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - predicted
     - extracted cell
     - error
   * - bias current
     - 1.451 uA
     - 1.416 uA
     - 2.4 %
   * - tail current
     - 6.659 uA
     - 7.102 uA
     - 6.2 %
   * - static current
     - 10.00 uA
     - 10.91 uA
     - 8.4 %
   * - pair gm, one side
     - 71.96 uS
     - 75.57 uS
     - 4.8 %

The tail source mirrors the bias with its own error in the same direction, and the static current
adds the trim taps and units, which the sizer reads at the same bias.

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
and 1, 2 and 3 times the sizer's noise figure (Section 6.2) on either side of it. Each difference is run at 12 seeds,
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
   * - against the sizer's 716.9 uV of that commit
     - 1.31, 0.99 to 1.78
   * - cost
     - 84 runs in 48.2 CPU s, and 8.3 CPU s for the two balances

The interval is 1.8 times as high at its top as at its bottom, so it tells a sigma from twice
that sigma, and it lies within the factor of two that the test holds. The test passes. The
fitted noise is larger than the sizer's figure because the second stage decides well before the
502 ps of the sizer's integration at that commit (449 ps now). An earlier fit took 24 decisions at each difference from one
long transient and gave 2.66 mV, 3.7 times the sizer's figure. Its decisions were not
independent: each balance moved with the decision before, as the table above shows.

The noise of one decision is bounded by the pair's transconductance and the time the comparator
integrates before it commits. The input-referred density of the pair and tail at the decision
point is 4.7e-16 V2/Hz at 6.66 uA (the 725 uV of Section 6.2 over 449 ps), and an average of
white noise over a window T has a variance of that density over 2T. At the 0.35 ns of the
comparator_delay row the noise is therefore at least 0.82 mV, and 0.2 mV would take a window of
5.9 ns or a tail 17 times larger, near 112 uA, against the 16 uW that the plan gives the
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
The thin-oxide length axis was extended from 2 um to 16 um after these runs. One build of all 27
tables with it (``taskset -c 0,1 tarn-sizer tables`` beside a signoff run on six other cores) took
745.0 s of ngspice CPU and 440.9 s of wall time; the build before the extension, at the start of
the same session on six cores alone, took 497.3 s and 103.2 s.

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

The clean-clone run of commit 9c1e3b9 on two cores (``taskset -c 0,1``, empty HOME) took 3235 s
in all: tables 362 s (712 CPU s, with the length axis reaching 16 um), size 173 s, tests 219 s
and signoff 2431 s (4831 CPU s). Of the benches, prediction took 389, hold 495, comparator 2178
and loop 1419 CPU s. The loop bench took 969 CPU s in the CI run of commit 97f5023; since the
boosters were redrawn (Section 4) one corner takes 160 CPU s at tt and 27 C, where it took 100 to
125 CPU s. The cause was not traced.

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

The fraction a pulse follows the settled law of Section 9.2, (1 - exp(-dt / tau2)) / 3 on equal
plates, with tau2 = R_S6 Cix. R_S6 is read off the tables for a 1 um by 0.13 um sg13_lv_nmos with
its gate at the supply, with 50 mV across at 0.3 V; R_S2 (the drawn S1 with its boosted gate, as S2
is not drawn yet) sets only how fast the plates share the step and is recorded beside it. A
candidate names its fraction at tt and 27 C; the on-time that gives it is held, and the fraction at
every other corner follows from R_S6, from 0.85 times the typical fraction at ss and 85 C to 1.13
times at ff and -40 C. The first form of the design took eq. 15 instead, which spreads the fraction
from 0.59 to 1.77 times over the corners; the stops bench below showed that eq. 15 falls 2.6 times
short of a transistor-level pulse, and the design was rerun on the settled law after commit 0ab9b25,
with the same pick and new time-outs. The array is taken ideal, because the extracted array's own
error (``tarn:miss:cin_crb_charge``) is no line of the loop; the switch steps and droop are the hold
bench's. The comparator's noise and memory are requirements that the design sets, tried loosest
first, and the memory is taken with the sign that eases a flip, as the bench measures it. Within one
requirement the candidates that hold every line at the slowest, typical and fastest fraction are
checked in full, ordered by the dynamic energy a decision that the power line leaves and then by the
slowest conversion, and the first that holds everywhere is taken. Each step's time-out is 1.5 times
the most loop cycles the step took at the slowest fraction. The power line counts the comparator's
10.0 uA over the whole period, its dynamic energy for each decision of the worst conversion at tt
and 27 C, and 20 uW for the delay lines and S6 driver, the switch gate drive, the capacitor charge
and the margin of the plan's Section 7.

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
     - 1 um by 0.13 um, 0.0223 ns (the drawn S6 of Section 9 is sized for the drawn loop)
     -
   * - fraction a pulse at tt and 27 C
     - 0.01 (0.0085 to 0.0113 over the corners)
     - 0.0035 in the plan's estimate
   * - acceleration
     - four times after 80 loop cycles, every step
     - four times after 40 pulses in the plan's estimate
   * - time-outs, steps 1 to 8
     - 209, 200, 188, 186, 185, 165, 149, 135 cycles
     -
   * - comparator noise a decision
     - 0.72 mV
     - 1.0 mV starting point
   * - comparator memory
     - 0.12 mV
     - 0.12 mV
   * - comparator dynamic energy a decision
     - 29.4 fJ
     - 40 fJ a 0.7 ns cycle, bias included
   * - comparator static current
     - 10.0 uA, the sizer's figure
     - 8.95 uA, the sizer's figure of the plan's revision

The model figures of the chosen loop at every corner are given below; the slowest input is the
one of the longest conversion. These conversion times, ENOB, DNL and INL, and the time-outs above,
are those of the designed loop (1.4 ns cycle, fraction 0.01 at tt and 27 C), which the drawn cells
do not reach: the drawn loop's cycle is 2.47 to 4.23 ns (loop_cycle, Section 9.4), and its S6
takes less than 0.01 a pulse (Section 9.2).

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
     - 607.8 ns
     - 0.789 V
     - 7.64 b
     - 0.44 LSB
     - 0.55 LSB
   * - tt 27 C
     - 656.8 ns
     - 0.683 V
     - 7.65 b
     - 0.42 LSB
     - 0.60 LSB
   * - tt 85 C
     - 658.2 ns
     - 0.696 V
     - 7.62 b
     - 0.47 LSB
     - 0.50 LSB
   * - ff -40 C
     - 609.2 ns
     - 0.321 V
     - 7.62 b
     - 0.52 LSB
     - 0.56 LSB
   * - ff 27 C
     - 687.6 ns
     - 0.790 V
     - 7.64 b
     - 0.39 LSB
     - 0.49 LSB
   * - ff 85 C
     - 647.0 ns
     - 0.684 V
     - 7.69 b
     - -0.58 LSB
     - 0.59 LSB
   * - ss -40 C
     - 621.8 ns
     - 0.947 V
     - 7.63 b
     - -0.45 LSB
     - 0.50 LSB
   * - ss 27 C
     - 661.0 ns
     - 0.715 V
     - 7.62 b
     - 0.48 LSB
     - 0.52 LSB
   * - ss 85 C
     - 682.0 ns
     - 0.715 V
     - 7.61 b
     - -0.45 LSB
     - 0.54 LSB

The Monte Carlo at tt and 27 C gives |DNL| 0.596 and |INL| 0.738 LSB at worst, with no overrun.
At tt and 27 C the worst conversion takes 272 decisions, so the power lines are 12.0 uW of
static current, 8.0 uW of decisions at 29.4 fJ each, and 20 uW of the other lines, 40 uW in all.
The candidates of 1.0 mV of noise held every line at the screening corners but not in full, most
of them on DNL in the Monte Carlo; with 0.72 mV and a memory allowance of 0.5 mV none held. The
step took 77 s of wall time on four cores (``taskset -c 4-7 tarn-sizer size`` after commit
0ab9b25), most of it in the 156 candidates it weighed.

The loop sets two new rows of the comparator bench, each read at every corner and temperature from
84 independent first decisions and two balances without noise at the code that the search finds:
comparator_noise at 0.72 mV and comparator_memory at 0.12 mV. The rows comparator_delay (0.35 ns)
and comparator_energy (40 fJ a 0.7 ns cycle) keep their limits, because a limit is never eased; the
loop needs a decision within 0.9 ns and 29.4 fJ of dynamic energy a decision, and both rows stay
pending against their tighter limits. The loop_cycle and last_step rows come with the delay line
and the S6 driver (Section 9).

With the S6 driver cut to a quarter of its width, its gate edge is taken four times slower (the
nominal edge a fifth of the on-time, S6 conducting above 0.45 V), so S6 gets 0.40 of its on-time
and, by the settled law, 0.40 of its fraction, and the 0.5 ns of the loop outside the comparator
grows to 2.0 ns, a 2.9 ns cycle. At ss the model then overruns the designed time-outs in 10
(-40 C), 23 (27 C) and 67 (85 C) of the 5124 conversions, and its longest conversions reach 1401
to 1494 ns, so the fault shows as an overrun past 900 ns through the completion events, not as a
wrong code. The edge is still an assumption of [loop] in design/dlsar.toml; the fault on the
drawn driver is not built (``tarn:fault:driver_quarter``).

With the extracted array in place of the ideal one, the chosen loop overruns in 50 of the 17412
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
Vcin + Vcrb, where eq. 15 gives 0.031 for the same 0.2 ns and the settled law of Section 9.2
0.0796. The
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

9 Delay line and S6 driver
==========================

9.1 Circuits
------------

The comparator becomes the subtractor through two cells after "Versatile DAC-less successive
approximation ADC architecture for medium speed data acquisition", Sections 3.2.1 and 3.2.2. Both
are drawn from templates/dlsar_delay_line.spice.j2 and templates/dlsar_discharge_driver.spice.j2
with laygo2 on the project's row and track router (tarn_sizer/layout/logic.py), and both are clean
in signoff's DRC, LVS and extraction with wire resistance. Their ports are given below.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - port
     - direction
     - meaning
   * - phi1_late, phi2_late
     - in
     - delayed phases that start the comparator (delay line)
   * - vcom
     - in (delay line), out (driver)
     - gate of S6, high while S6 discharges Cix
   * - en_b
     - out (delay line), in (driver)
     - comparator reset, high while the comparator is held
   * - out, phi2, accelerate
     - in (driver)
     - comparator decision, phase two and the sequencer's acceleration
   * - vcix
     - inout (driver)
     - top plate of Cix
   * - avdd, avss
     - supply
     - 1.2 V and ground

One gate serves both phases of the delay line. Its node ce is pulled up through two series PMOS for
each phase (the second of phase two's on vcom) and down by the complementary NMOS network, and the
high-skewed inverter C drives en_b from ce. The series PMOS on the input of inverter C give the soft
start, which in the active subtraction is also the time the comparator is held in reset. S9a and
S9b join the input and output of inverter C while their phase is high, so en_b never reaches ground.

In the driver, inverter A drives vcom from out while phi2 is high. The paper's break closes S8a and
S8b at the start of phase two; here S8a takes en_b, so vcom falls one gate after the delay line has
started the comparator's reset, and a PMOS on en_b in series with inverter A keeps the two from
fighting. The first drawing took S8a on out, so S6 stayed on until the comparator's output had
recovered: in the loop bench on the extracted cells at tt and 27 C (``signoff sim`` on the working
tree before commit 0ab9b25) its on-time was 0.86 ns and the loop cycle 3.5 ns. With the break on
en_b the on-time is 0.28 ns and independent of the comparator's recovery. With accelerate high, S8b
opens and a PMOS on accelerate_b bypasses the one on en_b, so vcom falls only when out rises, and
S7a and S7b join S6. S7a's gate is vcom delayed by two inverters whose first pulls up only through
the long M0. A first form passed vcom to S7a's gate through M0 alone, which leaves the gate at the
PMOS threshold after vcom falls: in a run of the loop deck on the schematic at tt and 27 C, S7a then
went on discharging Cix after the stop and the last step at Vi/Vr = 1.02 was 3.3 LSB.

9.2 Discharge law
-----------------

Eqs. 13 to 15 of the paper's Section 4.3.2 give the charge that leaves Cin while S6 conducts. When
S6 opens, Cix has lost 1 - exp(-dt / tau2) of its voltage, with tau2 = R_S6 Cix, and Cin and Crb in
series go on sharing that deficit with Cix through S2 until the next decision. The step that the
comparator sees is therefore of first order in the on-time::

    fraction = (1 - exp(-dt / tau2)) Cix Cs / ((Cs + Cix) Cin),   Cs = Cin Crb / (Cin + Crb)

It is (1 - exp(-dt / tau2)) / 3 on equal plates, and R_S2 sets only how fast the plates share it.
This settled law (``discharge.fraction_settled``) gives 0.0796 for the stops bench's 0.2 ns pulse of
a 1 um S6 at tt and 27 C, where that run measured 0.079 to 0.082 and eq. 15 gives 0.031 (Section 8).
``test_settled_law_against_the_stops_bench`` holds it to the run, and the row
``tarn:miss:discharge_fraction`` was dropped. Eq. 13 integrated over the pulse
(``discharge.fraction``) is half of eq. 15 for short pulses, because eq. 15 multiplies the current
at the end of the pulse by the whole on-time. The sizer records all three at every corner in
[prediction.discharge].

The loop design of Section 8 now takes its corner fractions from the settled law, and the drawn S6
is sized by it for the drawn loop's on-time: at tt and 27 C the loop bench measures 0.28 ns with the
break closed and 0.96 ns with it open (on_ns and accelerated_on_ns of [loop_cells] in
design/dlsar.toml). S6 is sized at full gate drive: for the loop's fraction of 0.01 with its gate
at the supply for the whole 0.28 ns it needs 9.2 kOhm on 1 pF, drawn 0.3 um by 0.84 um. In the
drawn loop the driver's vcom edges take much of the on-time, so S6 takes a smaller fraction than
0.01 a pulse. The loop bench's 67 pulses at Vi/Vr = 1.33, tt and 27 C (Section 9.4), lie far above
the 43 that the settled subtraction gives at 0.01 with the loop's acceleration on the ideal array
(``discharge.subtraction``). The discharge_prediction row holds because its law takes the run's
on-time weighed by S6's conductance at each gate level, not on_ns at full drive. The longer pulse
of an open break alone raises the step by more than the loop's strength of four, so S7a and S7b
are drawn at the least width, 0.3 um.

9.3 Sizes
---------

The drawn sizes are given below, from [delay_line] and [discharge_driver] of design/sizing.toml.
All lengths are 0.13 um unless given. The cell areas are those of the CI run of commit 97f5023.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - device
     - size
   * - phase and acceleration inverters
     - NMOS 0.3 um, PMOS 0.6 um
   * - series PMOS of each phase
     - 0.3 um by 0.25 um
   * - pull-down NMOS of ce
     - 0.5 um
   * - inverter C
     - NMOS 0.3 um, PMOS 2.0 um
   * - S9a, S9b
     - 0.15 um by 2.0 um
   * - inverter A
     - NMOS 0.5 um; PMOS 2.0 um, three in series with the phase and break devices
   * - S8a, S8b
     - 2.0 um each
   * - S6
     - 0.3 um by 0.84 um
   * - S7a, S7b
     - 0.3 um by 0.84 um each
   * - M0 and the delay inverters
     - M0 0.3 um by 0.5 um; NMOS 0.3 um, PMOS 0.6 um
   * - dlsar_delay_line
     - 15 devices, 146.9 um2
   * - dlsar_discharge_driver
     - 19 devices, 193.2 um2

9.4 Loop bench
--------------

The loop bench (``tarn-sizer loop``, templates/decks/discharge_loop.sp.j2) runs one active
subtraction at step 1 (Vr = 0.6 V) for Vi/Vr of 1.33 and 1.02 through the extracted comparator,
delay line and S6 driver on the extracted capacitor array and switch, at every corner and
temperature. S0 and S1 stand in for S2, as in the prediction bench, and the passive share runs
first, from plates held by bench switches while the boosters toggle. The comparator takes trim code
68, the code that the comparator bench finds for the extracted cell at tt and 27 C, at every corner.
An XSPICE ripple counter of S6's pulses stands in for the sequencer: it raises accelerate at pulse
80, the loop design's threshold, and ends the run at step 1's time-out of 209 pulses, which is
reported as a time-out and gives no step. A run ends on a stop when vcom has stayed low for 8 ns in
phase two. The loop forms a ring whose operating point ngspice does not find at ff and ss at -40 C,
so every run starts from the reset state (en_b and out high, vcom low) with the other nodes at
ground, and the comparator's bias settles during the 150 ns of booster toggles. At tt and 27 C,
with the series PMOS at 0.5 um, a run so started and one from an operating point gave the same
pulse count, longest cycle and last step to four digits, energies 0.5 fJ apart and stops 0.014 mV
apart.

The bench reads the waveform and gives, over both ratios, the longest loop cycle from one rise of
vcom to the next (loop_cycle), the largest drop of Crb in the last pulse before the stop
(last_step), the soft start from phi2_late to the comparator's first enable, S6's on-time at half
the supply, the supply energy of one loop cycle of the comparator, delay line and driver with the
comparator's bias, and where Crb stands at the stop. discharge_prediction is the larger error of
the settled law's pulse count and time against the run, the law taking the run's soft start and
mean cycle, the loop design's threshold, S6's and S7's resistance from the tables at the mean drop
of the subtraction, and S6's on-time as the gate waveform weighed by S6's conductance at each gate
level. In the CI run of commit 97f5023 one corner took 100 to 125 CPU s for both runs, about 50
CPU s a subtraction window with the comparator, delay line and driver, and the bench 969 CPU s over
its nine runs; in that of 9c1e3b9 the bench took 1419 CPU s (Section 7).

The results of the CI run of commit 9c1e3b9 (``.ci/run`` on a clean clone, two cores, 3235 s), with
the boosters of Section 4, are given below, one line a corner; pulses are those of Vi/Vr = 1.33
and 1.02, and the stop is the larger distance of Crb from zero when the loop stopped.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - loop cycle
     - soft start
     - on-time
     - pulses
     - last step
     - stop
     - law error
     - energy
   * - tt -40 C
     - 3.08 ns
     - 0.93 ns
     - 0.282 ns
     - 52, 89
     - 0.51 LSB
     - 0.10 LSB
     - 9.0 %
     - 289 fJ
   * - tt 27 C
     - 3.27 ns
     - 1.01 ns
     - 0.283 ns
     - 67, 96
     - 0.41 LSB
     - 0.24 LSB
     - 10.5 %
     - 287 fJ
   * - tt 85 C
     - 3.46 ns
     - 1.07 ns
     - 0.286 ns
     - 80, 103
     - 1.76 LSB
     - 0.49 LSB
     - 12.7 %
     - 289 fJ
   * - ff -40 C
     - 2.47 ns
     - 0.78 ns
     - 0.224 ns
     - 51, 89
     - 0.53 LSB
     - 0.05 LSB
     - 10.1 %
     - 294 fJ
   * - ff 27 C
     - 2.64 ns
     - 0.84 ns
     - 0.225 ns
     - 66, 96
     - 0.42 LSB
     - 0.26 LSB
     - 12.5 %
     - 293 fJ
   * - ff 85 C
     - 3.03 ns
     - 0.90 ns
     - 0.227 ns
     - 80, 103
     - 1.72 LSB
     - 0.72 LSB
     - 13.7 %
     - 299 fJ
   * - ss -40 C
     - 3.84 ns
     - 1.09 ns
     - 0.348 ns
     - 55, 90
     - 0.49 LSB
     - 0.16 LSB
     - 6.7 %
     - 287 fJ
   * - ss 27 C
     - 4.01 ns
     - 1.20 ns
     - 0.354 ns
     - 69, 96
     - 0.39 LSB
     - 0.10 LSB
     - 9.4 %
     - 285 fJ
   * - ss 85 C
     - 4.23 ns
     - 1.27 ns
     - 0.359 ns
     - 80, 103
     - 1.79 LSB
     - 0.40 LSB
     - 10.7 %
     - 285 fJ

The loop cycle misses 0.7 ns by a factor of 3.5 to 6. The longest cycle is the last before the
stop, where the comparator decides on the smallest overdrive, and the rest of a cycle is the
comparator's decision (0.98 to 1.6 ns at 0.25 LSB of overdrive, comparator_delay), the soft start
that holds its reset, and the on-time. The soft start was drawn with the series PMOS at 0.5, 0.25
and 0.13 um (before the boosters of Section 4 were redrawn): the longest cycles were 2.79 to 4.92,
2.48 to 4.24 and 2.24 to 4.10 ns, and at 0.13 um
the extracted comparator repeated decisions and the loop stopped up to 6.5 mV past the balance
(``tarn:miss:comparator_reset``), so 0.25 um is drawn. The last step at -40 and 27 C is the loop's
fraction of Vcin + Vcrb, about 0.01 of the 0.2 V residue at 1.33; at 85 C the case at 1.33 reaches
the 80-pulse threshold just before its stop and one accelerated pulse overshoots. The energy of a
cycle, 285 to 299 fJ, is about seven times the 40 fJ of the plan's comparator row.

9.5 Phase-two budget, power and wake-up
---------------------------------------

``tarn-sizer size`` runs the settled subtraction of each step pulse by pulse at the loop design's
fraction, strength, threshold and 1.4 ns cycle, on an ideal array with an ideal comparator, over
Vi/Vr from 1 + 1/512 (0.25 LSB above a transition at step 1) to 2, and writes the most pulses, their
time and the largest last step of each step into [prediction.discharge]. The pulse count depends
only on Vi/Vr, so every step takes the same count, and the last step halves from step to step with
Vr. The table below gives ss at -40 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - step
     - pulses, -40 C
     - last step, -40 C
     - pulses, 85 C
     - last step, 85 C
   * - 1
     - 130 (182.0 ns)
     - 1.301 LSB
     - 144 (201.6 ns)
     - 1.082 LSB
   * - 2
     - 130
     - 0.651 LSB
     - 144
     - 0.541 LSB
   * - 3
     - 130
     - 0.325 LSB
     - 144
     - 0.270 LSB
   * - 4
     - 130
     - 0.163 LSB
     - 144
     - 0.135 LSB
   * - 5 to 8
     - 130
     - 0.081 to 0.010 LSB
     - 144
     - 0.068 to 0.008 LSB

With 15.6 ns of phase one, 12.5 ns of halving and one 7.8 ns count for the passive share a step, the
eight steps at their slowest inputs add to 1744 ns at -40 C and 1900 ns at 85 C against 900 ns. No
input is the slowest of every step at once, and the model's slowest conversions (Section 8) take 622
and 682 ns at the same corners; the sum stands as the bound that a step-by-step sequencer without
completion would need. The passive share of a step settles within 0.25 LSB through S2 and its
partner in 2 tau_S2 / 3 times ln(3 Vr / 0.25 LSB), 3.58 ns at step 1 falling to 1.21 ns at step 8 at
ss and -40 C and 6.32 to 2.14 ns at ss and 85 C, so the one count that the budget gives it holds at
every step; these are the delays that phi2_late must follow phi2 by, step by step, ahead of the
delay line's own soft start. At 85 C the 144 pulses of step 8 pass its time-out of 135 cycles, and
the last step stays above 0.15 LSB in steps 1 to 4 at -40 C and 1 to 3 at 85 C. The extracted array
(design/model_inputs.toml) stops only above Vi/Vr = 1.0104 (``tarn:miss:cin_crb_charge``).

The analog power estimate of the plan's Section 7 takes the 272 loop cycles of the worst conversion
at tt and 27 C (Section 8) at 262.6 fJ a cycle, the loop bench's 295 fJ at tt and 27 C with the
series PMOS at 0.5 um (288 fJ at 0.25 um) less the sizer's 10.0 uA of static current over its
2.7 ns mean cycle, 71.4 uW in all, with 12.0 uW of static current and 12 uW of gate drive,
capacitor charge and margin: 95.4 uW against 40 uW. The wake-up
estimate is 220 ns: 150 ns for the three booster toggles that every bench gives before its first
phase, and 70 ns for the comparator bench's trim search.
