# BAIRA

BAIRA is a pseudo-12-bit charge-redistribution SAR ADC hard macro on IHP SG13G2
for the column-shared readout of a capsule-endoscope image sensor. It converts a
0 to 0.8 V column signal at 1 MS/s from a 12 MHz clock. One comparison against
FS/8 picks the range, and a 9-bit search then resolves either the whole scale in
1.5625 mV steps or its bottom eighth in 195.3 uV steps, which gives 70 dB of
dynamic range from a 9-bit array. A power-down pin stops every static current
and the first conversion after release ends within 2 us.

The range decision and the search use the same comparator, the same top plates
and the same reference VRF. A static offset therefore moves the FS/8 threshold
and every code together, and codes stay consistent across the range boundary.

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
 CLK, PD ─[SAR logic]─ SMP, TOP, HI[9:0], COARSE, LEN, PDA ─▶ switch drivers
                     ─ DATA[11:0], RANGE, VALID
```

| Cell | Contents |
|---|---|
| baira_cdac | both arrays, 1024 cap_cmim units of 10 fF |
| baira_bitswitch | one P bottom plate: TG to VINP, TG to VREFH, nmos to VRL, break-before-make drivers |
| baira_sampler | top-plate TGs to VCM, the N array's bottom-plate switches |
| baira_refsel | VREFH from VRH or VRF |
| baira_preamp, baira_latch | NMOS-pair preamplifier with band-limiting load, StrongARM latch with SR hold |
| baira_bias | diode input on IBIAS, gated by PDA |
| baira_sar | SystemVerilog sequencing, range flag, word assembly, power-down |
| baira_comparator, baira_analog, baira_digital, baira_adc | parents |

A fine result is the word {000, B} and a coarse result {B, 100}.

## Results

Figures from one `signoff run signoff/baira.toml` of `.ci/run` on a clean
clone, which ended SIGNOFF OPEN. Every figure comes from the schematic: every
cell as transistors, the array with estimated wire loads, the logic by
co-simulation. No layout is drawn yet, so no figure comes from an extracted
layout, and the model does not exist yet.

| Row | Limit | Figure | Run |
|---|---|---|---|
| typical_fine_error | 2 LSB | 0 LSB | convert_typical, typical, schematic |
| typical_coarse_error | 12 LSB | 1 LSB | convert_typical, typical, schematic |
| power | 200 uW | 49.1 uW | convert_typical, typical, schematic |
| wake_conversion | 2 us | 1.217 us at each corner | convert, three corners, schematic |
| fine_error | 2 LSB | 0 LSB at each corner | convert, three corners, schematic |
| coarse_error | 12 LSB | 1 LSB at each corner | convert, three corners, schematic |
| offset | +/-8 mV | -2.93 to 4.69 mV (typical -1.76 to 3.32, slow_cold -2.15 to 2.73, fast_hot -2.93 to 4.69) | offset, 16 samples at each corner, schematic |
| comparator_offset_sigma (stretch) | 2 mV | 1.15 mV sigma | comparator, 16 samples at typical, schematic |
| powerdown_current | 2 uA | 0.20 uA | powerdown, fast_hot, schematic |
| model rows, agreement, logic and flow rows | | not built | listed in signoff/pending |

LSB is a 12-bit LSB (195.3 uV) in the error rows. In the same run the planted
fault that leaves the IBIAS series switch out of the bias was caught by
powerdown_current (the faults check), and a `signoff sim` of the patched copy
read 5.3 uA at fast_hot.

## Run times

CPU times of one ngspice run, one thread, on this machine, measured with
`signoff sim` on the schematic during design, before the comparator took its
final sizes.

| Bench | Simulated | CPU time |
|---|---|---|
| convert_typical, typical | 8.55 us, 103 clock cycles | 962 s (9.4 s a cycle) |
| convert, slow_cold | 6.55 us, 79 cycles | 558 s |
| convert, fast_hot | 6.55 us, 79 cycles | 631 s |
| offset, typical, one sample | 1.45 us | 125 s |
| comparator, typical, one sample | 6.7 us, comparator alone | 23 s |
| powerdown, fast_hot | 1 us | 42 s |

The whole converter costs more than the 6 s a cycle that was planned. A 0.6 us
run at typical, profiled by ngspice's own counters, spent 53 of its 73 s
loading devices: the converter holds 780 PSP transistors, 550 of them in the
break-before-make logic of the ten bitswitches. The 1024 cap_cmim instances
(each a resistor and a capacitor) took about a fifth of the time, because the
same run with plain capacitors took 57 s. Of 3061 timepoints, 696 were
rejected. Merging the bitswitch logic is the first step before the decks
grow.

The whole `.ci/run` on a clean clone took 1215 s of wall time on 8 cores
(150 CPU minutes), most of it in the 48 offset samples and the three convert
runs, which signoff runs side by side.

## Use

The project needs `signoff`, the sign-off command of this machine, besides
ngspice with d_cosim, Icarus Verilog, Yosys and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

Convert the eight inputs at typical and print the codes:

    make convert

Run the tests:

    make test

`bash .ci/run` installs the packages it needs, builds the logic, runs the tests
and then `signoff run` on every configuration in signoff/, and prints
signoff/pending, the list of rows and parts not met or not built yet.

## Files

| Folder | Contents |
|---|---|
| spice/ | one cell a file, and the parents |
| rtl/ | the SAR logic |
| benches/ | the ngspice decks, the bench sources and the code reader |
| sizing/ | the gm/ID, switch and delay sweeps and their generated tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, with tests/cases/ |
| doc/ | block pages, the design review table and the design-failure notes |
