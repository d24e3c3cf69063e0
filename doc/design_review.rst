Design review
=============

The plan was read against the specification before design work started, by
working concrete cases through it. The table keeps each fault that was shown
with a failing case, its fix, and the bench or run that covers it. Rows marked
pending are covered by a bench that does not exist yet and stand in the
pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down at fast_hot with the bench still pushing 5 uA into IBIAS: the
       current either counts against the 2 uA limit or hides the largest draw
     - serious
     - IBIAS is opened by a series switch driven by PDA and the mirror gates are
       pulled to VSS. The bench feeds IBIAS from a kit pmos output device on
       VDDA, so the bias current is VDDA current in the power and power-down rows
     - powerdown bench (powerdown_current), convert_typical (power)
   * - A planted power-down fault that leaves only the preamp tail's gate out
       moves VDDA current by nanoamperes and can't fail its row
     - serious
     - The planted slip is the IBIAS series switch left out of the bias cell
     - the [[fault]] entry on powerdown_current, caught in the sign-off run
   * - Coarse codes 0 to 63 never occur, so a missing-code count over 0 to 511
       reads 64 by construction
     - serious
     - The code-density script judges fine codes 1 to 511 and coarse codes 64
       to 510
     - model bench (missing_codes, dnl and inl at three corners, 8 samples
       each), and the script's tests on histograms with known answers
   * - Model agreement fails on noise alone near a transition
     - serious
     - The agreement compares the model with its noise and kT/C off
     - agreement bench (model_agreement) at the three corners
   * - Offset budget: a pair of 10 um2 devices alone gives 1.93 mV sigma at the
       input
     - serious
     - Input devices of 24 um2 or more, latch sigma over preamp gain 0.8 mV or
       less, top-plate parasitic budget 0.65 pF, converter sigma 1.6 mV
     - offset bench (16 samples at three corners), comparator bench (sigma)
   * - Bench inputs on code transitions make the subtracted reference error
       0 or -1 by chance
     - minor
     - Inputs at code centres, given as voltages
     - convert, convert_typical
   * - Comparator noise budget not referred to the input
     - minor
     - 120 uV rms at the comparator input, and the model divides the .noise
       estimate by the measured attenuation
     - model bench (dynamic_range and fine_noise)
   * - Bias wake-up of 130 ns slewing plus 50 ns settling at slow_cold
     - minor
     - Budget of 250 ns, still ahead of the range decision 290 ns or more after
       release
     - convert bench at slow_cold (wake_conversion)
   * - Power-down levels of the internal controls contradicted each other
     - minor
     - One table of the level of each control in power-down
     - logic bench (logic_bench), with PD entered in each cycle 0 to 11 and
       every control checked against the table until the first conversion
       after release
   * - CI time rested on an estimate of the CPU time of one clock cycle
     - minor
     - One whole-converter cycle is timed and recorded, the comparator ramp is
       short and the offset deck starts from the power-down state
     - the CPU times in the README

Array layout, model and run time
--------------------------------

The sections of the plan on the array layout, the model and the run time were
read in the same way after the first converter landed. Rows 11 to 17 are its
findings. The last three rows are repairs found in the landed work itself.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11: at a pitch of about 4.65 um two ring units sit 2.12 um apart, so a
       1.64 um TopMetal1 strap can't pass between them, and a strap over a
       ring unit joins the dummy's Vmim and puts 16 units of each top plate
       on VSS
     - serious
     - Each comb leaves the array on TopMetal2 through TopVia2 over the ring
     - DRC and LVS of baira_cdac in the array's sign-off configuration
   * - 12: facing TOPP and TOPN straps couple by 0.15 to 0.3 pF, where 1 fF
       was budgeted, and a model that holds TOPN still can't see it
     - serious
     - The coupling is counted twice in the 0.35 pF array budget of each side,
       and the weights are steps of V(TOPP) - V(TOPN)
     - the array's weight deck (capacitance and coupling figures in the array
       page), the model's weights deck and dynamic_range
   * - 13: at 5 s a clock cycle the benches came to about 205 CPU minutes, over
       100 minutes of wall time on 2 cores
     - serious
     - A budget in CPU minutes for every item, 170 in all. The non-overlap
       is made once in baira_nonoverlap and the bitswitches interlock only
       their reference switches (230 fewer transistors), and the decks release
       PD at 40 ns. The converter costs 3.8 to 4.2 s a clock cycle
     - CPU times in the README, from the clean-clone CI run
   * - 14: a fine-range sine of -6 to 106 mV misses codes 507 to 511 at an
       offset of +7 mV
     - serious
     - The fine sine spans -12 to 112 mV
     - missing_codes at every corner and sample of the model bench, and the
       code-density script's test on records with an 8 mV offset of either
       sign
   * - 15: point symmetry about the array centre mapped P sites onto N sites,
       and the edge columns had other neighbours than the inner ones
     - minor
     - Column order mirrored about the centre (P N N P), and each P group
       point-symmetric about the centre of the P sites
     - weight_error row of the array's sign-off configuration
   * - 16: bus trunks under the gaps between Metal5 plates see the TopMetal1
       straps (about 1.8 fF for the MSB trunk)
     - minor
     - Trunks run under the plates
     - bottom-plate coupling figures of the weight deck, in the array page
   * - 17: raw extracted weights against 2^k x 10 fF fail a correct array,
       because each strap adds about 1.3% over its own unit
     - minor
     - The row judges 512 w_k / sum of w against 2^k
     - weight_error row of the array's sign-off configuration
   * - The comparator's .noise estimate held the preamplifier alone, because
       the latch is in reset at that operating point; with the latch at its
       evaluation point added the total was 128.0 uV at fast_hot against
       120 uV
     - serious
     - The latch part, referred through the preamplifier's gain, is added in
       power, and the preamplifier's input pair went from 24/2 um to 48/1 um
       (same area, so the same offset), which gives 95.9 uV at fast_hot
     - preamp_noise at the three corners and the four crossings (design
       configuration), comparator bench for the offset sigma
   * - The figures of the array and comparator pages came from a
       configuration that no commit held, so they could not be made again
     - minor
     - design/baira_design.toml holds the design decks with the locked corners
       and the crossings, and ``make design`` and ``make crossings`` run them;
       CI does not
     - every figure of the array, comparator and crossings pages names its
       deck and corner
   * - The README's run times were measured before the comparator took its
       final sizes
     - minor
     - Measured again after the driver rework, and the CI run's wall and CPU
       time recorded
     - the CPU times in the README
   * - The planted fault that leaves the preamplifier's band-limiting load out
       raises the comparator's .noise estimate to 155 uV at fast_hot, but
       dr_db only falls to 72.35 dB there, so dynamic_range (70 dB) can't
       catch it
     - minor
     - None, because the design is not made weaker to catch a fault. The
       entry stays in the pending list as a miss with its figures. The fault
       does move dr_db below the 74 dB stretch line, which ``make
       model-fault`` shows, but a fault run does not judge a stretch row
     - the [[fault]] entry of the preamplifier patch in the sign-off run
   * - Weights read from one-sided 0.8 V steps came out about 2% low for the
       128 units below BP7, because TOPP swings to 1.05 V, where the
       comparator's gate and the switch junctions load it otherwise than near
       a decision
     - serious
     - The weights deck swaps each group against all smaller groups and the
       dummy, so the top plates move only by the difference
     - the model's weights agree with the array's own weight deck within
       0.001 unit at typical
   * - The model's only offset was the comparator's trip (7 uV), while
       sampling leaves V(TOPP) - V(TOPN) at +144 to +299 uV, so the
       transistors' fine words read one or two codes below the model's
       (2 LSB at fast_hot against the 1 LSB agreement limit)
     - serious
     - The weights deck drives TOP and SMP through the logic's buffers at the
       converter's timing and measures the pedestal at the range decision,
       and the model adds it to the sampled term
     - model_agreement at the three corners (0, 0 and 1 LSB)
   * - 18: a forced-fine sine from -12 to 112 mV puts every input above
       99.8 mV into code 511, about 20% of the conversions, so its DNL reads
       about +120 LSB, and a density script that rejects one-range records
       voids every model row
     - serious
     - In the forced modes code 511 of either range is the overdrive bin like
       code 0, counted as present when hit and not judged for width, so DNL
       and INL cover codes 1 to 510 of each range. The script reads a record
       of one range and rejects one of the wrong range for its window
     - dnl, inl and missing_codes at every corner and sample, and the
       script's known-answer tests
   * - 19: with 1 mV of offset a forced-fine word at 99.5 mV clips at 511
       against an ideal of 509, -3 after the mid-fine error is removed, and at
       +8 mV the automatic decision moves below a sweep that starts at 80 mV
     - serious
     - The forced-fine sweep runs from 75 to 110 mV and judges only words
       below 511, and every word from 448 to 510 must appear. The automatic
       sweep runs from 75 to 115 mV
     - the four overlap rows of the model bench, the project's own rows
   * - 20: the bias-switch and band-limit faults patch schematics, so once
       their cells are drawn the benches simulate the unpatched extraction
     - serious
     - A fault in a drawn cell patches its layout script and its schematic
       together, with a build step that redraws the GDS
     - the faults check of the sign-off run: the IBIAS-switch fault on
       powerdown_current and the band-limit fault by its own check, both
       through the drawn cells (Comparator and bias, Faults in the drawn cells)
   * - 21: with the threshold at 87.5 mV the corner inputs no longer cross
       the range boundary, and the agreement never compares the forced modes
     - serious
     - convert converts 83.496 mV (fine code 427) in place of 400.8 mV;
       convert_typical and the agreement convert 83.496 and 91.406 mV (coarse
       code 58) in place of 200.8 and 586.7 mV. The agreement's transistor
       run goes on with 50.098 mV automatic, 89.94 and 98.93 mV fine only and
       10.16 and 700.78 mV coarse only
     - convert, convert_typical, the agreement and its two forced-range rows
       at the three corners
   * - 22: rows planned for drawn cells could not fail, while 2 fF of
       asymmetry on a latch node moves the converter's trip by 1.6 mV
     - serious
     - Each drawn cell gets a row that its drawing can break (latch trip
       point, preamplifier input capacitance, sampler charge difference,
       bitswitch settling with its own load)
     - signoff/preamp.toml, signoff/latch.toml, signoff/bias.toml,
       signoff/sampler.toml (sampler_pedestal, the difference between the
       charges on the two top plates) and signoff/bitswitch.toml
   * - 23: at 6 s a cycle the run-time table came to 194 CPU minutes against
       170
     - minor
     - The converter is held to 4.8 s a cycle, the separate modes bench is
       dropped and the whole run is budgeted at 180 CPU minutes
     - the CPU times in the README
   * - 24: a comparator input capacitance of 0.3 pF left nothing for the
       sampler and the wires within the 0.65 pF line
     - minor
     - Comparator 0.28 pF, sampler 0.03 pF, wires 0.04 pF
     - the input_capacitance row of signoff/preamp.toml
   * - 25: the planned modes bench had no mid-fine reference and inputs on
       transitions (700 mV on a coarse transition, 99 mV 23 uV below a fine
       one)
     - minor
     - The code-centre inputs of finding 21, with a mid-fine reference ahead
       of the forced conversions
     - the agreement's forced-range rows
   * - 26: one bitswitch row covered one of the drawn sizes
     - minor
     - The settling deck runs on each drawn size with its own group's load
     - signoff/bitswitch.toml, one row a size (settle_u256 to settle_u1),
       each with its group's units and the drawn array's wiring of that group
   * - 27: without its band-limiting capacitors the redesigned preamplifier
       leaves the dynamic range at 72.35 dB at fast_hot, which meets the
       70 dB row, so the fault can't fail dynamic_range
     - minor
     - The 74 dB stretch line becomes a goal of the project's own
       configuration. The sign-off refuses a fault aimed at the goals check,
       so the fault has a check of its own, benches/noise_estimate.py, which
       simulates the model's parameter decks at fast_hot through signoff sim
       and computes the dynamic range with the model bench's function
     - the faults check of the sign-off run
   * - 28: listing baira_analog in place of its leaves would leave the
       decks that instantiate a leaf (trip point, noise, comparator) on
       schematics, and a configuration with the core alone could not find
       the leaves' subcircuits for its LVS
     - serious
     - baira_analog is listed beside every leaf with its own layout, in
       signoff/baira.toml and signoff/analog.toml. The model's deck writer
       drops its own copy of every cell that the corner's netlist defines,
       as the sign-off does for plain decks, so the weights deck takes the
       core's flat extraction
     - the core's LVS in signoff/analog.toml (373 devices, 175 nets), and
       the model bench at typical with the core's netlist read (Analog core,
       In the converter)
   * - 29: the core holds copies of its leaves' GDS, so a fault that redraws
       only its leaf would leave the clean leaf in the core
     - serious
     - ``make core LEAF=...`` redraws the leaf and then the core, whatever
       the files' times, and is the build step of every leaf fault. Each was
       run on the core before its key landed: the IBIAS-switch fault read
       5.26 uA at fast_hot, the band-limit fault 72.41 dB, and the array's
       unit fault failed the core's LVS
     - the faults checks of signoff/baira.toml and signoff/analog.toml
   * - 32: the run-time table had no room for the core
     - serious
     - No deck simulates the macro. The core's configuration costs a few
       CPU minutes, and the converter on the core's extraction costs about
       5% more a cycle than on its leaves' (Run time, Analog core)
     - the CPU times of the clean-clone CI run in the README
   * - 33: the TOPP minus TOPN budget of 5 fF was already broken by the
       array alone
     - minor
     - The budget bounds the wires between cells, the core's extraction less
       its leaves'
     - the core's budget table, 0.24 fF (Analog core, Budgets)
   * - 34: the reference selector at the row's right end would carry the
       range cycle's charge across the macro twice
     - minor
     - The selector sits at the row's left end, 5 um from BP8's switch and
       beside the VRH and VRF pins
     - the core's floorplan and picture (Analog core, Floorplan)
   * - 35: under a layout fault only nets labelled in a cell's top cell can
       be probed, and the noise deck reads the preamplifier's tail and the
       latch's inner nodes, so the band-limit fault's check would stop on
       the patched copy without its sentence
     - minor
     - TAIL is labelled in the drawn preamplifier, and DIFFP, DIFFN, LATP,
       LATN and LCLK in the drawn latch
     - the band-limit fault caught by the faults check
   * - 37: SIN, SINB, REF and REFB are the core's own phases and must reach
       the sampler across the TOPN route; BP7 lay farthest from its pin
     - minor
     - The phases run under the row to the comparator column and cross the
       TOPN bus only over its Metal3 shield; the right group runs BPD, 1, 3,
       5 and 7 towards the right corner, BP7 straight under its trunk
     - the core's budget table (SIN to TOPN 0.062 fF, REF 0.039 fF) and
       floorplan
   * - 38: BN's bar lies under TOPN inside the array and the sampler's TOP
       wiring couples to the top plates, so the coupling budgets could not
       hold on a flat extraction
     - minor
     - The coupling budgets bound the wires between cells, the core's
       extraction less its leaves', and one run of each deck was read to see
       the netlist that it simulates
     - the core's budget table and the deck runs listed on the Analog core
       page
