Real-number model
=================

The model is rtl/baira_sar.sv, unchanged, around a real-number model of the
analog path, model/baira_analog_model.sv, so the logic that the model runs is
the logic of the macro. model/baira_model.sv joins the two and brings out the
macro's pins. The model keeps no charge and no node voltage. It holds the
difference of the top plates as the architecture's equation gives it:

    V(TOPP) - V(TOPN) = sum over k of w_k (V(BPk) - VINP) + w (VINN - VRL) + v_ped + n_kTC

where w_k is the measured step of V(TOPP) - V(TOPN) over a step of bottom plate
BPk, w is the sum of the ten w_k (the differential attenuation), v_ped is the
pedestal that the opening top switches leave between the plates, and VINP and
VINN are the pin voltages when TOP falls. V(BPk) is VREFH while HI of that group
is high and VRL otherwise, and VREFH is VRH while COARSE is high and VRF
otherwise. hi[9] is BP8, hi[1] is BP0 and hi[0] is the dummy BPD. The BN term is
zero at the bench's references (VINN = VRL = 0.2 V), and it takes the N array
to have the weight of the P array.

Operation
---------

On the falling edge of TOP the model takes VINP and VINN, adds v_ped and one
Gaussian draw n_kTC of variance kT/C_P + kT/C_N, with C_P and C_N the top-plate capacitances
while sampled. On each falling CLK edge while LEN is high and PDA is low the
latch decides

    DEC = (V(TOPN) - V(TOPP) + v_os + n_comp > 0)

with a fresh Gaussian draw n_comp of the comparator's noise estimate at every
decision. DEC changes 3 ns after the falling edge and holds its value between
decisions, as the SR latch of baira_latch does. A rising PDA clears it. The
Gaussian draws come from Box-Muller on $random with the seed of the run, and
``+noise=0`` turns off both n_kTC and n_comp.

Parameters
----------

The model reads a plain text file named by ``+params=FILE``, one ``name value``
a line in SI units, with ``#`` starting a comment line. Every name below must be
present, and an unknown or unreadable line stops the run.

=========================================  ===================================================
Name                                       Meaning
=========================================  ===================================================
weight_bp8 ... weight_bp0, weight_bpd      w_k, V/V, from the extracted array with its switches
                                           and the comparator's gate
top_capacitance_p_f, top_capacitance_n_f   C_P and C_N, F
offset_v                                   v_os at the comparator input, V (the negative of the
                                           comparator bench's offset_mv, in volts)
pedestal_v                                 v_ped, V(TOPP) - V(TOPN) that sampling leaves with
                                           equal inputs on both arrays, at the range decision, V
noise_v                                    n_comp, rms at the comparator input, V
temperature_c                              temperature for kT/C, C
vrh_v, vrf_v, vrl_v, vinn_v, vcm_v         the bench's references, V
=========================================  ===================================================

tests/cases/model_params_nominal.txt is an ideal set: w_k = 0.88 x 2^k / 512 for
BP0 to BP8, the dummy 0.88/512, 0.75 pF on each top plate, no offset, no
pedestal, 100 uV of comparator noise and 27 C.

Running the model
-----------------

model/run_model.py compiles the model and its testbench, model/baira_model_tb.sv,
with Icarus into its work folder (build/model unless ``--workdir`` is given),
drives VINP with one input a conversion and writes a record.

.. code-block:: text

   python3 model/run_model.py --params P.txt --sine LOW_MV HIGH_MV --conversions N --out RECORD
                              [--mode automatic|fine|coarse] [--noise on|off] [--seed S] [--workdir DIR]
   python3 model/run_model.py --params P.txt --inputs MV,MV,... --out RECORD [--mode M] [--noise off]

Inputs are given as signal above VINN, and VINN is vinn_v of the parameter file.
A sine is coherent: its cycle count is near 0.382 N and shares no factor with N,
so the N phases fall on the centres of N equal bins. A new input is applied half
a cycle after VALID rises, before the next conversion opens its top plates. The
command exits with 1 when compilation, the run or the count of words fails.

``--mode`` sets RANGE_MODE for every conversion (automatic by default). From
Python, ``run_inputs`` takes one mode an input, and the testbench changes the
pins once the previous conversion has sampled, so each mode acts on its own
conversion.

A record holds a header, one line a conversion and an end line.

=============================================  ==================================================
Line                                           Content
=============================================  ==================================================
``record sine LOW_UV HIGH_UV CYCLES N``        a sine from LOW_UV to HIGH_UV, CYCLES cycles in N
                                               conversions
``record inputs N``                            N DC inputs
``conversion INDEX INPUT_UV CODE COARSE``      INDEX from 1, the input in uV above VINN, the
                                               12-bit word and RANGE
``end N``                                      the count of conversions
=============================================  ==================================================

``read_record(path)`` in the same module returns the conversions as a list of
input_uv, code and coarse, and rejects a record that lacks its header or end
line, ends inside a line, holds a different count than it declares, skips an
index, has a word that its range can't produce, or, for a sine, has an input
more than 0.01 uV off the declared sine.

Code density
------------

model/code_density.py takes a sine record made in the fine-only mode and one
made in the coarse-only mode:

.. code-block:: text

   python3 model/code_density.py --params P.txt FINE_RECORD COARSE_RECORD [--table CSV]

The forced modes let every 9-bit code of each range occur, so both ranges are
judged on codes 1 to 510 of B. Codes 0 and 511 collect the overdrive at either
end. They must be hit, and their widths are not judged. In the fine sine (-12 to
112 mV) every input above 99.8 mV lands in fine 511, about 20% of the
conversions. The transition level below each code is c - A cos(pi C/N), with c
and A the centre and amplitude of the declared sine and C the count of
conversions below the code. DNL and INL are end-point figures in LSB of their
range, between the lower transition of code 1 and the upper transition of code
510, and the INL of a code is taken at its lower transition. A missing code is a
judged code with no hit.

A record is rejected when it holds a word of the other range (a coarse word in
the fine record, for example from a sine run in the automatic mode), when the
sine does not overdrive both ends of its range, or when a code at the sine's
centre, where the density is lowest, expects fewer than 100 hits, which would
leave more than about 0.1 LSB of counting error on a DNL. With 100,000
conversions the fine sine expects 100.3 and the coarse sine (-10 to 810 mV)
121.3.

The noise is computed from the parameters and referred to the input through
the attenuation w:

=================  ====================================================
Source             rms at the input
=================  ====================================================
quantization       195.3 uV / sqrt(12) = 56.4 uV
kT/C               sqrt(kT (1/C_P + 1/C_N)) / w
comparator         n_comp / w
=================  ====================================================

The script prints these figures:

=============  =======================================================================
Figure         Meaning
=============  =======================================================================
dnl_lsb        printed twice, the most negative and the most positive DNL of both ranges
inl_lsb        printed twice, the most negative and the most positive INL of both ranges
missing_codes  judged codes without a hit
noise_uv       root sum square of the three sources, uV
dr_db          20 log10(0.8 V / noise)
=============  =======================================================================

``--table`` writes the range, code, hits, DNL and INL of every judged code, 510
rows a range.

Results
-------

``make model-check`` runs the model bench's model part on the nominal set
(``benches/model_bench.py --params``): both forced sines with 100,000
conversions each and noise on (seeds 1 and 2), the code-density script and the
overlap record (section Model bench). The figures below come from that run on
the ideal parameter set, not from a simulation of the circuit, so no corner
applies.

=================  ================  ==================
Figure             Fine range        Coarse range
=================  ================  ==================
DNL, LSB           -0.255 to +0.251  -0.083 to +0.080
INL, LSB           -0.285 to +0.169  -0.058 to +0.075
Missing codes      0                 0
=================  ================  ==================

noise_uv is 174.25 (kT/C 119.5 uV and comparator 113.6 uV at the input) and dr_db
73.24 for this set. The spread of the fine DNL is the counting error of about
100 hits a code, since the noise of about 0.85 fine LSB makes each hit a random
draw. The same two sines with noise off (``model/run_model.py --mode fine`` and
``--mode coarse``, ``--noise off``) give DNL within +/-0.018 LSB and INL within
+/-0.011 LSB, which is the error of the discrete sine phases. Fine 511 held
20,287 of the 100,000 conversions of the fine sine. The overlap figures of the
nominal set are 1, 0, 4 and 4 (fine error, missing fine words, coarse error,
automatic error). The run took 22.1 s of CPU on this machine, of which the
overlap record took 0.2 s.

Parameter decks
---------------

The model's parameters come from three testbenches, run at the corner and
mismatch sample of the bench that needs them. benches/model_parameters.py
wraps each deck with the corner's header (models, seed, temperature, supplies)
and the cells that signoff extracts or reads for the bench, writes a start-up
file of the PDK's own with one thread, and runs them one after the other in the
bench's folder. It writes the parameter file model_params.txt there and stops
with an error when a run, a measure or a figure fails, or when a figure is not
a number or lies outside its physical range.

=========================  ====================================  ====================================
Testbench                  Circuit                               Parameters
=========================  ====================================  ====================================
benches/model_weights.sp   baira_analog, extracted array,        weight_bp8 to weight_bpd,
                           switches, reference selector,         top_capacitance_p_f,
                           sampler and comparator, TOP and SMP   top_capacitance_n_f,
                           through the logic's buffers           pedestal_v
benches/comparator.sp      the comparator and bias alone         offset_v = -offset_mv / 1000
benches/preamp_noise.sp    the comparator and bias alone         noise_v = noise_uv / 10^6
=========================  ====================================  ====================================

The weights testbench drives TOP through sg13g2_buf_4 and SMP through
sg13g2_buf_1, as baira_digital does, each buffer fed from a source with the
80 ps edges of the logic's output bridges through 50 Ohm. Every other control
of baira_analog comes from VDDD through 50 Ohm with 1 ns edges, with the port
table's source impedances on the references and inputs and the bias fed from
the bench's IBIAS source. The latch is held in reset (LEN low), and the
preamplifier is biased, so its gate loads the top plates as in a conversion.
Both arrays sample 0.2 V with TOP and SMP high. TOP falls at 10 ns and SMP
half a cycle (41.7 ns) later, as in a conversion. COARSE stays high, so VREFH
is VRH and every bottom plate steps by 0.8 V. The first bottom-plate edge
comes at 100 ns, after the time of the range decision.

The pedestal is the change of V(TOPP) - V(TOPN) from 0.5 ns before TOP falls
to one cycle (83.3 ns) after it, where the converter makes its range decision,
while every bottom plate stays at 0.2 V. The model adds it as a constant.
The design deck pedestal_drift of the design configuration
(benches/pedestal_drift.sp) holds the same controls without the bottom-plate
edges and reads the difference over the ten cycles after TOP falls. At
fast_hot it read +315.7 uV just before SMP fell, +301.3 uV at the range
decision and +301.6 uV at the last decision, so the pedestal comes from the
opening top switches and drifts by 0.37 uV over a conversion. With the latch
clocked from the fall of SMP (``--at clocked=1``) it read 0.39 uV lower at the
range decision. Both are far below the fine LSB of 171 uV at the comparator,
so the model has no drift term and the latch stays in reset here
(``make design DECK=pedestal_drift CORNER=fast_hot``).

A weight is never read from a one-sided step of its group. Such a step moves
TOPP as far as 1.05 V, where the comparator's gate and the switch junctions
are not the loads that the converter sees near its decision, and the 128 units
below BP7 read about 2% low that way. Each group k is instead swapped against
every smaller group and the dummy. The HI word steps through 0, 1, 2, 3, 4, 7,
8, 15, 16, ... 255, 256, 511, 512 with 40 ns between edges, and the edge from
2^(k+1) - 1 to 2^(k+1) raises group k while the smaller groups and the dummy
fall. The step of V(TOPP) - V(TOPN) over the step of V(BPk), both read 0.5 ns
before the next edge, is w_k less the sum of the smaller weights. The dummy's
own weight is the mean of its two lone steps (edges 0 and 2, 1.4 mV on the top
plates), and every other weight follows from BP0 upwards. The failure notes
One-sided weight steps read low and Weight steps read before they settled give
the runs behind the swap and the 40 ns. In the first form of the testbench the
first edge came 15 ns after SMP fell, and the first lone step of the dummy read
0.16% below the second at typical, which left w 0.08% low. With 48 ns the two
agree within 0.001% and the normalised weights are unchanged to 0.0001 unit
(model bench, plain runs at the three corners, before and after).

The sampled top-plate capacitance is taken before the transient, by an AC run
at 100 kHz with TOP and SMP high, as the charge per volt of VCM. Each side is
given half of it. kT/C_P + kT/C_N changes only in the second order of an
unequal split, and the two sides hold the same units, sampler switches and
comparator input. VCM moves both top plates together, so the figure is a
common-mode capacitance. It leaves out the TOPP to TOPN coupling and the share
of the preamplifier's gate that only a difference of the inputs sees, because
the tail follows a common-mode step. For matched sides the differential
variance is 2kT / (C + C_c), with C the whole capacitance of one side, the
coupling C_c included, and the attenuation is w = C_A / (C + C_c),
with C_A the P array's own capacitance. With C_A = 5332.9 fF (Capacitor arrays
and switches, Extracted figures) and w = 0.8787, C + C_c is 6.069 pF at
typical, 8.7% above the 5.586 pF that the model takes (8.4% at slow_cold and
8.7% at fast_hot). The model's kT/C term is therefore about 4% high in rms,
43.8 against 42.1 uV at typical, which errs on the safe side.

The comparator and noise testbenches run as they are. The comparator's INP is
TOPN, so its trip point in INP - INN is the negative of the model's v_os.

Model bench
-----------

The model bench (``[[bench]] model`` of signoff/baira.toml, the command
benches/model_bench.py) runs the three parameter decks, then the model with
noise on over the fine sine (-12 to 112 mV) in the fine-only mode and the
coarse sine (-10 to 810 mV) in the coarse-only mode, 100,000 conversions each,
and the code-density script. It prints the script's figures. The two sines are
seeded with 2s + 1 and 2s + 2 from the sample's seed s (SIGNOFF_SEED, 0 on a
plain run).

It then converts one record of DC inputs on the same parameters with the
model's noise and kT/C off, so the figures depend on the parameters alone:

=========================  =============  ===================  ===========
Inputs                     Mode           Step                 Count
=========================  =============  ===================  ===========
50.098 mV (mid-fine)       automatic                           1
75 to 110 mV               fine only      0.1 mV               351
75 to 110 mV               coarse only    0.1 mV               351
75 to 115 mV               automatic      0.1 mV               401
=========================  =============  ===================  ===========

Every error is the word less the ideal 12-bit code, floor(input / 195.3125 uV),
less the same difference of the mid-fine reference, in 12-bit LSB. A fine-only
word of 511 is the clip (above 99.8 mV less the offset) and is not judged. An
offset of 8 mV either way moves the range decision to 79.5 or 95.5 mV, both
inside the automatic sweep. The bench fails when the reference chose the coarse
range or a forced conversion left its range.

=============================  ==========================================================  =====
Figure                         Meaning                                                     Limit
=============================  ==========================================================  =====
overlap_fine_error_lsb         worst error of the fine-only words below 511                2
overlap_fine_missing           words 448 to 510 that the fine-only sweep never gives       0
overlap_coarse_error_lsb       worst error of the coarse-only words                        12
overlap_auto_fine_error_lsb    worst error of the automatic words in the fine range        2
overlap_auto_coarse_error_lsb  worst error of the automatic words in the coarse range      12
=============================  ==========================================================  =====

The limits are the specification's fine and coarse error limits. Each figure is
judged by a row of the project's own in signoff/baira.toml, named as the figure
without _lsb, with 8 samples at each corner. An ideal coarse word 8B + 4 lies
-3 to +4 codes from the ideal 12-bit code, and the reference's own quantization
adds up to one code, so a correct converter reads up to 5 on both coarse
figures and 1 on both fine ones. Three inputs of each sweep (75.0, 87.5 and
100.0 mV) lie exactly on transitions of the 12-bit code, where a noiseless
comparator sees zero, so the nominal set reads one code low there.

The bench's folder keeps model_params.txt, the records (fine_sine.txt,
coarse_sine.txt, overlap.txt), the per-code table code_density.csv and each
deck's netlist and log. ``--params FILE --out DIR`` runs the model part alone on
a parameter file.

``make model-bench CORNER=fast_hot SAMPLES=8`` runs it outside sign-off into
build/model-bench.

Agreement
---------

The agreement bench (``[[bench]] agreement``, benches/agreement.py) runs the
three parameter decks and then the convert_typical testbench at the same
corner, the whole converter with the extracted array and the logic under
d_cosim. It converts the inputs that the testbench recorded on the model with
its noise and kT/C off and prints code_difference_lsb, the largest difference
over the eight inputs in LSB of the selected range (1 code in the fine range,
8 codes in the coarse range). A conversion whose range flag differs between the
two is reported and fails the run, so no difference is printed. The per-input
table is agreement.csv in the bench's folder. ``make agreement CORNER=...``
runs it outside sign-off into build/agreement.

Planted fault
-------------

tests/faults/preamp_band_limit_left_out.patch leaves the band-limiting
capacitors XBANDP and XBANDN out of the drawing and the schematic of
baira_preamp. The preamplifier's noise bandwidth is then set by its loads, its
devices and wires and the latch's input alone, and the comparator's .noise
estimate rises. Without the capacitors the dynamic range still meets the 70 dB
row, so the project holds the worst corner's figure (spec.dynamic_range) to
the 74 dB stretch line with a goal of its own configuration. The sign-off
can't aim a fault at its goals check, so the fault's entry runs
benches/noise_estimate.py --goal (``make noise-goal``), which simulates the
parameter decks at fast_hot through ``signoff sim``, computes the dynamic
range with noise_figures of model/code_density.py, the function that the model
bench uses, and fails below 74 dB. The figures are in the comparator page,
section Faults in the drawn cells.

Before the preamplifier was drawn, the model bench ran with the patch at the
three corners (with the schematic preamplifier) and gave noise_uv 157.51,
141.99 and 193.03 uV and dr_db 74.116, 75.017 and 72.349 dB at typical,
slow_cold and fast_hot, so fast_hot falls below the goal.

Results at the corners
----------------------

Every figure below comes from the benches of signoff/baira.toml run on this
machine with ``signoff sim``: the model bench plain at the three corners
(``--samples 0``) and with 8 mismatch samples at each corner (``--samples 8``),
the agreement bench plain at the three corners, and the model bench with the
planted fault in a patched copy. The array is the extracted layout
of baira_cdac and every other cell is its schematic. The parameters are those
of the plain runs.

==========================================  ========  =========  ========
Parameter                                   typical   slow_cold  fast_hot
==========================================  ========  =========  ========
BP8, 512 w_k / w, units                     255.996   255.997    255.992
BP7                                         127.992   127.993    127.993
BP6                                         63.955    63.958     63.950
BP5                                         31.979    31.981     31.978
BP4                                         16.032    16.029     16.035
BP3                                         8.023     8.021      8.026
BP2                                         4.011     4.010      4.013
BP1                                         2.006     2.005      2.007
BP0                                         1.003     1.003      1.003
BPD                                         1.003     1.003      1.003
Attenuation w, sum of w_k                   0.8787    0.8849     0.8736
Top-plate capacitance, each side, pF        5.586     6.075      5.097
Comparator offset v_os, uV                  +6.8      +6.8       +6.8
Pedestal v_ped, uV                          +143.9    +71.7      +299.2
Comparator noise n_comp, uV rms             73.60     63.61      95.86
==========================================  ========  =========  ========

The normalised weights agree with the static figures of the cdac_weights
testbench (Capacitor arrays and switches, Extracted figures) to 0.001 unit at
typical, so the switches and the
comparator's gate change the ratios by less than the measurement resolves.
v_os is the comparator bench's fine pass, which reads its trip in 50 uV steps.
The pedestal is 163.7 uV (0.84 fine LSB) at the input at typical, 81.0 uV
(0.41 LSB) at slow_cold and 342.5 uV (1.75 LSB) at fast_hot, far above the
comparator's own trip without mismatch.

==========================  ================  ================  ================
Figure                      typical           slow_cold         fast_hot
==========================  ================  ================  ================
DNL, plain run, LSB         -0.211 to +0.166  -0.197 to +0.178  -0.208 to +0.252
DNL, 8 samples, LSB         -0.265 to +0.223  -0.309 to +0.243  -0.288 to +0.252
INL, plain run, LSB         -0.164 to +0.160  -0.201 to +0.145  -0.130 to +0.230
INL, 8 samples, LSB         -0.316 to +0.246  -0.345 to +0.239  -0.268 to +0.277
Missing codes               0                 0                 0
Quantization, uV rms        56.4              56.4              56.4
kT/C at the input, uV rms   43.8              39.8              50.4
Comparator at the input     83.8              71.9              109.7
noise_uv                    110.07            99.66             133.27
dr_db                       77.23             78.09             75.57
==========================  ================  ================  ================

The DNL and INL are the worst of both ranges, and the fine range sets them.
Their spread is the counting error of about 100 hits a code (see Results
above), which is larger than the array's own DNL of about 0.1 LSB at BP5 and
BP6. The plain runs share the sines' seeds 1 and 2 at every corner, so their
DNL looks alike. Over the 8 samples noise_uv stayed within 109.76 to 110.55
(typical), 99.39 to 100.04 (slow_cold) and 132.74 to 133.98 uV (fast_hot), and
dr_db within 0.05 dB of the plain run. dynamic_range and its stretch are met
at every corner, with fast_hot the worst at 75.57 dB. The pedestal of the
samples lay within 107 to 191 uV (typical), 41 to 115 uV (slow_cold) and 251
to 355 uV (fast_hot).

These figures replace those of the model without the pedestal. The pedestal
moves every code of a sine alike, so it leaves the DNL and INL as they were,
and their changes are the counting error of other hits. w rose by 0.08% with
the later first edge of the weights testbench, which lowered noise_uv by
0.07 uV at typical.

A model-bench run alone on the machine took 65.3 s of CPU at typical: 18.7 s
for the weights testbench, 16.4 s for the comparator, 4.9 s for the noise
testbench and 25.4 s for the two sines and the script. The weights testbench
alone took 16 to 18 s in two design runs at typical and its earlier form 13
to 21 s under the same conditions, so the longer transient (820 against
750 ns) costs less than the spread of the machine. With three or four runs
beside each other a run took 61 to 83 s, and the 27 runs of a sign-off (the
plain runs and 8 samples at each corner) took 31.5 CPU minutes.

The DNL and INL above come from the sines in the automatic mode, judged on fine
codes 1 to 511 and coarse codes 64 to 510, before the forced modes. The forced
sines and the overlap record were run with ``signoff sim signoff/baira.toml
model --corner typical --out build/model-bench/typical``, which ran the plain
run and the rows' 8 samples, and with ``--corner slow_cold --samples 2``. They
gave these model figures:

==============================  ================  ================  ================  ================
Figure                          typical, plain    typical,          slow_cold, plain  slow_cold,
                                                  8 samples                           2 samples
==============================  ================  ================  ================  ================
DNL, LSB                        -0.211 to +0.166  -0.265 to +0.223  -0.197 to +0.178  -0.246 to +0.243
INL, LSB                        -0.188 to +0.159  -0.265 to +0.268  -0.165 to +0.160  -0.332 to +0.215
Missing codes                   0                 0                 0                 0
noise_uv                        110.07            109.76 to 110.55  99.66             99.66 to 99.80
dr_db                           77.228            77.191 to 77.253  78.092            78.079 to 78.091
Reference error, 12-bit LSB     -1                -8 to +6          0                 +1, +4
overlap_fine_error_lsb          1                 1                 1                 1
overlap_fine_missing            0                 0                 0                 0
overlap_coarse_error_lsb        5                 5                 4                 4 to 5
overlap_auto_error_lsb          5                 5                 4                 4 to 5
==============================  ================  ================  ================  ================

The automatic figure above judged both ranges' words against 12. It was then
split by range, so the automatic words below the decision are held to the fine
limit. A plain run at typical after the split (``signoff sim
signoff/baira.toml model --corner typical --samples 0``) gave
overlap_auto_fine_error_lsb 1 and overlap_auto_coarse_error_lsb 5, with every
other figure as in the first column.

The fine range sets the DNL and INL, as before. In the typical plain run the
coarse range read -0.144 to +0.079 LSB of DNL and -0.111 to +0.081 LSB of INL
over codes 1 to 510. Every overlap row is met with a margin of at least 7 codes
on the coarse figures and 1 code on the fine error. The plain run at typical
took 52.2 s of CPU with three or four runs beside it: 13.4 s for the weights
testbench, 14.7 s for the comparator, 4.0 s for the noise testbench and 20.1 s
for the two forced sines, the script and the overlap record. The nine runs
together took 8.0 CPU minutes (7 min 56 s of user time). The slow_cold runs,
two at a time, took 57.2 to 58.5 s each.

.. figure:: baira_transfer.png

   Words of the model with its noise off over 75 to 115 mV in the three modes,
   with the parameters of the plain typical run above. The lower plot is the
   word less the ideal 12-bit code, before the reference error (-1) is taken off.

The agreement bench, plain run at each corner, gives these words (transistors /
model). The first three inputs are converted in the fine range and the others in
the coarse range, in both the transistors and the model.

=========  ===========  ===========  ===========
Input, mV  typical      slow_cold    fast_hot
=========  ===========  ===========  ===========
50.098     255 / 255    256 / 256    254 / 254
19.629     99 / 99      100 / 100    99 / 98
96.000     490 / 490    491 / 491    490 / 489
104.000    532 / 532    532 / 532    532 / 532
200.800    1028 / 1028  1028 / 1028  1028 / 1028
400.800    2052 / 2052  2052 / 2052  2052 / 2052
586.700    3004 / 3004  3004 / 3004  3004 / 3004
761.700    3900 / 3900  3900 / 3900  3900 / 3900
=========  ===========  ===========  ===========

code_difference_lsb is 0 at typical, 0 at slow_cold and 1 at fast_hot, against
the limit of 1, so model_agreement is met at every corner. Every range flag
agreed, and the coarse codes agree at every corner. Without the pedestal the
model read up to one fine code high at typical and two at fast_hot. The
failure note Model and transistors two codes apart at fast_hot records the
attempts and the margin that is left at fast_hot. The runs
took 537 s (typical), 507 s (slow_cold) and 534 s (fast_hot) of CPU, three
beside each other, of which about 45 s are the parameter decks.

With the planted fault the model bench gave:

==========================================  ========  =========  ========
Figure                                      typical   slow_cold  fast_hot
==========================================  ========  =========  ========
Preamplifier bandwidth, MHz                 124.7     117.7      133.5
Comparator noise at its input, uV rms       123.36    109.80     155.16
noise_uv                                    157.51    141.99     193.03
dr_db                                       74.12     75.02      72.35
==========================================  ========  =========  ========

dynamic_range (70 dB) and fine_noise (253 uV) are still met, so the entry
aimed at dynamic_range is not caught, and it stands in the pending list as a
miss. The fault does move the model's figure: dr_db falls by 3.2 dB at
fast_hot, below the 74 dB stretch line. A second entry aimed at
dynamic_range_stretch was tried in one sign-off run, and it judged nothing,
because a fault run judges only its own row and a stretch row gates nothing
(the failure note A fault aimed at a stretch row). The same figures came from
that sign-off run's rerun of dynamic_range.
