# BAIRA

BAIRA is a pseudo-12-bit charge-redistribution SAR ADC hard macro on IHP SG13G2
for the column-shared readout of a capsule-endoscope image sensor. It converts a
0 to 0.8 V column signal at 1 MS/s from a 12 MHz clock. One comparison near
FS/8 picks the range, and a 9-bit search then resolves either the whole scale in
1.5625 mV steps or its bottom eighth in 195.3 uV steps, which gives 70 dB of
dynamic range from a 9-bit array. A power-down pin stops every static current
and the first conversion after release ends within 2 us.

The range decision and the search use the same comparator, the same top plates
and the same reference VRF. A static offset therefore moves the range threshold
and every code together, and codes stay consistent across the range boundary.
The threshold sits at 87.5 mV (7/8 of FS/8) while the fine range reaches
100 mV, so a range decision up to 12.5 mV wrong still gives a right word. Two
static pins, RANGE_MODE[1:0], select the automatic range (00 or 11), the fine
range alone (01) or the coarse range alone (10).

## Block diagram

```
 VINP ─1k─┬─[bitswitch x10]─ BP8..BP0,BPD ─┐
          │   (VINP | VREFH | VRL)         ├─[P array 256..1 + dummy]─ TOPP ─┐
 VRH ─┐   │                                │                                  ├─[preamp]─[StrongARM + SR]─ DEC
 VRF ─┴─[refsel]─ VREFH ───────────────────┘                                  │
 VRL ──────────────────────────────────────────────────────────────────────┐  │
 VINN ─1k─[sampler]─ BN ─[N array, plates joined]─ TOPN ───────────────────┼──┘
 VCM ─────[sampler: top plates to VCM]                                     │
 IBIAS ───[gated bias mirror]── NBIAS ── preamp tail                       │
 CLK, PD, RANGE_MODE ─[SAR logic]─ SMP ─[nonoverlap]─ SIN, SINB, REF, REFB ─▶ bitswitches, sampler
                     ─ TOP, HI[9:0], COARSE, LEN, PDA ─▶ switch drivers, comparator, bias
                     ─ DATA[11:0], RANGE, VALID
```

| Cell | Contents |
|---|---|
| baira_cdac | both arrays, 1024 cap_cmim units of 10 fF, drawn by layout/baira_cdac.py as one common-centroid layout with a ring of dummy units |
| baira_nonoverlap | the sampling gates of every bottom-plate switch and the reference enable, made once with break-before-make |
| baira_bitswitch | one P bottom plate: TG to VINP on the shared sampling gates, TG to VREFH and nmos to VRL interlocked with each other |
| baira_sampler | top-plate TGs to VCM, the N array's bottom-plate switches |
| baira_refsel | VREFH from VRH or VRF |
| baira_preamp, baira_latch | NMOS-pair preamplifier with band-limiting load, StrongARM latch with SR hold, drawn by layout/baira_preamp.py and layout/baira_latch.py with common-centroid pairs and mirrored nodes |
| baira_bias | diode input on IBIAS, gated by PDA, drawn by layout/baira_bias.py |
| baira_sar | SystemVerilog sequencing, range flag and mode, word assembly, power-down |
| baira_comparator, baira_analog, baira_digital, baira_adc | parents |

A fine result is the word {000, B} and a coarse result {B, 100}.

## Results

Figures from one `.ci/run` on a clean clone of commit 5fcee6d. Every row of the
specification is met at every corner it names, `signoff run signoff/cdac.toml`
ended SIGNOFF PASS, and `signoff run signoff/baira.toml` ended SIGNOFF OPEN,
with only the planted preamplifier fault open (see below). Every converter
figure comes from the whole converter with the extracted array: baira_cdac is
built from layout/baira_cdac.py and extracted by the sign-off, while every
other cell is simulated from its schematic (none of them is drawn yet) and the
logic runs by co-simulation. The sign-off's own table labels these figures as
schematic, because cells other than the array have no layout. The comparator
figure comes from the comparator alone, on its schematic. The model's figures
come from the real-number model with parameters from decks on the same circuit
(extracted array) at the same corner and sample. Rows marked own are the
project's own rows in signoff/baira.toml, held to the specification's error
limits.

| Row | Limit | Worst figure | Corner | Margin | Run |
|---|---|---|---|---|---|
| typical_fine_error | 2 LSB | 0 LSB | typical | 2 LSB | convert_typical, extracted array |
| typical_coarse_error | 12 LSB | 2 LSB | typical | 10 LSB | convert_typical, extracted array |
| power | 200 uW | 50.5 uW | typical | 149.5 uW | convert_typical, extracted array |
| wake_conversion | 2 us | 1.211 us | slow_cold | 0.789 us | convert, three corners, extracted array |
| fine_error | 2 LSB | 1 LSB | fast_hot | 1 LSB | convert, three corners, extracted array |
| coarse_error | 12 LSB | 3 LSB | fast_hot | 9 LSB | convert, three corners, extracted array |
| offset | +/-8 mV | 2.93 mV | fast_hot, sample 11 | 5.07 mV | offset, 16 samples at each corner, extracted array |
| powerdown_current | 2 uA | 0.159 uA | fast_hot | 1.84 uA | powerdown, extracted array |
| comparator_offset_sigma (stretch) | 2 mV | 1.01 mV sigma | typical | 0.99 mV | comparator, 16 samples, schematic |
| dnl | +/-0.9 LSB | -0.309 LSB | slow_cold, sample 3 | 0.591 LSB | model, plain and 8 samples at each corner |
| missing_codes | 0 | 0 | every run | 0 | model, plain and 8 samples at each corner |
| inl | +/-1.5 LSB | -0.332 LSB | slow_cold, sample 2 | 1.168 LSB | model, plain and 8 samples at each corner |
| dynamic_range | 70 dB | 75.57 dB | fast_hot | 5.57 dB | model, plain at each corner |
| fine_noise | 253 uV | 133.3 uV | fast_hot | 119.7 uV | model, plain at each corner |
| dynamic_range_stretch (stretch) | 74 dB | 75.57 dB | fast_hot | 1.57 dB | model, plain at each corner |
| model_agreement | 1 LSB | 1 LSB | fast_hot | 0 | agreement, three corners, transistors with the extracted array against the model |
| logic_bench | 0 | 0 failures of 7321 checks | no corner | 0 | logic, model with the ideal parameter set, Icarus |
| logic_reset | 0 | 0 unknown outputs | no corner | 0 | logic, reset test in Icarus |
| logic_setup_slack | 0 ns | 6.282 ns | slow Liberty | 6.282 ns | flow, routed, 5% derate |
| logic_hold_slack | 0 ns | 0.080 ns | fast Liberty | 0.080 ns | flow, routed, 5% derate |
| logic_route_violations | 0 | 0 | | 0 | flow, routed |
| logic_derate | 5% | 5.0% | | 0 | flow, measured on the arrival at data[0] |
| forced_fine_error (own) | 2 LSB | 1 LSB | fast_hot | 1 LSB | agreement, three corners, extracted array |
| forced_coarse_error (own) | 12 LSB | 3 LSB | fast_hot | 9 LSB | agreement, three corners, extracted array |
| overlap_fine_error (own) | 2 LSB | 1 LSB | every run | 1 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_fine_missing (own) | 0 | 0 | every run | 0 | model, noise off, plain and 8 samples at each corner |
| overlap_coarse_error (own) | 12 LSB | 6 LSB | fast_hot, sample 3 | 6 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_auto_fine_error (own) | 2 LSB | 1 LSB | every run | 1 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_auto_coarse_error (own) | 12 LSB | 6 LSB | fast_hot, sample 3 | 6 LSB | model, noise off, plain and 8 samples at each corner |
| goal on spec.dynamic_range (own) | 74 dB | 75.57 dB | fast_hot | 1.57 dB | the dynamic_range row's worst corner |
| weight_error (signoff/cdac.toml) | 0.1 unit | 0.050 unit | fast_hot | 0.050 unit | cdac_weights, three corners, extracted array |

LSB is a 12-bit LSB (195.3 uV) in the error rows and an LSB of the selected
range in the model's rows. The offset spans -1.37 to 1.76 mV at typical,
-1.17 to 1.56 mV at slow_cold and -1.95 to 2.93 mV at fast_hot. The total
fine-range noise at the input is 110.1, 99.7 and 133.3 uV and the dynamic
range 77.2, 78.1 and 75.6 dB at typical, slow_cold and fast_hot. The model
agrees with the transistors word for word at typical and slow_cold over all
thirteen agreement inputs, the forced ranges included, and at fast_hot three
fine words differ by one code. The overlap errors of an ideal converter are
up to 1 code for fine words and up to 5 for coarse words, because a coarse
word 8B + 4 lies -3 to +4 codes from the ideal 12-bit code and the mid-fine
reference adds its own quantization.

Planted faults, each run by the same sign-off:

| Fault | Aimed at | Result |
|---|---|---|
| IBIAS series switch left out of baira_bias | powerdown_current | caught, 5.26 uA at fast_hot |
| one BP8 unit on the BP7 track in the layout | LVS of baira_cdac | caught |
| coarse words padded with 000 in the logic | logic_bench | caught, 159 failures |
| band-limiting load left out of the preamplifier | the goal on spec.dynamic_range | not judged, listed in signoff/pending: the sign-off answers a fault aimed at the goals check with "not a check that can catch a fault". `make model-fault` stands in and gave dr_db 72.35 dB at fast_hot (74.12 at typical, 75.02 at slow_cold), below the goal's 74 dB |

The array passes the kit's DRC with no error and matches its schematic in LVS.
It covers 24,961 um2. On the extracted array each top plate's capacitance to
ground plus twice the TOPP to TOPN coupling is 294.6 fF (TOPP) and 303.6 fF
(TOPN) against the 350 fF budget, and the worst coupling of a P bottom-plate
net to TOPP outside its own units is 0.59 fF against 1 fF (cdac_weights,
typical). layout/rules.py finds no violation of LU.b or of the wide-metal
spacing rules on the built GDS.

The comparator's .noise estimate, preamplifier and latch together, is 73.6,
63.6 and 95.9 uV rms at typical, slow_cold and fast_hot against the 120 uV
budget (the model bench's noise deck, schematic). It is an estimate, because
ngspice has no periodic noise analysis. Each block's shortest testbench was
also run once at the four crossings of the design configuration (slow and cold
with typical passives, fast and hot at 1.08 V, slow devices with bcs passives,
fast devices with wcs passives), and every figure met its budget or row there.
Those runs predate the range overlap. The results are in the Crossings page of
doc/. The datasheet is doc/datasheet.rst, with the supply table, the charge
drawn from VRF and the capacitance that VINP samples.

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies. The wake-up is shown by wake_conversion.

## Run times

CPU time of one ngspice run, one thread, on the extracted array, from the
clean-clone CI run of commit 5fcee6d, in which up to eight runs shared the
8-core machine. The deck runs are timed from their folders' file times, which
stand for their CPU time because each single-threaded run had a core of its
own. The
model and agreement figures are the CPU times that the benches print.

| Bench | Simulated | CPU time |
|---|---|---|
| convert_typical, typical | 8.3 us, 100 clock cycles | 486 s (4.9 s a cycle) |
| convert, three corners | 6.3 us, 76 cycles | 373 to 397 s (4.9 to 5.2 s a cycle), 19.2 CPU minutes |
| offset, one sample | 1.28 us | 63 to 91 s, 59.2 CPU minutes for the 48 |
| comparator, one sample | comparator alone | 16 to 27 s, 5.6 CPU minutes for the 16 |
| powerdown, fast_hot, and its fault rerun | 1 us | 34 s each |
| model, one run | weights, comparator and noise decks, two forced sines of 100,000 conversions, the overlap record | 57 to 82 s, 27.6 CPU minutes for the 27 runs |
| agreement, one corner | parameter decks and the thirteen-input converter run (13.3 us, 160 cycles) | 835 to 887 s, 43.4 CPU minutes for the three corners |
| logic | logic bench and reset test in Icarus | under 1 s |
| flow | ORFS flow and slow and fast timing | 140 s |
| signoff/cdac.toml, DRC, LVS, extraction, weights and the layout fault | | about 20 s |

The transistor benches, faults included, add up to about 93 CPU minutes
against the plan's 95. The model bench took 27.6 against 30, and the logic
and flow 2.4 against 5. The agreement took 43.4 CPU minutes against its line
of 30: its transistor run now converts thirteen inputs from a power-down
release, 160 clock cycles, and at 5.0 to 5.2 s a cycle under a full machine
that alone costs more than the line. The whole run still stays inside the
plan's total. A converter cycle cost 4.2 to 4.7 s when fewer runs shared the
machine, so the cycle costs here include the machine's load.

The whole `.ci/run` on a clean clone of commit 5fcee6d took 1874 s of wall
time on 8 cores and 167.9 CPU minutes (166.5 user and 1.4 system), against the
plan's 180, which is about 85 minutes of wall time on 2 cores.

## Use

The project needs `signoff`, the sign-off command of this machine, besides
ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. The Python packages (pytest, NumPy, gdstk, KLayout's module and
matplotlib for the datasheet's curves) are installed from requirements.txt. Only a run whose last line reads SIGNOFF PASS is signed off.

Convert the eight inputs at typical on the extracted array and print the codes:

    make convert

Run the tests:

    make test

`bash .ci/run` installs the packages it needs, builds the logic and the array's
GDS, runs the tests and the rule script, then `signoff run` on every
configuration in signoff/, and prints signoff/pending, the list of rows and
parts not met or not built yet, and its wall and CPU time.

The design decks behind the block pages run outside CI from
design/baira_design.toml, one deck at one corner or each block's shortest
testbench at the four crossings:

    make design DECK=latch_delay CORNER=slow_cold
    make design DECK=input_capacitance CORNER=typical
    make crossings

`make array` runs the array's own sign-off (DRC, LVS and the extracted
weights), and `make picture` draws the PNG of every drawn cell for its page
from the built GDS. The other drawn cells are signed off alone by
`signoff run signoff/preamp.toml` (and latch.toml, bias.toml), as CI does.

The model, the logic and the flow have targets of their own:

    make model-check                  model on the ideal parameter set, both forced sines and the overlap record
    make model-bench CORNER=fast_hot  parameter decks and the model bench at one corner
    make agreement CORNER=typical     transistors against the model, thirteen inputs in three modes
    make noise-goal                   noise estimate at fast_hot against the 74 dB goal, the band-limit fault's check
    make xtrtol-comparison            every judged converter figure at trtol 1 and at xtrtol 7, two whole spec runs
    make logic-bench                  self-checking logic bench and reset test
    make flow                         stock OpenROAD flow on the logic, slow and fast timing
    make plots RUN=build/signoff/baira  the datasheet's curves from a sign-off run

## Files

| Folder | Contents |
|---|---|
| spice/ | one cell a file, and the parents |
| layout/ | the gdstk script of the array, one KLayout script a drawn cell with their shared kit module, the picture script and the rule script |
| rtl/ | the SAR logic |
| model/ | the real-number model around the logic, its runner and the code-density script |
| benches/ | the ngspice decks, the bench sources, the code reader, the model's parameter runner, and the model, agreement and logic benches |
| flow/ | the OpenROAD configuration of the logic and its run and timing script |
| sizing/ | the gm/ID, switch and delay sweeps and their generated tables |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| design/ | the configuration of the design decks, with the crossings |
| tests/ | tests of the project's own measurement code, with tests/cases/ |
| doc/ | the datasheet, block pages, the design review table, the design-failure notes, the script of the datasheet's curves and the run comparison script |
