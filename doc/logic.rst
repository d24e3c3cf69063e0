SAR logic
=========

baira_sar is the synthesisable SystemVerilog logic that sequences a
conversion, takes the range decision or the range that RANGE_MODE forces,
runs the nine-bit search and assembles the 12-bit word. It acts on rising
clock edges, except for the release of the top plates on the falling edge of
cycle 1. The comparator's latch evaluates on falling edges while LEN is high,
and the logic samples DEC on the next rising edge. Every register has an asynchronous clear on PD.

In the converter the logic runs under Icarus through the d_cosim model of
ngspice, inside the parent subcircuit baira_digital. ``make`` compiles
rtl/baira_sar.sv into build/rtl/baira_sar.vvp, which must exist before any
deck that includes baira_digital is run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 12 56

   * - Port
     - Direction
     - Width
     - SPICE pin
     - Function
   * - clk
     - in
     - 1
     - CLK
     - 12 MHz conversion clock
   * - pd
     - in
     - 1
     - PD
     - power-down, and asynchronous clear of every register
   * - dec
     - in
     - 1
     - DEC
     - comparator decision, 1 when the signal is above the DAC level
   * - range_mode[1:0]
     - in
     - 2
     - RANGE_MODE1, RANGE_MODE0
     - static range mode: 00 and 11 automatic, 01 fine only, 10 coarse only
   * - smp
     - out
     - 1
     - SMP
     - bottom plates on the inputs
   * - top
     - out
     - 1
     - TOP
     - top plates on VCM
   * - hi[9:0]
     - out
     - 10
     - HI9 to HI0
     - P bottom plate at VREFH when high, at VRL when low. hi[9] is the
       256-unit group (BP8), hi[1] the unit (BP0), hi[0] the dummy (BPD)
   * - coarse
     - out
     - 1
     - COARSE
     - VREFH at VRH when high, at VRF when low
   * - len
     - out
     - 1
     - LEN
     - latch clock enable
   * - pda
     - out
     - 1
     - PDA
     - bias power-down, equal to pd without a register
   * - data[11:0]
     - out
     - 12
     - DATA11 to DATA0
     - last converted word
   * - range_flag
     - out
     - 1
     - RANGE
     - range of the last word, 1 for coarse
   * - valid
     - out
     - 1
     - VALID
     - high for the one cycle after a word is updated

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Clear
     - Content
   * - release_sync[1:0]
     - 00
     - two-flop synchroniser of the PD release
   * - busy
     - 0
     - a conversion is running
   * - cycle[3:0]
     - 0
     - cycle of the conversion, 0 to 11
   * - trial[9:0]
     - 0
     - one-hot bit under trial
   * - mode[1:0]
     - 00
     - range_mode, taken on the rising edge that starts a conversion and held
       to its end
   * - flag
     - 0
     - range used by the running conversion, 1 for coarse
   * - top_rise, top_fall
     - 1, 1
     - rising- and falling-edge halves of TOP, which is their AND

Conversion
----------

A conversion takes 12 cycles of 83.3 ns. The row of a cycle gives the
outputs from its rising edge on. Conversions follow back to back. The rising
edge that starts cycle 0 also takes range_mode into mode.

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 18 12 8 32

   * - Cycle
     - SMP
     - TOP
     - HI[9:0]
     - COARSE
     - LEN
     - Decision taken at the next rising edge
   * - 0
     - 1
     - 1
     - 0
     - 0
     - 0
     - none
   * - 1
     - 1
     - 1, then 0 from the falling edge
     - 0
     - 0
     - 0
     - none
   * - 2
     - 0
     - 0
     - 11_1000_0000
     - 0
     - 1
     - flag = dec (signal above 87.5 mV) in the automatic modes, 0 in fine
       only, 1 in coarse only, and COARSE = flag
   * - 3
     - 0
     - 0
     - 10_0000_0000
     - flag
     - 1
     - hi[9] kept if dec = 1, hi[8] set
   * - 4 to 10
     - 0
     - 0
     - kept bits and the trial bit
     - flag
     - 1
     - trial bit kept if dec = 1, next lower bit set
   * - 11
     - 0
     - 0
     - kept bits and hi[1]
     - flag
     - 1
     - hi[1] kept if dec = 1, word, RANGE and VALID updated

The dummy hi[0] is never set, so BPD stays at VRL. The nine-bit result B is
hi[9:1] after the last decision.

Word format
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Range
     - RANGE
     - DATA[11:0]
     - 12-bit LSB of one step of B
   * - fine
     - 0
     - {000, B}
     - 1
   * - coarse
     - 1
     - {B, 100}
     - 8

A coarse word lies in the middle of its eight 12-bit codes.

Range modes
-----------

In the range cycle the 256-, 128- and 64-unit groups (448 of the 512 units)
are placed on VREFH = VRF and the rest stay at VRL, so the automatic decision
sets the flag for signals above 87.5 mV, 7/8 of FS/8. The fine range still
spans 0 to 100 mV, so a decision that is wrong by up to 12.5 mV still gives a
word within the fine or coarse error of the ideal code. In the automatic
modes fine words 448 to 511 occur only after a decision that erred low.

The logic takes RANGE_MODE on the rising edge that starts a conversion (the
one that raises SMP) and holds it to the end of the conversion, so a change
acts on the next conversion. The forced modes keep the 12-cycle timing. Their
range cycle runs as usual and its decision is ignored. RANGE reports the
range used.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - RANGE_MODE
     - Range
     - Words
   * - 00, 11
     - fine below 87.5 mV, coarse from 87.5 mV up
     - {000, B} from 0 to 447, {B, 100} from 452 to 4092
   * - 01
     - fine only
     - {000, B} from 0 to 511. Signals above 100 mV give 511
   * - 10
     - coarse only
     - {B, 100} from 4 to 4092, coarse B below 64 included

The pins are not synchronised, so they must not change close to the rising
edge that starts a conversion. The flow times them as settled within 8.3 ns
after a rising edge. A change that meets the start edge can leave the two
bits of mode on different sides of it, and a change from 00 to 11 would then
run one conversion in a forced mode.

Power-down and release
----------------------

While PD is high the outputs hold these levels. Apart from PDA they hold them
until the release.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Output
     - Level
   * - PDA
     - 1
   * - TOP
     - 1
   * - SMP, HI[9:0], COARSE, LEN
     - 0
   * - DATA[11:0], RANGE, VALID
     - 0

PD clears the held mode with every other register, so the first conversion
after the release takes RANGE_MODE afresh. PDA falls with PD, so the bias
wakes at once. The release passes through the two-flop synchroniser, and
cycle 0 of the first conversion starts on the third rising edge after PD
falls. The first word is therefore updated on the fifteenth rising edge after
PD falls, 14 to 15 cycles (1.17 to 1.25 us) after it.

PD is the only clear, and no register has a reset of its own, which is why
the datasheet requires PD high while the supplies come up (Power-up). If PD
stays low from power-up instead, the sequencer runs from its power-up state.
Read from the source and not simulated, that state can leave VALID high until
the synchroniser has passed the release (the third rising edge at the
latest). A set busy flag with any of the sixteen counts then ends a
conversion that the sequencer did not start, with VALID, on the 18th rising
edge at the latest. The conversion that starts on that edge is a whole one,
and every word from it on is right. No bench runs the logic from an unknown
state with PD low.

Icarus runs the clear on a rising edge of pd. A deck that starts in
power-down must raise PD after time zero, because a PD that is high from the
operating point leaves the registers unknown until the first clock edge.

Digital boundary
----------------

baira_digital holds the d_cosim instance, its bridges and the kit cells on
VDDD at both sides. Its ports are, in order: CLK PD DEC RANGE_MODE1
RANGE_MODE0 SMP TOP HI9 to HI0 COARSE LEN PDA DATA11 to DATA0 RANGE VALID
VDDD VSS.

CLK, PD, DEC, RANGE_MODE1 and RANGE_MODE0 each load the input of an
sg13g2_buf_1, whose output the adc_bridge reads. The d_cosim inputs follow
the input ports of baira_sar in their declared order, with range_mode[1]
ahead of range_mode[0]. Every output leaves through a dac_bridge into a kit
buffer that drives the pin.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Element
     - Setting
   * - adc_bridge
     - in_low = in_high = 0.5 vddd, rise_delay = fall_delay = 10 ps
   * - d_cosim
     - simulation = ivlng, delay = 200 ps (about a kit flip-flop's clock to
       output), sim_args = $ROOT/build/rtl/baira_sar.vvp
   * - dac_bridge
     - out_low = 0, out_high = vddd, out_undef = 0.5 vddd, t_rise = t_fall =
       80 ps, input_load = 1 fF
   * - output buffers
     - sg13g2_buf_4 on TOP and HI9, sg13g2_buf_2 on HI8, sg13g2_buf_1 on
       every other pin

The adc_bridge thresholds are equal because a bridge that passes the unknown
state gives Icarus two posedges on every clock edge. The bridge models use
the global parameter vddd, which signoff sets at each corner.

Testbench
---------

logic_cosim runs baira_digital alone. CLK, PD, RANGE_MODE1 and RANGE_MODE0
come from vddd through 50 Ohm, CLK and PD with 1 ns edges, and DEC from a PWL
pattern on vdd through 1 kOhm into the kit buffer of the DEC pin and 5 fF of
wire. PD is high for three cycles and released, and five conversions follow.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 16 34

   * - Conversion
     - RANGE_MODE
     - Range decision (DEC in cycle 2)
     - Word, RANGE
     - Set
   * - 1
     - 00
     - 0
     - 357, 0
     - at the start
   * - 2
     - 00
     - 1
     - 1692, 1
     -
   * - 3
     - 00
     - 0
     - 170, 0
     -
   * - 4
     - 01
     - 1, ignored
     - 486, 0
     - cycle 1 of conversion 3
   * - 5
     - 10
     - 0, ignored
     - 52, 1
     - cycle 1 of conversion 4

Each mode change lands ahead of the range decision of the running conversion,
which must not see it. A forced mode that is ignored, read from the pins in
cycle 2, or taken with the two mode inputs in the wrong order gives another
word in conversion 4 or 5. The deck checks every output at 125 points:
power-down before and after the first clock edges, the released idle cycle,
both halves of every cycle of the five conversions, and the cycle that
carries the last word. HI must read 11_1000_0000 in every range cycle. The
deck also measures the delay from the falling CLK edge of cycle 1 to the fall
of TOP, which must lie within 1 ns. It prints the words and RANGE read while
VALID is high and cosim_errors, the count of misses.

.. list-table::
   :header-rows: 1
   :widths: 16 18 32 14 20

   * - Corner
     - top_fall_delay
     - word1 to word5
     - cosim_errors
     - CPU
   * - typical
     - 0.50 ns
     - 357, 1692, 170, 486, 52
     - 0
     - 51 s
   * - slow_cold
     - 0.67 ns
     - 357, 1692, 170, 486, 52
     - 0
     - 43 s
   * - fast_hot
     - 0.42 ns
     - 357, 1692, 170, 486, 52
     - 0
     - 46 s

RANGE read 0, 1, 0, 0 and 1 at every corner. The figures come from
``signoff sim design/baira_design.toml logic_cosim --corner CORNER``, with the
schematic of the boundary cells and the logic under Icarus. The same deck was
run on a copy of baira_digital outside the project with range_mode[1] and
range_mode[0] swapped in the d_cosim input vector, and read 3892 and 6 for
words 4 and 5 with 92 misses. An earlier version of the deck, with the first
three conversions only, was run against three altered copies of the logic
(a coarse pad of 000, TOP released on the rising edge, TOP low in
power-down), and each gave a non-zero cosim_errors.

Logic bench
-----------

benches/logic_tb.sv runs baira_model, which is rtl/baira_sar.sv around the
real-number model of the analog path, in Icarus with the ideal parameter set
tests/cases/model_params_nominal.txt and the model's noise and kT/C off. VINN
is 0.2 V, and each input is given as the signal above it. A new input and the
mode of the next conversion are applied 20 ns after LEN rises, when the
running conversion has already sampled its input and taken its mode, so every
mode change falls in the middle of a conversion. Each word is compared with
the input that was on VINP when TOP fell and with the mode that the pins
showed when SMP rose.

The ideal word of a signal s is the fine word floor(s / 195.3125 uV) or the
coarse word {floor(s / 1.5625 mV), 100}, each with B clipped to 0 to 511.
Fine only gives the fine word, coarse only the coarse word, and the automatic
modes the fine word below 87.5 mV and the coarse word from 87.5 mV up. RANGE
must be high exactly when the coarse word is expected.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Check
     - Stimulus
     - Expected
   * - fine words
     - code centres of 25 fine codes in fine only: 0, 511, every bit set
       alone and cleared alone, and a few in between. The 18 of them below
       448 again in mode 00
     - {000, B}, RANGE low
   * - coarse words
     - code centres of 23 coarse codes from 64 to 511 in modes 00 and 11 in
       turn, and of 24 coarse codes from 0 to 511 in coarse only, with every
       bit set alone and cleared alone
     - {B, 100}, RANGE high
   * - automatic decision
     - 87.5 mV less and more 0.3 fine LSB, in modes 00 and 11, so the flag
       is approached from both sides, then coarse codes 56, 60 and 63, and
       100 mV less and more 0.3 fine LSB
     - 447 with RANGE low, 452 with RANGE high, coarse words, 508 and 516
   * - fine only above the fine range
     - 100 mV less and more 0.3 fine LSB, 150 mV and 400 mV, and 95.02 mV
     - 511, and 486 at 95.02 mV, RANGE low
   * - clipping
     - -5 mV and 805 mV in each mode
     - 0 and 4092 in the automatic modes, 0 and 511 in fine only, 4 and
       4092 in coarse only
   * - mode change
     - the 12 ordered pairs of different modes, each mode set in cycle 2 of
       the conversion ahead of the one it is meant for, once at 95.02 mV and
       once at 50.098 mV
     - the word of the mode taken at the start of each conversion
   * - scrambled mode pins
     - each mode at 95.02 mV and 50.098 mV, with the pins set to the three
       other modes in turn at every falling edge of the conversion
     - the word of the mode taken at the start of the conversion
   * - VALID
     - every word
     - high for one cycle, 12 cycles after the previous VALID, and DATA and
       RANGE change only on the edge that raises it
   * - power-down entry
     - PD raised in each cycle 0 to 11 of a conversion in each of the four
       modes, a quarter cycle after the rising edge in even cycles and three
       quarters after it in odd ones
     - the held mode equal to the pins before PD, then the levels of the
       power-down table and a held mode of 00 1 ns later and three cycles
       later, no VALID while PD is high, and no word from the aborted
       conversion
   * - release
     - PD falls 30 ns after a rising edge, 49 times, with the pins left at
       the mode of the aborted conversion
     - PDA low 1 ns later, every other control and the held mode still at
       their power-down levels one cycle later, the first VALID 14 to 15
       cycles after PD falls, with its word right

A word that is still due five conversions after the last input was queued
counts as a failure, so a sequencer that stops ends the run with a count
instead of a hang. Every failed check is printed on a line that starts with ``fail:``, and
the bench ends with ``checks`` and ``failures``.

Reset test
----------

benches/logic_reset_tb.sv instantiates baira_sar alone. CLK, PD, DEC and
RANGE_MODE start unknown. PD is then raised with the clock still unknown,
because a clock that does not yet run at power-up leaves only the
asynchronous clear to set the registers. The clock then runs for six cycles
with DEC and RANGE_MODE still unknown, after which both are made known
(RANGE_MODE at 01), PD is released, and four conversions follow with a
pseudo-random DEC pattern. RANGE_MODE takes a pseudo-random value every 12
cycles, in the middle of a conversion, and the conversions after the release
start in modes 01, 00, 11, 10 and 10. All 29 output bits are sampled 126 times: ten times
with the clock unknown, twice a cycle with the clock running in power-down,
and twice a cycle after the release. ``unknown_outputs`` is the number of bits
found x or z over all samples, with each one printed.

Runs
----

benches/logic.py compiles both benches from source with iverilog into
$SIGNOFF_DIR (build/logic for ``make logic-bench``), runs them, and prints
``failures`` and ``unknown_outputs``. It exits non-zero when a source or the
parameter file is missing, a compile or a simulation fails, or a figure is
missing or printed twice. The logic bench of signoff/baira.toml runs it with
no corner, because no analog corner bears on an Icarus run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Figure
     - Value
     - Run
   * - failures
     - 0 of 7321 checks
     - ``signoff sim signoff/baira.toml logic``, clean logic
   * - unknown_outputs
     - 0 of 3654 bits
     - the same run
   * - failures, coarse pad fault
     - 159
     - tests/test_logic.py, on a copy patched with
       tests/faults/coarse_pad_000.patch, in the same pytest run as the clean
       logic. Each of the 159 coarse words fails its word check alone
   * - failures, held mode left out of the clear
     - 148
     - tests/test_logic.py, four power-down level checks at each of the 36
       power-downs entered in modes 01, 10 and 11, and at the first, where
       the mode is still unknown
   * - failures, mode read from the pins in cycle 2
     - 40
     - tests/test_logic.py, word and RANGE of the 20 conversions whose
       decision the pins of a mode change or a scramble alter
   * - unknown_outputs, DATA left out of the clear
     - 336
     - tests/test_logic.py, 12 bits at 28 samples up to the first word

The coarse pad fault's own run under ``signoff run signoff/baira.toml --only
faults`` has not been repeated with this bench. Both benches together take
about 0.3 s of CPU (``python3 benches/logic.py --out build/logic``).

Flow
----

flow/run.py runs the stock OpenROAD flow on baira_sar with the kit's
sg13g2_stdcell cells (``make finish`` of $FLOW_HOME with
DESIGN_CONFIG=flow/config.mk and WORK_HOME=build/flow, which is emptied first).
Synthesis reads the SystemVerilog with read_slang. The flow places, builds the
clock tree, routes, inserts fillers and metal fill, and extracts the routed
parasitics with the platform's OpenRCX rules. The script then times
6_final.odb with 6_final.spef in one openroad session a corner, with the slow
(1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty of sg13g2_stdcell,
propagated clocks and a derate of 5 % early and late. It prints the worst
setup and hold slack over both corners, the sum of routing DRC violations,
antenna violations and max slew, capacitance and fanout violations at both
corners, and the derate measured as the change of the arrival at data[0]
with and without it.

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the flow repairs both corners
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - the flow's repair, with both corners in one session, and the timing
       of one corner a session differ by some tens of ps
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cell grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - with the tracks above, routing takes about a third of the time
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 %, 0.7
     - a die of 135 um square that still routes without a violation
   * - NUM_CORES
     - 1
     - one thread a run

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Setting and reason
   * - clk
     - 83.333 ns, uncertainty 0.2 ns. top_fall, on the falling edge, gets half
       a cycle from the sequencer and is timed as it stands
   * - inputs
     - driven by sg13g2_buf_1, as by the boundary cells of baira_digital
   * - dec
     - 0 to 20 ns after the falling edge, because the latch evaluates on the
       fall and its SR latch holds DEC until the next evaluation
   * - RANGE_MODE
     - 0 to 8.3 ns after the rising edge, with a hold check. The pins are
       static and taken only on the edge that starts a conversion, so they
       are given the settling time of the outputs
   * - outputs
     - 20 fF each, settled 8.3 ns (a tenth of a cycle) after their edge.
       TOP is judged at the edge opposite the one that launched it
   * - SMP, TOP, HI, COARSE, LEN
     - no hold check, because the switch drivers store nothing
   * - PD
     - at most 10 ns to every register and to PDA, and no hold check, because
       the release reaches the sequencer only through the two-flop
       synchroniser while every other register holds its cleared value
   * - PD to the clocked outputs
     - false path, because PD forces their power-down levels without a clock
       and its fall changes none of them

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - setup_slack_ns
     - 6.282 ns (slow), 7.358 ns (fast)
     - ``python3 flow/run.py --work build/flow``, routed and extracted
   * - hold_slack_ns
     - 0.463 ns (slow), 0.080 ns (fast)
     - the same run
   * - violations
     - 0
     - the same run
   * - derate_pct
     - 5.0 % at both corners
     - the same run
   * - die
     - 140.0 um square, 60 % of the core used
     - the same run
   * - cells
     - 49 registers, 73 hold buffers
     - the same run

The setup slack is set by the settling budget of the outputs, and the worst
hold path is between registers at the fast corner. The hold check of
RANGE_MODE at an input delay of 0 costs three hold buffers on each pin, and
its paths keep 0.43 ns of hold slack at the fast corner with the derate. The
run takes about 2.3 minutes of CPU.
