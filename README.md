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
| baira_nonoverlap | the sampling gates of every bottom-plate switch and the reference enable, made once with break-before-make, drawn by layout/baira_nonoverlap.py |
| baira_bitswitch_u256 to baira_bitswitch_u1 | one P bottom plate: TG to VINP on the shared sampling gates, TG to VREFH and nmos to VRL interlocked with each other; nine sizes, written by spice/bitswitch_netlist.py and drawn by layout/baira_bitswitch.py from sizing/tables/bitswitch_groups.csv |
| baira_sampler | top-plate TGs to VCM, the N array's bottom-plate switches, drawn by layout/baira_sampler.py with the top switches mirrored on one gate wire |
| baira_refsel | VREFH from VRH or VRF, drawn by layout/baira_refsel.py |
| baira_preamp, baira_latch | NMOS-pair preamplifier with band-limiting load, StrongARM latch with SR hold, drawn by layout/baira_preamp.py and layout/baira_latch.py with common-centroid pairs and mirrored nodes |
| baira_bias | diode input on IBIAS, gated by PDA, drawn by layout/baira_bias.py |
| baira_sar | SystemVerilog sequencing, range flag and mode, word assembly, power-down |
| baira_analog | the analog core: every analog leaf placed as drawn and the wires between them, drawn by layout/baira_analog.py with the TOPP and TOPN routes mirrored over grounded shields |
| baira_comparator, baira_digital, baira_adc | parents |

A fine result is the word {000, B} and a coarse result {B, 100}.

## Results

Figures from one `.ci/run` on a clean clone of commit 96aa821. Every row of the
specification is met at every corner it names, and every configuration ended
SIGNOFF PASS: signoff/baira.toml, the analog core's signoff/analog.toml,
signoff/cdac.toml and the drawn cells' signoff/preamp.toml, latch.toml,
bias.toml, sampler.toml, nonoverlap.toml, refsel.toml and bitswitch.toml.
Every converter figure comes from the flat extraction of the drawn analog
core: layout/baira_analog.py places the array, the preamplifier, the latch,
the bias, the sampler, the reference selector, the non-overlap cell and the
nine bitswitch sizes as built from their layout scripts and draws the wires
between them, and the sign-off extracts the whole. The logic runs by
co-simulation. The sign-off's own table labels
the converter's figures as schematic, because the benches' kit buffers, which
stand for the logic's drivers, are simulated from their SPICE netlists with no
layout. The comparator figure comes from the drawn comparator and bias alone,
extracted. The model's figures come from the real-number model with
parameters from decks on the same circuit at the same corner and sample. Rows
marked own are the project's own rows in signoff/baira.toml, held to the
specification's error limits.

| Row | Limit | Worst figure | Corner | Margin | Run |
|---|---|---|---|---|---|
| typical_fine_error | 2 LSB | 0 LSB | typical | 2 LSB | convert_typical, extracted core |
| typical_coarse_error | 12 LSB | 1 LSB | typical | 11 LSB | convert_typical, extracted core |
| power | 200 uW | 51.3 uW | typical | 148.7 uW | convert_typical, extracted core |
| wake_conversion | 2 us | 1.211 us | slow_cold | 0.789 us | convert, three corners, extracted core |
| fine_error | 2 LSB | 0 LSB | every corner | 2 LSB | convert, three corners, extracted core |
| coarse_error | 12 LSB | 1 LSB | every corner | 11 LSB | convert, three corners, extracted core |
| offset | +/-8 mV | -2.73 mV | fast_hot, sample 10 | 5.27 mV | offset, 16 samples at each corner, extracted core |
| powerdown_current | 2 uA | 0.157 uA | fast_hot | 1.84 uA | powerdown, extracted core |
| comparator_offset_sigma (stretch) | 2 mV | 0.95 mV sigma | typical | 1.05 mV | comparator, 16 samples, drawn comparator and bias, extracted |
| dnl | +/-0.9 LSB | -0.285 LSB | typical, sample 4 | 0.615 LSB | model, plain and 8 samples at each corner |
| missing_codes | 0 | 0 | every run | 0 | model, plain and 8 samples at each corner |
| inl | +/-1.5 LSB | 0.347 LSB | fast_hot, sample 1 | 1.153 LSB | model, plain and 8 samples at each corner |
| dynamic_range | 70 dB | 75.51 dB | fast_hot | 5.51 dB | model, plain at each corner |
| fine_noise | 253 uV | 134.2 uV | fast_hot | 118.8 uV | model, plain at each corner |
| dynamic_range_stretch (stretch) | 74 dB | 75.51 dB | fast_hot | 1.51 dB | model, plain at each corner |
| model_agreement | 1 LSB | 0 LSB | every corner | 1 LSB | agreement, three corners, transistors with the extracted core against the model |
| logic_bench | 0 | 0 failures of 7321 checks | no corner | 0 | logic, model with the ideal parameter set, Icarus |
| logic_reset | 0 | 0 unknown outputs | no corner | 0 | logic, reset test in Icarus |
| logic_setup_slack | 0 ns | 6.282 ns | slow Liberty | 6.282 ns | flow, routed, 5% derate |
| logic_hold_slack | 0 ns | 0.080 ns | fast Liberty | 0.080 ns | flow, routed, 5% derate |
| logic_route_violations | 0 | 0 | | 0 | flow, routed |
| logic_derate | 5% | 5.0% | | 0 | flow, measured on the arrival at data[0] |
| forced_fine_error (own) | 2 LSB | 0 LSB | every corner | 2 LSB | agreement, three corners, extracted core |
| forced_coarse_error (own) | 12 LSB | 1 LSB | every corner | 11 LSB | agreement, three corners, extracted core |
| overlap_fine_error (own) | 2 LSB | 1 LSB | every run | 1 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_fine_missing (own) | 0 | 0 | every run | 0 | model, noise off, plain and 8 samples at each corner |
| overlap_coarse_error (own) | 12 LSB | 5 LSB | typical, sample 1 | 7 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_auto_fine_error (own) | 2 LSB | 1 LSB | every run | 1 LSB | model, noise off, plain and 8 samples at each corner |
| overlap_auto_coarse_error (own) | 12 LSB | 5 LSB | typical, sample 1 | 7 LSB | model, noise off, plain and 8 samples at each corner |
| goal on spec.dynamic_range (own) | 74 dB | 75.51 dB | fast_hot | 1.51 dB | the dynamic_range row's worst corner |
| weight_error (signoff/cdac.toml) | 0.1 unit | 0.050 unit | fast_hot | 0.050 unit | cdac_weights, three corners, extracted array |
| input_capacitance (signoff/preamp.toml) | 280 fF | 239.4 fF | slow_cold | 40.6 fF | preamp_input, both sides, three corners, extracted preamplifier |
| latch_trip (signoff/latch.toml) | +/-3 mV | -0.146 mV | fast_hot | 2.85 mV | latch_trip, three corners, extracted latch |
| bias_settling (signoff/bias.toml) | 250 ns | 168.3 ns | typical | 81.7 ns | bias_settle, three corners, extracted bias |
| sampler_pedestal (signoff/sampler.toml) | +/-500 uV | -14.1 uV | fast_hot | 486 uV | sampler_pedestal, three corners, extracted sampler |
| refsel_settling (signoff/refsel.toml) | 35 ns | 9.26 ns | slow_cold | 25.7 ns | refsel_settle, three corners, extracted reference selector |
| nonoverlap_delay (signoff/nonoverlap.toml) | 28 ns | 3.65 ns | slow_cold | 24.3 ns | nonoverlap_delay, three corners, extracted non-overlap cell |
| settle_u256 to settle_u1 (signoff/bitswitch.toml) | 35 ns | 27.78 ns (u256) | slow_cold | 7.2 ns | bitswitch_settle, each size with its group's load, three corners, extracted bitswitches |
| core_offset (signoff/analog.toml) | +/-1.0 mV | -0.0003 mV | every corner | 1.0 mV | offset without mismatch, three corners, extracted core |

LSB is a 12-bit LSB (195.3 uV) in the error rows and an LSB of the selected
range in the model's rows. The offset spans -2.34 to 1.56 mV at typical,
-2.15 to 1.37 mV at slow_cold and -2.73 to 2.54 mV at fast_hot, a sigma of
0.96, 0.84 and 1.19 mV against the plan's 1.6 mV. The core's extraction
lists the devices in another order than the leaves' did, so every mismatch
sample is a new draw; on the leaves the same bench gave a sigma of 1.82 and
2.24 mV at typical and fast_hot (commit 5c2319e). Both are estimates from 16
samples a corner, so the sigma budget stays open in signoff/pending. The total fine-range
noise at the input is 110.9, 100.5 and 134.2 uV and the dynamic range 77.2,
78.0 and 75.5 dB at typical, slow_cold and fast_hot. The model agrees with the
transistors word for word at every corner over all thirteen agreement inputs,
the forced ranges included. The overlap errors of an ideal converter are
up to 1 code for fine words and up to 5 for coarse words, because a coarse
word 8B + 4 lies -3 to +4 codes from the ideal 12-bit code and the mid-fine
reference adds its own quantization.

Planted faults, each run by the same sign-off:

| Fault | Aimed at | Result |
|---|---|---|
| IBIAS series switch left out of baira_bias, in its layout script and schematic, with a rebuild of the bias and the core | powerdown_current | caught, 5.26 uA at fast_hot on the extracted core |
| one BP8 unit on the BP7 track in the layout | LVS of baira_cdac, and LVS of the core after `make core LEAF=baira_cdac` | caught in both |
| the sampler's TOPN exit left out of the core's script | LVS of baira_analog | caught |
| coarse words padded with 000 in the logic | logic_bench | caught, 159 failures |
| band-limit capacitors left out of baira_preamp, in its layout script and schematic, with a rebuild of the preamplifier and the core | its own check, the noise estimate at fast_hot against the 74 dB goal (`make noise-goal`) | caught: "dynamic range below the 74 dB goal" (72.41 dB, 75.51 dB clean) |

The array passes the kit's DRC with no error and matches its schematic in LVS.
It covers 24,961 um2. On the extracted array each top plate's capacitance to
ground plus twice the TOPP to TOPN coupling is 294.6 fF (TOPP) and 303.6 fF
(TOPN) against the 350 fF budget, and the worst coupling of a P bottom-plate
net to TOPP outside its own units is 0.59 fF against 1 fF (cdac_weights,
typical). layout/rules.py finds no violation of LU.b or of the wide-metal
spacing rules on the built GDS.

The drawn preamplifier covers 1,960 um2, the latch 579 um2 and the bias
58 um2, each with zero DRC errors and an LVS match, and layout/rules.py finds
no violation on any drawn cell's GDS. The trip point of the drawn comparator
without mismatch is 0.008, 0.008 and 0.065 mV at the converter input at
typical, slow_cold and fast_hot, against the plan's 0.5 mV for the drawn
comparator and sampler. The sampler covers 249 um2, the reference selector
331 um2, the non-overlap cell 207 um2 and each bitswitch size 326 um2, each
with zero DRC errors and an LVS match. The analog core places every leaf and
draws the wires between them: 334.1 x 200.6 um (0.067 mm2), zero DRC errors,
an LVS match of 373 devices and 175 nets, and layout/rules.py clean. Its
wires add 12.5 fF to TOPP and 12.3 fF to TOPN, couple no digital net to a top
plate by more than 0.062 fF (SIN to TOPN) and no P bottom plate by more than
0.074 fF, and differ between TOPP and TOPN by 0.24 fF (`make core-budget`).
Its width misses the plan's share of the macro area and stands in
signoff/pending. On the core, one conversion of the mid-fine input without
mismatch reads -0.0003 mV of offset at every corner (signoff/analog.toml),
and the model's sampling pedestal is 54, 27 and 123 uV (model bench, plain
runs), against 111, 59 and 229 uV on the leaves with estimated wires. The
comparator's .noise estimate, preamplifier and
latch together, is 74.5, 64.7 and 96.6 uV rms at typical, slow_cold and
fast_hot against the 120 uV budget (the model bench's noise deck, extracted
cells). It is an estimate, because
ngspice has no periodic noise analysis. Each block's shortest testbench was
also run once at the four crossings of the design configuration (slow and cold
with typical passives, fast and hot at 1.08 V, slow devices with bcs passives,
fast devices with wcs passives), and every figure met its budget or row there.
Those runs predate the range overlap and the drawn comparator. The results are in the Crossings page of
doc/. The datasheet is doc/datasheet.rst, with the supply table, the charge
drawn from VRF and the capacitance that VINP samples.

The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies. The wake-up is shown by wake_conversion.

## Run times

CPU time of one ngspice run, one thread, from the clean-clone CI run of commit
96aa821, in which up to eight runs shared the 8-core machine. The runs are
timed from their folders' file times (from the deck or command's start to its
last log), which stand for their CPU time because each single-threaded run had
a core of its own. Every converter deck simulates the flat extraction of the
analog core. The five converter decks run with `set xtrtol=7`, which gives
ngspice back its default truncation tolerance that the XSPICE devices of the
co-simulation cut to 1. Every judged figure was compared under both settings,
and one offset sample moved by one code (the Run time page of doc/, section
Truncation tolerance).

| Bench | Simulated | CPU time |
|---|---|---|
| convert_typical, typical | 8.3 us, 100 clock cycles | 410 s (4.1 s a cycle) |
| convert, three corners | 6.3 us, 76 cycles | 325, 305 and 324 s at typical, slow_cold and fast_hot (4.28, 4.01 and 4.26 s a cycle), 15.9 CPU minutes |
| offset, one sample | 1.28 us | 49 to 76 s, 49.0 CPU minutes for the 48 |
| comparator, one sample | drawn comparator and bias alone | 25 to 36 s, 7.7 CPU minutes for the 16 |
| powerdown, fast_hot | 1 us | 45 s |
| model, one run | weights, comparator and noise decks, two forced sines of 100,000 conversions, the overlap record | 74 to 89 s, 36.6 CPU minutes for the 27 runs |
| agreement, one corner | parameter decks and the thirteen-input converter run (13.3 us, 160 cycles) | 739 to 817 s, 39.3 CPU minutes for the three corners |
| logic | logic bench and reset test in Icarus | under 1 s |
| flow | ORFS flow and slow and fast timing | 144 s |
| faults of signoff/baira.toml | the logic fault, the bias fault's powerdown rerun on the rebuilt core, the band-limit fault's check on a clean and a patched copy | 164 s of wall time |
| signoff/analog.toml | DRC, LVS and extraction of the core and its 16 leaves, the core's offset at three corners (57 to 63 s each), two LVS faults | about 90 s of wall time for its checks |
| signoff/cdac.toml and the seven cell configurations | DRC, LVS, extraction and each cell's row, the array's layout fault | under a minute of wall time each |

The whole `.ci/run` on a clean clone of commit 96aa821 took 2074 s of wall
time on 8 cores and 173.6 CPU minutes (171.8 user and 1.8 system), against the
plan's 180, which is about 87 minutes of wall time on 2 cores. The run before
it, on commit 190deb6 with the same circuits, took 2119 s and 181.9 CPU
minutes (180.0 user and 1.8 system), although two of its model runs stopped
early on the operating point that the next commit mended (failure note
weights-op-output-latch). Its offset runs took 57.8 CPU minutes and its
agreement 36.6, against 49.0 and 39.3 here, so the machine's speed alone
moves the total by about 5%, and the run stays near the
plan's 180 with little to spare.

The whole `.ci/run` on a clean clone of commit 2734c70, which changes only
the documents and pending rows from the run of 96aa821, was green with the
same figures in 2110 s and 177.8 CPU minutes (176.1 user and 1.8 system).
One on commit 4630e32, which changes no circuit, was green in 1917 s and
166.6 CPU minutes (164.9 user and 1.7 system).

The latest whole `.ci/run`, on a clean clone of commit 5801ee6, which changes
only the documents, was green in 2591 s of wall time on 8 cores and 216.9 CPU
minutes (214.7 user and 2.2 system). That is over the plan's 180, and about
108 minutes of wall time on 2 cores against CI's stop at 120. The circuits and
decks are those of 96aa821, and every bench took longer alike, timed from its
folders' file times as above: convert 394 to 417 s a corner, convert_typical
536 s, the offset runs 63.7 CPU minutes, the model bench 43.6 and the agreement
52.1 (976 to 1093 s a corner). Only the comparator runs, 7.7 CPU minutes, took
what they took before. The spread between these runs of the same circuits is
therefore about 30%, and the budget is pending as ci_cpu_time. The run's spec
table, written out by doc/results_table.py, gives the datasheet's results
table of 96aa821 figure for figure.

The core costs more than its leaves did. Four offset samples at typical, run
side by side on the core and on the leaves alone, without the wires between them (`make
leaves-compare BENCH=offset CORNER=typical SAMPLES=4`), took 275 and 252 s
together, 9% more on the core; the convert bench took 15.9 CPU minutes
here against 16.5 in the CI run of commit 5c2319e, on the leaves, and the
offset runs 49.0 against 47.2. The plan's saving of about 25 CPU minutes on
the converter runs is the truncation tolerance, taken before the core (the
Run time page of doc/, sections Analog core and Truncation tolerance). The
transistor benches (offset, convert, convert_typical, comparator and
powerdown) took 80.2 CPU minutes against the plan's line of 70 for them, the
model bench 36.6 against 30 and the agreement 39.3 against 30.

## Use

The project needs `signoff`, the sign-off command of this machine, besides
ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. The Python packages (pytest, NumPy, gdstk, KLayout's module and
matplotlib for the datasheet's curves) are installed from requirements.txt. Only a run whose last line reads SIGNOFF PASS is signed off.

Convert the eight inputs at typical on the extracted analog core and print the codes:

    make convert

Run the tests:

    make test

`bash .ci/run` installs the packages it needs, builds the logic and the GDS of
every drawn cell and of the analog core, runs the tests and the rule script, then `signoff run` on every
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
from the built GDS. `make cells` signs off every other drawn leaf alone
(signoff/preamp.toml, latch.toml, bias.toml, sampler.toml, nonoverlap.toml,
refsel.toml and bitswitch.toml) and then the analog core (signoff/analog.toml),
as CI does. `make core LEAF=baira_bias` redraws one leaf and then the core,
which holds a copy of every leaf, as the build step of a leaf's fault does, and
`make core-budget` writes the table of the wires between the core's cells from
its extraction less its leaves'. `make leaves-compare BENCH=... CORNER=...
SAMPLES=...` runs one bench on the core and, side by side, on its leaves alone. `make netlists` rewrites the
generated schematics of the array and of the bitswitch sizes.

The model, the logic and the flow have targets of their own:

    make model-check                  model on the ideal parameter set, both forced sines and the overlap record
    make model-bench CORNER=fast_hot  parameter decks and the model bench at one corner
    make agreement CORNER=typical     transistors against the model, thirteen inputs in three modes
    make noise-goal                   noise estimate at fast_hot against the 74 dB goal, the band-limit fault's check
    make fault-run FAULT=... FAULT_CELL=... FAULT_RUN=...  one planted fault in a patched copy, its cell and the core redrawn
    make offset-split                 the offset at typical with and without the switches' mismatch, same comparator draws
    make xtrtol-comparison            every judged converter figure at trtol 1 and at xtrtol 7, two whole spec runs
    make logic-bench                  self-checking logic bench and reset test
    make flow                         stock OpenROAD flow on the logic, slow and fast timing
    make plots RUN=build/signoff/baira  the datasheet's curves from a sign-off run

## Files

| Folder | Contents |
|---|---|
| spice/ | one cell a file, and the parents |
| layout/ | the gdstk script of the array, one KLayout script a drawn cell with their shared kit module, the core's assembly script, the picture script and the rule script |
| rtl/ | the SAR logic |
| model/ | the real-number model around the logic, its runner and the code-density script |
| benches/ | the ngspice decks, the bench sources, the code reader, the model's parameter runner, and the model, agreement and logic benches |
| flow/ | the OpenROAD configuration of the logic and its run and timing script |
| sizing/ | the gm/ID, switch and delay sweeps, the core's wiring budget and their generated tables |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| design/ | the configuration of the design decks, with the crossings |
| tests/ | tests of the project's own measurement code, with tests/cases/ |
| doc/ | the datasheet, block pages, the design review table, the design-failure notes, the script of the datasheet's curves and the run comparison script |
