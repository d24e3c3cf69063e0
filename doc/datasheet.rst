BAIRA 12-bit SAR ADC macro
==========================

BAIRA is a pseudo-12-bit charge-redistribution SAR ADC hard macro on IHP
SG13G2 for the column-shared readout of a capsule-endoscope image sensor. It
converts a 0 to 0.8 V column signal at 1 MS/s from a 12 MHz clock. One
comparison near FS/8 picks the range, and a 9-bit search then resolves
either the whole scale in 1.5625 mV steps (coarse) or its bottom eighth in
195.3 uV steps (fine). The fine step is one 12-bit LSB, so a fine result is
the word {000, B} and a coarse result is {B, 100}, the middle of its eight
12-bit codes. This gives 70 dB of dynamic range from a 9-bit array.

The range decision and the search use the same comparator, the same top
plates and the same reference VRF. A static offset therefore moves the range
threshold and every code together, and codes stay consistent across the range
boundary. The threshold sits at 87.5 mV, 7/8 of FS/8, while the fine range
still reaches 100 mV, so a range decision that is wrong by up to 12.5 mV still
gives a correct word. Two static pins force either range. A power-down pin
stops every static current, and the first conversion after release ends
within 2 us.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - bias, comparator, latch clock gate and every analog switch driver
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - SAR logic and its boundary cells
   * - VSS
     - ground
     - 0 V
     -
   * - VINP
     - analog in
     - 0.2 to 1.0 V
     - column signal, sampled on the bottom plates of the P array
   * - VINN
     - analog in
     - 0.2 V
     - column reference, sampled on the bottom plates of the N array
   * - VRH, VRF, VRL
     - reference
     - 1.0, 0.3, 0.2 V
     - coarse and fine high references over the shared low reference
   * - VCM
     - reference
     - 0.7 V
     - top-plate sampling level
   * - IBIAS
     - bias in
     - 5 uA into the pin
     - comparator bias, opened in power-down
   * - CLK
     - digital in
     - 12 MHz, 50% duty
     - conversion clock, 12 cycles a conversion
   * - PD
     - digital in
     - VDDD levels
     - 1 puts the macro in power-down and clears the logic. Must be 1 while
       VDDA and VDDD come up (section Power-up)
   * - RANGE_MODE[1:0]
     - digital in
     - VDDD levels, static
     - range selection, taken at the start of each conversion (section Range
       selection)
   * - DATA[11:0]
     - digital out
     - VDDD levels
     - last converted word
   * - RANGE
     - digital out
     - VDDD levels
     - 1 when the last word is a coarse result, in every mode
   * - VALID
     - digital out
     - VDDD levels
     - one-cycle pulse when DATA and RANGE are updated

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typical
     - Max
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Signal, VINP - VINN
     - 0 V
     -
     - 0.8 V
   * - Clock
     -
     - 12 MHz
     -
   * - IBIAS
     -
     - 5 uA
     -
   * - Source resistance of VINP and VINN
     -
     - 1 kOhm
     -
   * - Source resistance of VRH, VRF, VRL and VCM
     -
     - 100 Ohm
     -
   * - Load on each digital output
     -
     - 10 fF
     -

Inputs beyond 0 to 0.8 V clip to codes 0 and 4092. The figures below were
taken with these source impedances and loads.

Timing
------

A conversion takes 12 cycles of the 12 MHz clock. The input is sampled for two
cycles, the range is decided in the third, and one bit is resolved in each of
the nine that follow. The top plates are released on the falling edge of
cycle 1, and the bottom plates leave the inputs on the next rising edge, so the
injected charge does not depend on the signal. The latch evaluates on falling
edges. DATA and RANGE change after cycle 11, when VALID is high for one cycle
while the next sampling starts.

::

    cycle   0       1       2       3       4            11      0
    CLK     /~~~\___/~~~\___/~~~\___/~~~\___/~~~\___ ... /~~~\___/~~~\___
    SMP     ~~~~~~~~~~~~~~~~\____________________________________/~~~~~~~
    TOP     ~~~~~~~~~~~~\________________________________________/~~~~~~~
    LEN     ________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______
    latch                       rng     b8      b7           b0
    VALID   _____________________________________________________/~~~~~~\
    DATA    =====================================================X= new =

With PD high every register is cleared, DATA, RANGE and VALID are low, the top
plates are held at VCM, every bottom plate sits at VRL, IBIAS is opened and the
latch is held in reset. PD is asynchronous. When it falls the bias wakes at
once, the logic leaves reset through a two-flop synchroniser, and the first
conversion starts. Its VALID rises about 14 cycles (1.17 us) after PD falls.

Range selection
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - RANGE_MODE[1:0]
     - Range
     - Words
   * - 00 or 11
     - automatic
     - fine {000, B} below 87.5 mV, coarse {B, 100} above
   * - 01
     - fine only
     - {000, B} over 0 to 100 mV, 511 above it (eight times the gain, for dark
       frames)
   * - 10
     - coarse only
     - {B, 100} from 4 to 4092 over the whole scale, a linear 9-bit mode

The pins are sampled on the rising edge that starts a conversion and held to
its end, so a change takes effect at the next conversion. They have no
synchroniser, so a change must not come close to that edge. The logic is timed
for a change that settles within 8.3 ns after any rising edge of CLK. PD
clears the held mode. The forced modes keep the 12-cycle timing: the range cycle still runs and
its decision is ignored.

In the range cycle 448 of the 512 units of the P array go to VRF, which sets
the automatic threshold at 87.5 mV. Inputs from 87.5 to 100 mV are therefore
converted coarse, at a quantization noise of 0.45 mV rms, which lies below
the photon shot noise of any pixel signal of that size. The overlap makes the
converter tolerant of range-cycle errors up to 12.5 mV (64 fine codes, 8
coarse codes). Such errors come from the range cycle being the largest step of
a conversion, with every P bottom plate leaving VINP at once and a VRF line
that dozens of columns share. An input below 87.5 mV whose decision errs high
gets a coarse word, and one above it whose decision errs low gets a fine word
from 448 to 511, and both words are right to their own range's
quantization.

The forced modes also serve to measure the gain ratio of the ranges in the
overlap and to reach every 9-bit code of either range in a code-density test.

Power-down and wake-up
----------------------

In power-down the analog supply draws only leakage, because the bias pin is
opened and the mirror gates are pulled to VSS, so the bench's bias source
stops as well. After PD falls, the bias settles to 2% within 173 ns at every
corner (bias_wake design deck), ahead of the range decision, which comes
290 ns or more after release. The first conversion after release is judged
with the others by the convert bench, so no word needs to be discarded.

.. figure:: baira_wake.png

   PD, VALID, the cycle mean of the VDDA current, the bias node and both top
   plates around a release at 0.5 us (design deck wake_waveform of the design
   configuration, typical, the analog core extracted).

Power-up
--------

PD must be high while VDDA and VDDD come up, and must stay high until both
supplies are within their operating range. PD is the only clear of the SAR
logic, whose registers come up in any state. The clear is asynchronous and
needs no clock, so a PD that rises with VDDD holds the logic cleared and its
outputs at their power-down levels through the ramp. No bench of this
datasheet ramps either supply, so the draw during the ramp is not
characterised.

A PD that stays low from power-up lets the sequencer start from whatever
state its registers took, and VALID can then mark words that no conversion
produced (the SAR logic page, Power-down and release, gives for how long). A
system that never powers the macro down must therefore still pulse PD high
once after the supplies are up, before it takes any word.

Supplies and loading
--------------------

The table gives the mean draw of each supply over six conversions after the
wake-up (96.0, 104.0, 83.5, 400.8, 91.4 and 761.7 mV, automatic range) at
typical, from the convert_typical bench on the transistors with the extracted
analog core, in the clean-clone CI run of commit 96aa821. ``make convert`` runs the
same deck, which prints each supply's figure and the charges below. A negative figure is current that the pin sinks. The bias current flows
into IBIAS from the bench's source on VDDA and is part of the VDDA figure. It
is the bench's 5 uA reference mirrored one to one, and no deck measures it
apart from VDDA.

.. list-table::
   :header-rows: 1
   :widths: 20 16 24 20

   * - Supply
     - Level
     - Mean current
     - Power
   * - VDDA
     - 1.2 V
     - 39.60 uA
     - 47.52 uW
   * - VDDD
     - 1.2 V
     - 0.61 uA
     - 0.73 uW
   * - VRH
     - 1.0 V
     - 5.32 uA
     - 5.32 uW
   * - VRF
     - 0.3 V
     - -0.02 uA
     - -0.01 uW
   * - VRL
     - 0.2 V
     - -5.26 uA
     - -1.05 uW
   * - VCM
     - 0.7 V
     - -0.66 uA
     - -0.46 uW
   * - IBIAS (in VDDA)
     - 
     - 5 uA
     - 6.0 uW
   * - Total
     - 
     - 
     - 52.1 uW

The analog supply and references take 51.3 uW, the figure of the power row.
With the logic the macro draws 52.1 uW, or 52.1 pJ a conversion at 1 MS/s.
With the dynamic range of 77.2 dB at typical, the figure of merit
DR + 10 log10(fs/2 / P) is 177.0 dB (75.5 dB and 175.3 dB with the worst
corner's dynamic range).

VRH and VRL carry the charge of the coarse bit trials, so VRL must sink
current. VRF is used by the range cycle and the fine bits. Its charge depends
on the input, because the top plates float while every P bottom plate leaves
VINP at once.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Charge delivered by VRF
     - 19.6 mV (fine)
     - 761.7 mV (coarse)
   * - range cycle
     - 0.25 pC
     - -0.55 pC
   * - whole conversion
     - 1.01 pC
     - -0.72 pC

A VRF line shared by N columns must take up to N times 0.55 pC on the edge
that starts the range cycle. The range overlap tolerates the settling error
that this leaves, up to 12.5 mV at the input.

VINP samples 6.79 pF at typical (7.64 pF at slow_cold, 6.10 pF at fast_hot),
measured as the charge that a 10 mV step draws in the middle of the sampling
phase (design deck input_capacitance of the design configuration, the analog
core extracted, ``make design DECK=input_capacitance CORNER=...``). It
is the P array and its switches, with the top plates held at VCM.
A column driver with 1 kOhm of output resistance settles it with a time
constant of about 7 ns, and the two sampling cycles give 167 ns.

Results
-------

Every row of the specification is met at every corner it names. The table
comes from the clean-clone CI run of commit 96aa821, the sign-off run of
signoff/baira.toml. The corners
are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives), and the offset and model rows add
16 and 8 mismatch samples at each corner. Error rows are in 12-bit LSB
(195.3 uV), the model's DNL, INL and agreement rows in LSB of the selected
range. Rows marked (own) are the project's own rows for the forced ranges and
the overlap, held to the specification's error limits. The sign-off labels
the converter's figures "on the schematic" because the benches' kit buffers,
which stand for the logic's drivers, have no layout, while every converter
figure comes from the flat extraction of the drawn analog core, every leaf
with the wires between them, and the logic under co-simulation. The model
takes its
weights, pedestal, offset and noise from decks on the same circuit at the same
corner and sample. doc/results_table.py writes the table from the spec table
that the run leaves (spec/table.md), and ``make plots RUN=...`` draws the
curves below from the same run.

.. include:: datasheet_results.inc

The offset spans -2.34 to 1.56 mV at typical, -2.15 to 1.37 mV at slow_cold
and -2.73 to 2.54 mV at fast_hot. The total fine-range noise at the input is
110.9, 100.5 and 134.2 uV at the three corners, so the dynamic range is 77.2,
78.0 and 75.5 dB. The comparator's part of it is a .noise estimate of the
preamplifier and the latch at its evaluation point, because ngspice has no
periodic noise analysis. The power is 51.3 uW at 1.2 V and 1 MS/s, and the
analog supply draws 0.157 uA in power-down at fast_hot.

The forced ranges were converted on the transistors at the three corners,
after the agreement's eight automatic inputs and a mid-fine reference. The
fine-only words of 89.94 and 98.93 mV lie on the ideal code and the
coarse-only words of 10.16 and 700.78 mV within 1 code of it after the
reference's error is removed. The model gave the same thirteen words as the
transistors at every corner.

Linearity
---------

.. figure:: baira_linearity.png

   DNL and INL of both ranges, in LSB of the range, from the code density of
   100,000 conversions of a sine in each range (model bench, typical, plain
   run of the clean-clone CI run, parameters from the decks on the extracted
   analog core).

The model drives a sine of -12 to 112 mV in the fine-only mode and one of -10
to 810 mV in the coarse-only mode, with the comparator's noise and kT/C on.
Codes 1 to 510 of each range are judged, while codes 0 and 511 collect the
overdrive. Over the plain runs and 8 mismatch samples at each corner the DNL
lies within -0.29 to +0.28 LSB and the INL within -0.30 to +0.35 LSB, and no
code is missing. The spread is set by counting about 100 hits a code, because
the array's own DNL is about 0.1 LSB at its largest.

.. figure:: baira_transfer.png

   Transfer from 75 to 115 mV in the three modes, and each word less the ideal
   12-bit code, on the model with its noise off, with the typical parameters
   of the same run.

In the automatic mode the word counts fine LSB up to the decision at 87.5 mV.
Above it each coarse code is the middle of its eight 12-bit codes, so a coarse
word lies -3 to +4 codes from the ideal 12-bit code. The fine-only words
continue to 511 at 100 mV, and the coarse-only words lie on the automatic
ones above the decision. The range decision and the fine search share the
comparator, the top plates and VRF, so the sampling pedestal and the
comparator's offset move the decision and the codes together. With the
model's noise off, every sample of every corner kept the fine words of the
overlap within 1 code and the coarse words within 5 codes of the ideal after
the mid-fine error is removed, and every fine-only word from 448 to 510
appeared (the overlap rows of the table).

Layout
------

Every analog leaf is drawn, and each passes the kit's DRC with no error and
matches its schematic in LVS. The array covers 24,961 um2 with its ring of
dummy units, the preamplifier 1,960 um2, the latch 579 um2, the bias 58 um2,
the sampler 249 um2, the reference selector 331 um2, the non-overlap cell
207 um2 and each of the nine bitswitch sizes 326 um2. The analog core places
every leaf and draws the wires between them, with the two top-plate routes
as mirror images over grounded shields. It is 334.1 x 200.6 um (0.067 mm2),
passes DRC with no error and matches its schematic in LVS, and every
converter figure comes from its flat extraction. The comparator page has the
pictures of the drawn comparator and bias, the switches page those of the
switches and the analog core page the core's floorplan.

.. figure:: baira_analog.png

   The analog core, Metal2 to TopMetal2: the array, the comparator column on
   its axis at the right, the bitswitch row and the control channel under it
   (layout/baira_analog.py, drawn by ``make picture``).

.. figure:: baira_cdac.png

   The common-centroid array of both 9-bit arrays and its dummy ring
   (layout/baira_cdac.py, drawn by ``make picture``).
