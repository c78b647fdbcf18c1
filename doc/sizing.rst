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
were made on an 8-core machine of this project on 2026-12-24, on the working tree of commit
f989d3d, on commit aa161d2 that adds this note, and in ``.ci/run`` on a clean clone of 233f309.

2 gm/ID tables
==============

``tarn-sizer tables`` sweeps sg13_lv_nmos and sg13_lv_pmos with the kit's cornerMOSlv sections
mos_tt, mos_ff and mos_ss, at -40, 27 and 85 C. Each table is one pandas frame per device,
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
     - 14 points
   * - W
     - 0.3, 0.5, 1, 2, 5, 10 um
     - one finger
   * - VGS
     - -0.7 to 1.2 V in 25 mV
     - magnitude; negative values hold the off state of a switch
   * - VDS
     - 1, 3, 10, 30 mV, then 50 mV to 1.2 V in 50 mV
     - magnitude
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2 V
     - magnitude

One ngspice deck holds every L and W of a device on shared nodes at one bulk bias, and sweeps
VGS inside a loop over VDS; the 90 decks run one thread each, side by side. ``make benchmark``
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

S0 and S1 are transmission gates of 2 um fingers at 0.13 um, with twice as many pmos as nmos
fingers and half-size dummies. The sizer takes the least finger count that settles within
budget at ss and -40 C with the cap_wcs capacitors: S1 for each of the eight halvings within
80 % of two 128 MHz counts, 12.5 ns, and S0 for a full-scale step either way within 80 % of the
100 ns sample, 80 ns, both to 0.25 LSB. The current comes from the tables at the node voltages
of the moment. The droop over the 900 ns hold is then predicted at ff and 85 C with cap_bcs: S0
holding 1.2 V with the input at 0 V, and S1 holding 0.6 V on Cra with Crb emptied. Both gates
are off with the nmos gate at ground and the pmos gate at the supply.

``tarn-sizer size`` chose the sizes and predicted the figures below; ``tarn-sizer benches``
ran the same switches in ngspice transients with the kit's models and cap_cmim.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - figure
     - fingers (n, p)
     - predicted
     - simulated
     - ratio
     - budget
   * - S0 settling
     - 1, 2
     - 4.76 ns
     - 4.78 ns
     - 1.004
     - 80 ns
   * - S0 droop
     - 1, 2
     - 3.24 LSB
     - 3.22 LSB
     - 0.994
     - 0.05 LSB
   * - S1 settling
     - 3, 6
     - 8.81 ns
     - 8.75 ns
     - 0.993
     - 12.5 ns
   * - S1 droop
     - 3, 6
     - 1.59 LSB
     - 1.56 LSB
     - 0.977
     - 0.05 LSB

Both droops are far over the budget; both stand on signoff/pending as
``tarn:miss:hold_opposite_rail`` and ``tarn:miss:hold_s1_leakage``. From the same tables, the
least-leaking gate swept for S0, one 0.3 um nmos and one pmos finger at 0.13 um, still droops
0.41 LSB while settling in 57 ns, and no longer channel up to 2 um leaks less. Size alone cannot
meet the leakage budget at ff and 85 C; the hold needs another switch topology.

5 Trims of the extracted cells
==============================

Two figures in design/sizing.toml come from the extracted cells, not from equations, and are
carried over from design/dlsar.toml [trim]: Cin is drawn 0.02 um smaller than the unit, to match
Crb with the shield's load when S2 closes, and the replica plate under Cra extends 0.8 um past
its bottom plate, to match Crb with S2 open. The prediction bench reads both pairs from the
Magic-extracted cells at every corner.

6 Run time
==========

``make benchmark`` built all 18 tables into a scratch folder; the figures below are from its run
on the 8-core machine, with the tables as the commit that adds this note sweeps them. The 90
sweeps kept 6.8 cores busy on average; reading the sweeps and writing the tables runs one
process a table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - value
     - note
   * - ngspice CPU time
     - 455.9 s
     - sum over the 90 decks
   * - wall time
     - 67.0 s
     - sweeps, reading and writing of the tables
