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

The model's only offset is the comparator's static trip, 7 uV at every corner.
The converter holds more. A design run of the mid-fine conversion at fast_hot
(the offset testbench's body through the agreement run's header and cells)
read V(TOPP) - V(TOPN) = +212 uV before the first fine trial, where the model
puts -86 uV, so DEC rejected BP8. A design run of the weights testbench, with
both arrays sampling 0.2 V, read V(TOPP) - V(TOPN) moving by +207 uV at
typical, +97 uV at slow_cold and +378 uV at fast_hot between the sampled state
and 15 ns after TOP and SMP fell. Divided by the attenuation this is 1.2, 0.6
and 2.2 fine LSB at the input. The figure of that testbench does not match the
converter exactly, because its controls come through 50 Ohm with 1 ns edges
and not through the logic's buffers at the converter's timing, and the
transistors' codes at 19.629 and 96.000 mV at fast_hot point to about 1 to
2 LSB. Both design runs added measures to a copy of their testbench, and the
copies are not committed. With those sampling figures taken off v_os in a copy
of each corner's parameter file, the noiseless model converted the three fine
inputs to 255, 99 and 490 at typical (the transistors' words), 254, 98 and 489
at fast_hot and 255, 100 and 491 at slow_cold, so no word would differ by more
than 1.

Fix
---

None yet. The model needs a term for the offset that sampling leaves on the
top plates, measured with TOP and SMP driven as the logic drives them, or its
v_os taken from the whole converter. Both change the model and its parameter
file, and model_agreement stays missed at fast_hot until then.
