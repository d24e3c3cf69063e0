Real-number model
=================

The model is rtl/baira_sar.sv, unchanged, around a real-number model of the
analog path, model/baira_analog_model.sv, so the logic that the model runs is
the logic of the macro. model/baira_model.sv joins the two and brings out the
macro's pins. The model keeps no charge and no node voltage. It holds the
difference of the top plates as the architecture's equation gives it:

    V(TOPP) - V(TOPN) = sum over k of w_k (V(BPk) - VINP) + w (VINN - VRL) + n_kTC

where w_k is the measured step of V(TOPP) - V(TOPN) over a step of bottom plate
BPk, w is the sum of the ten w_k (the differential attenuation), and VINP and
VINN are the pin voltages when TOP falls. V(BPk) is VREFH while HI of that group
is high and VRL otherwise, and VREFH is VRH while COARSE is high and VRF
otherwise. hi[9] is BP8, hi[1] is BP0 and hi[0] is the dummy BPD. The BN term is
zero at the bench's references (VINN = VRL = 0.2 V), and it takes the N array
to have the weight of the P array.

Operation
---------

On the falling edge of TOP the model takes VINP and VINN and one Gaussian draw
n_kTC of variance kT/C_P + kT/C_N, with C_P and C_N the top-plate capacitances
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
noise_v                                    n_comp, rms at the comparator input, V
temperature_c                              temperature for kT/C, C
vrh_v, vrf_v, vrl_v, vinn_v, vcm_v         the bench's references, V
=========================================  ===================================================

tests/cases/model_params_nominal.txt is an ideal set: w_k = 0.88 x 2^k / 512 for
BP0 to BP8, the dummy 0.88/512, 0.75 pF on each top plate, no offset, 100 uV of
comparator noise and 27 C.

Running the model
-----------------

model/run_model.py compiles the model and its testbench, model/baira_model_tb.sv,
with Icarus into its work folder (build/model unless ``--workdir`` is given),
drives VINP with one input a conversion and writes a record.

.. code-block:: text

   python3 model/run_model.py --params P.txt --sine LOW_MV HIGH_MV --conversions N --out RECORD
                              [--noise on|off] [--seed S] [--workdir DIR]
   python3 model/run_model.py --params P.txt --inputs MV,MV,... --out RECORD [--noise off]

Inputs are given as signal above VINN, and VINN is vinn_v of the parameter file.
A sine is coherent: its cycle count is near 0.382 N and shares no factor with N,
so the N phases fall on the centres of N equal bins. A new input is applied half
a cycle after VALID rises, before the next conversion opens its top plates. The
command exits with 1 when compilation, the run or the count of words fails.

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

model/code_density.py takes a record of the fine sine and one of the whole
sine:

.. code-block:: text

   python3 model/code_density.py --params P.txt FINE_RECORD WHOLE_RECORD [--table CSV]

Each range is judged on the codes it can produce. Fine codes 1 to 511 come from
the fine record and coarse codes 64 to 510 from the whole record. Fine 0 and
coarse 511 collect the overdrive, and coarse 0 to 63 lie below FS/8. Conversions
are ordered fine before coarse and then by B. A coarse B below 64 only comes
from noise on an input at FS/8, so it is counted there. The transition level
below each code is c - A cos(pi C/N), with c and A the centre and amplitude of
the declared sine and C the count of conversions below the code. The upper
transition of fine 511 is the range threshold, and that of coarse 510 is the
transition to coarse 511. DNL and INL are end-point figures in LSB of their
range, and the INL of a code is taken at its lower transition. A missing code is
a judged code with no hit.

A record is rejected unless the sine overdrives both ends of its range and a
code at the sine's centre, where the density is lowest, expects 100 hits or
more, which leaves about 0.1 LSB of counting error on a DNL. With 100,000
conversions the fine sine (-12 to 112 mV) expects 100.3 and the whole sine
(-10 to 810 mV) 121.3.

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

``--table`` writes the range, code, hits, DNL and INL of every judged code.

Results
-------

``make model-check`` runs both sines with 100,000 conversions each on the
nominal set with noise on (seeds 1 and 2) and the code-density script. The
figures below come from that run on the ideal parameter set, not from a
simulation of the circuit, so no corner applies.

=================  ================  ==================
Figure             Fine range        Coarse range
=================  ================  ==================
DNL, LSB           -0.255 to +0.251  -0.083 to +0.077
INL, LSB           -0.209 to +0.208  -0.092 to +0.040
Missing codes      0                 0
=================  ================  ==================

noise_uv is 174.25 (kT/C 119.5 uV and comparator 113.6 uV at the input) and dr_db
73.24 for this set. The spread of the fine DNL (0.076 LSB rms) is the counting
error of about 100 hits a code, since the noise of about 0.85 fine LSB makes
each hit a random draw. The same two sines with noise off give DNL within +/-0.018 LSB
and INL within +/-0.013 LSB, which is the error of the discrete sine phases.
In the fine sine 55 conversions chose the coarse range and then returned
coarse 63. The run took 22.1 s of CPU on this machine: 10.3 s for the fine sine
and 10.9 s for the whole sine, each with its compilation (under 0.1 s), and
0.9 s for the script.
