SAR logic
=========

baira_sar is the synthesisable SystemVerilog logic that sequences a
conversion, takes the range decision, runs the nine-bit search and assembles
the 12-bit word. It acts on rising clock edges, except for the release of the
top plates on the falling edge of cycle 1. The comparator's latch evaluates
on falling edges while LEN is high, and the logic samples DEC on the next
rising edge. Every register has an asynchronous clear on PD.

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
   * - flag
     - 0
     - range decision of the running conversion
   * - top_rise, top_fall
     - 1, 1
     - rising- and falling-edge halves of TOP, which is their AND

Conversion
----------

A conversion takes 12 cycles of 83.3 ns. The row of a cycle gives the
outputs from its rising edge on. Conversions follow back to back.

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
     - all ones
     - 0
     - 1
     - flag = dec (signal above FS/8), COARSE = flag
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

The dummy hi[0] is high only in cycle 2. The nine-bit result B is hi[9:1]
after the last decision.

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

PDA falls with PD, so the bias wakes at once. The release passes through the
two-flop synchroniser, and cycle 0 of the first conversion starts on the third
rising edge after PD falls. The first word is therefore updated on the
fifteenth rising edge after PD falls, 14 to 15 cycles (1.17 to 1.25 us) after
it.

Icarus runs the clear on a rising edge of pd. A deck that starts in
power-down must raise PD after time zero, because a PD that is high from the
operating point leaves the registers unknown until the first clock edge.

Digital boundary
----------------

baira_digital holds the d_cosim instance, its bridges and the kit cells on
VDDD at both sides. Its ports are, in order: CLK PD DEC SMP TOP HI9 to HI0
COARSE LEN PDA DATA11 to DATA0 RANGE VALID VDDD VSS.

CLK, PD and DEC each load the input of an sg13g2_buf_1, whose output the
adc_bridge reads. Every output leaves through a dac_bridge into a kit buffer
that drives the pin.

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
     - sg13g2_buf_8 on SMP, sg13g2_buf_4 on TOP and HI9, sg13g2_buf_2 on HI8,
       sg13g2_buf_1 on every other pin

The adc_bridge thresholds are equal because a bridge that passes the unknown
state gives Icarus two posedges on every clock edge. The bridge models use
the global parameter vddd, which signoff sets at each corner.

Testbench
---------

logic_cosim runs baira_digital alone. CLK and PD come from vddd through 50 Ohm
with 1 ns edges, and DEC from a PWL pattern on vdd through 1 kOhm into the
kit buffer of the DEC pin and 5 fF of wire. PD is high for three cycles and
released, and three conversions follow (fine 357, coarse 1692, fine 170). The
deck checks every output at 77 points: power-down before and after the first
clock edges, the released idle cycle, both halves of every cycle of the three
conversions, and the cycle that carries the last word. It also measures the
delay from the falling CLK edge of cycle 1 to the fall of TOP, which must lie
within 1 ns. It prints the words read while VALID is high and cosim_errors,
the count of misses.

.. list-table::
   :header-rows: 1
   :widths: 16 18 14 14 14 12 12

   * - Corner
     - top_fall_delay
     - word1
     - word2
     - word3
     - cosim_errors
     - CPU
   * - typical
     - 0.50 ns
     - 357
     - 1692
     - 170
     - 0
     - 30 to 39 s
   * - slow_cold
     - 0.66 ns
     - 357
     - 1692
     - 170
     - 0
     - 30 s
   * - fast_hot
     - 0.42 ns
     - 357
     - 1692
     - 170
     - 0
     - 31 s

RANGE read 0, 1 and 0 for the three words at every corner. The figures come
from the schematic of the boundary cells with the logic under Icarus. The
deck was also run against three altered copies of the logic outside the
project (a coarse pad of 000, TOP released on the rising edge, TOP low in
power-down), and each gave a non-zero cosim_errors.

Logic bench
-----------

benches/logic_tb.sv runs baira_model, which is rtl/baira_sar.sv around the
real-number model of the analog path, in Icarus with the ideal parameter set
tests/cases/model_params_nominal.txt and the model's noise and kT/C off. VINN
is 0.2 V, and each input is given as the signal above it. A new input is
applied 20 ns after LEN rises, when the running conversion has already
sampled its own, so every word is compared with the input that was on VINP
when TOP fell. The ideal word of a signal s is floor(s / 195.3125 uV) below
100 mV and {floor(s / 1.5625 mV), 100} from 100 mV up.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Check
     - Stimulus
     - Expected
   * - fine words
     - code centres of 25 fine codes: 0, 511, every bit set alone and
       cleared alone, and a few in between
     - {000, B}, RANGE low
   * - coarse words
     - code centres of 23 coarse codes from 64 to 511: the three upper bits
       set alone, each lower bit set beside 64, and every bit cleared alone
     - {B, 100}, RANGE high
   * - range flag
     - 100 mV less and more 0.3 fine LSB, twice in turn, so the flag is
       approached from both sides
     - 511 with RANGE low, 516 with RANGE high
   * - clipping
     - -5 mV and 805 mV
     - 0 and 4092
   * - VALID
     - every word
     - high for one cycle, 12 cycles after the previous VALID, and DATA and
       RANGE change only on the edge that raises it
   * - power-down entry
     - PD raised in each cycle 0 to 11 of a conversion, a quarter cycle after
       the rising edge in even cycles and three quarters after it in odd ones
     - the levels of the power-down table 1 ns later and three cycles later,
       no VALID while PD is high, and no word from the aborted conversion
   * - release
     - PD falls 30 ns after a rising edge, 13 times
     - PDA low 1 ns later, every other control still at its power-down level
       one cycle later, the first VALID 14 to 15 cycles after PD falls, with
       its word right

A word that is still due five conversions after the last input was queued
counts as a failure, so a sequencer that stops ends the run with a count instead of a
hang. Every failed check is printed on a line that starts with ``fail:``, and
the bench ends with ``checks`` and ``failures``.

Reset test
----------

benches/logic_reset_tb.sv instantiates baira_sar alone. CLK, PD and DEC start
unknown. PD is then raised with the clock still unknown, because a clock that
does not yet run at power-up leaves only the asynchronous clear to set the
registers. The clock then runs for six cycles with DEC still unknown, after
which DEC is made known, PD is released, and four conversions follow with a
pseudo-random DEC pattern. All 29 output bits are sampled 126 times: ten times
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
     - 0 of 2089 checks
     - ``signoff sim signoff/baira.toml logic``, clean logic
   * - unknown_outputs
     - 0 of 3654 bits
     - the same run
   * - failures, coarse pad fault
     - 48
     - tests/test_logic.py, on a copy patched with
       tests/faults/coarse_pad_000.patch, in the same pytest run as the clean
       logic, and the fault's own run under ``signoff run signoff/baira.toml
       --only faults``
   * - unknown_outputs, DATA left out of the clear
     - 336
     - tests/test_logic.py, 12 bits at 28 samples up to the first word

Both benches together take about 1.5 s of CPU.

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
     - 6.255 ns (slow), 7.348 ns (fast)
     - ``make flow``, routed and extracted
   * - hold_slack_ns
     - 0.459 ns (slow), 0.071 ns (fast)
     - the same run
   * - violations
     - 0
     - the same run
   * - derate_pct
     - 5.0 % at both corners
     - the same run
   * - die
     - 134.9 um square, 61 % of the core used
     - the same run
   * - cells
     - 47 registers, 69 hold buffers
     - the same run

The setup slack is set by the settling budget of the outputs, and the worst
hold path is between registers at the fast corner. The run takes about
2.3 minutes of CPU.
