Model and transistors two codes apart at fast_hot
=================================================

The agreement bench at fast_hot (signoff/baira.toml, extracted array) read
code_difference_lsb = 2 against the limit of 1. The transistors converted
50.098 mV to 254 and the model to 256. The other two fine inputs were one code
apart, and every coarse input and every range flag agreed. At typical every
fine input was one code apart (255 against 256 at 50.098 mV), and at slow_cold
the two agreed.

Cause
-----

The model's only offset was the comparator's static trip, 7 uV at every
corner. The converter holds more. A design run of the mid-fine conversion at
fast_hot (the offset testbench's body through the agreement run's header and
cells) read V(TOPP) - V(TOPN) = +212 uV before the first fine trial, where the
model puts -86 uV, so DEC rejected BP8. A design run of the weights testbench,
with both arrays sampling 0.2 V, read V(TOPP) - V(TOPN) moving by +207 uV at
typical, +97 uV at slow_cold and +378 uV at fast_hot between the sampled state
and 15 ns after TOP and SMP fell. That testbench drove TOP and SMP through
50 Ohm with 1 ns edges, 10 ns apart, and not through the logic's buffers at
the converter's timing. Both design runs added measures to a copy of their
testbench, and the copies are not committed.

The difference is left by the opening top switches. Their charge is common to
both plates, but it does not leave them at exactly the same voltage, and what
is left between them depends on the edge of TOP. It is in place before SMP
falls.

Fix
---

The model gained the parameter pedestal_v, the difference that sampling leaves
on the top plates with equal inputs on both arrays, added to the sampled term
of V(TOPP) - V(TOPN). Attempts are listed in order. Each was judged by the
agreement bench at the three corners (``signoff sim signoff/baira.toml
agreement --samples 0``, extracted array).

Attempt 1
~~~~~~~~~

The weights testbench was changed to drive TOP through sg13g2_buf_4 and SMP
through sg13g2_buf_1, as baira_digital does, each fed from a source with 80 ps
edges through 50 Ohm. TOP falls at 10 ns and SMP half a cycle (41.7 ns) later.
The pedestal is read as the change of V(TOPP) - V(TOPN) from 0.5 ns before TOP
falls to one cycle (83.3 ns) after it, the time of the range decision. Every
bottom plate stays at 0.2 V until then, and the latch is held in reset. The
weight steps start at 100 ns.

The pedestal read +143.9 uV at typical, +71.7 uV at slow_cold and +299.2 uV at
fast_hot. code_difference_lsb was 0 at typical, 0 at slow_cold and 1 at
fast_hot, so model_agreement is met at every corner. Words (transistors /
model):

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

The model's equation, evaluated on the parameter files of these runs (a
calculation that is not committed), gives every fine word of the transistors
for a pedestal from 104 to 264 uV at typical, from -69 to 94 uV at slow_cold
and from 262.5 to 273 uV at fast_hot. The measured pedestal lies inside the
first two. At fast_hot it is 26 uV (0.15 fine LSB) above the narrow window,
which is why two words there are still a code apart.

Two candidates for a further attempt were checked at fast_hot with the design
deck pedestal_drift of the design configuration, which holds the weights
testbench's controls without the weight steps and reads the difference over
the ten cycles after TOP falls. With the comparator clocked (``--at
clocked=1``, LEN high from the fall of SMP and the clock running) the pedestal
at the range decision read 0.39 uV lower than with the latch held in reset, so
latch kickback adds nothing that matters. From the range decision to the last
decision, nine cycles later, it drifted by +0.37 uV, against a fine LSB of
171 uV at the comparator, so the model takes no drift term.
