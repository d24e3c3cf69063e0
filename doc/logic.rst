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
