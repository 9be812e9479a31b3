Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases
through it. A second review of the plan and the specification followed. Each
fault below has its failing case, the fix taken, and the test or run that covers
it. "Not yet" marks a test that belongs to a part that is not built, and every
such part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At -3 dBFS about 1 % of decisions overload the quantizer and the loop
       diverges between -2.7 and -2.2 dBFS. A 10 mV comparator offset puts 9 of
       20 mismatch draws below 63 dB, and the model row without mismatch does
       not see it.
     - serious
     - Comparator offset sigma budgeted at 2 mV at its input (preamplifier,
       large pair). The logic clears both integrators after eight extreme
       codes in both paths. The model clips the OTA outputs.
     - Row comparator_offset (20 mismatch samples, now through the summing
       capacitors and referred to v). The model sweep from -6 to 0 dBFS (make
       model-sweep), whose first overload clear comes at -2.25 dBFS.
   * - R2
     - Summing capacitors A and C shared by the seven comparators join their
       inputs, so the codes are only 0 or 7 and y1 runs to the rail.
     - serious
     - Every comparator has its own A, B and C on each side. Only the
       bottom-plate switches of A and C are shared.
     - Rows quantizer_codes and quantizer_transitions (slow ramp of v over
       0.5 V each way).
   * - R3
     - Phase margin benched at the integrating feedback factor only. In hold
       the factor rises to about 0.9 (ota1) and 0.8 (ota2) and the margin can
       fall to 34 to 47 degrees.
     - serious
     - Both phases benched at their own feedback factor and load, and each
       row takes the lower phase.
     - Rows ota1_pm, ota2_pm, ota1_cm_pm and ota2_cm_pm at every corner. Row
       integ2_hold (integ2 bench, every corner): y2 at D_r against its held
       value.
   * - R4
     - An unweighted sine fit over 512 codes reads an ideal 72 dB loop at a
       median of 58.8 dB.
     - serious
     - Window-weighted least-squares fit at the known frequency, with the
       in-band residual taken from a windowed DFT.
     - Tests sndr_shaped_noise and sndr_ideal_loop_short_records (512-code
       windows of the ideal loop against its long record).
   * - R5
     - The whole-circuit runs take about 45 to 50 minutes of CI on 8 cores,
       and the sine run sits at the default 30-minute limit.
     - serious
     - MOSFET count and timepoints per path period measured and recorded, and
       ``minutes`` set on dc and sine with margin.
     - Figures recorded in the README from the signoff run.
   * - R6
     - Only the models configuration is locked, so settling on an extracted
       core would rest on an unchecked netlist.
     - serious
     - A locked limits file of kind analog for the drawn first integrator.
     - signoff/integ1.toml: DRC, LVS, extraction, the settling row on the
       extraction and the planted layout fault pass.
   * - R7
     - DAC1 driven by the newest code puts a pole at -1.618 and the loop
       diverges.
     - minor
     - A code register per path, so DAC1 takes the code two decisions old.
     - The whole-circuit runs at tt (sine and dc). Row logic_bench, which
       checks every DAC1 selection against the code two decisions old.
   * - R8
     - Integrators starting at a rail bias the first 256 codes by up to
       23.6 mV.
     - minor
     - Code registers reset to mid-scale, and valid rises 24 codes after a
       clear. Every mean starts at valid.
     - The dc bench prints the mean of the first 256 codes beside the mean
       from valid.
   * - R9
     - One pole at tau 4 us leaves 0.055 % at 30 us, and the largest step
       slews.
     - minor
     - tau at most 2.5 us at ss 0 C with high C.
     - Row settling (the settle bench, 0.68 V step, every corner).
   * - R10
     - DAC2 error is shaped only by (1 - z^-2), so ladder sigma of 1 % limits
       SFDR to 74 to 88 dBc.
     - minor
     - Ladder segments sized for sigma at most 0.2 %.
     - The model draws ladder segment mismatch from the kit's res_high_po
       at the corner. Stretch row model_sfdr reads 76.26 dBc at -6 dBFS,
       short of 80.
   * - R11
     - A kit inverter after a slow starved ramp conducts for about 2 us.
     - minor
     - Each starved delay drives a Schmitt trigger or a second starved stage.
     - The power bench prints the clock generator's supply current.
   * - R12
     - The chop toggle can lead the other path's top-plate opening, and up to
       142 fC reaches the chopper integrator.
     - minor
     - Chop toggles after every top-plate switch of both paths has opened.
     - Row chop_gap (clkgen bench, every corner).
   * - R13
     - The noise sum leaves 1.2 dB of margin, and the ideal SQNR is 71 to
       72 dB, not 66.5 dB.
     - minor
     - Budget restated against both figures.
     - The model bench prints SQNR without noise (at least 71.35 dB) and
       SNDR with the .noise estimates (67.05 dB at worst).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The overload clear zeroes y1 and y2 but leaves DAC2 following the
       newest extreme codes, so the loop restarts overloaded, clears again, and
       valid never returns.
     - serious
     - While clr is asserted, the code registers and both DAC selects are held
       at mid-scale (codes 4 and 3) and the overload count at zero.
     - Logic as built. The model test that overloads the loop and requires
       valid to return and the codes to restart as from reset (make test).
   * - S2
     - The DWA pointer advanced by the newest code while DAC1 applied the
       delayed one, so units are not used in turn and mismatch is not shaped.
     - serious
     - The pointer advances by the same delayed code that selects the DAC1
       units. Only DAC2 takes the newest code.
     - Logic as built. Row logic_bench, which checks that every DAC1
       selection is contiguous modulo 8.
   * - S3
     - The binding model row runs without comparator offset or DAC mismatch,
       so the offset budget and the DWA are held by no row.
     - serious
     - The model bench must apply fixed-seed comparator offsets and DAC1 and
       ladder mismatch taken from the corner's block benches, and report the
       lowest SNDR of the draws as model.sndr_db.
     - Row model_sndr: three draws of offsets, DAC1 units and ladder segments
       from the corner's block simulations, lowest of the three.
   * - S4
     - The extracted first integrator is never simulated in the whole circuit,
       so a routing capacitance that skews the DAC1 units against Cs is not
       seen by any row.
     - serious
     - The drawn block's configuration runs the dc bench on the whole circuit
       with the extracted even-path integ1, at plus and minus 0.2 V and every
       corner, held to the same 8 mV.
     - Not yet: the whole circuit still simulates the schematic of integ1.

Review of the first transistor-level circuit
--------------------------------------------

The landed circuit, with every block on transistors and the loop overloading at
tt and ff, was reviewed by reading its netlists and benches and by short
simulations of one block or a short stretch of the whole circuit. A further
review of the changed plan followed (R22 to R24). R25 was found later, by
comparing every integrator step of a whole-circuit run with the loop equations.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - At tt and +0.3 V, 32 of 90 codes differ from Q(v). The preamplifier was
       switched on after its gate node had floated, so it drew its channel
       charge from the summing node, whose common mode fell from 0.79 V to
       0.61 to 0.71 V, and the five terms reached the comparator with weights
       7 to 9 % apart.
     - serious
     - The clock generator's pre_e and pre_o bias each path's preamplifiers
       from D3 after the opposite clk edge, about 2 us before the top plates
       are released, until D1 after the strobe.
     - Rows pre_lead and pre_hold (clkgen bench, every corner). The loop
       bench. Rows quantizer_clocked_codes, quantizer_clocked_transitions and
       quantizer_wrong_far (the quantizer clocked in the loop's slots at the
       whole-circuit tolerance, every corner), met at every corner since
       the summing-node reset and auto-zero switches became lvt devices.
   * - R15
     - Latched comparators flipped against their inputs in one solver step
       while the strobe, which lasted until D_r, was still high at the phase
       edges.
     - serious
     - A starved delay of its own ends the strobe about 160 ns after the clk
       edge, about 170 ns before the first phase edge. The static SR latch
       holds the decision from then on. Flips within the strobe remain at
       xtrtol 7: a StrongARM node holds less charge than the default chgtol
       of 10 fC, so the truncation-error test does not see it jump. 3 by 3
       um MIM capacitors on the StrongARM outputs now slow the regeneration
       to about 44 ns, which the test sees.
     - Row strobe_lead (clkgen bench, every corner). Row loop_wrong_far
       (loop bench, tt): no decision off Q(v). The clocked quantizer rows at
       every corner.
   * - R16
     - The whole-circuit solver settings changed the codes within two or
       three decisions of a tight reference.
     - serious
     - Gear at reltol 3e-3 with bypass and xtrtol 7, because trapezoidal
       integration flipped held latches and reltol 1e-2 put 10 of 74
       decisions off Q(v). Settings are kept only where the loop bench shows
       no more decisions off Q(v) than a run at Gear, reltol 1e-4, no bypass
       and trtol 1.
     - The loop bench (1 of 74 off, within 0.01 LSB, at tt). The reference
       run of make solver: not yet completed.
   * - R17
     - The settle bench stepped its integrator while the common-mode loop was
       still starting, and compared two copies started unequally.
     - serious
     - The step follows the common-mode settling, and both copies share the
       same history.
     - Row settling, with the output common mode printed beside it.
   * - R18
     - At ss the OTAs' common mode needs about 0.8 ms after the supply ramp,
       while the clear after reset lasted 62.5 us.
     - serious
     - The clear after reset lasts 32 lclk edges (1 ms).
     - Row clear_cm (dc bench, every corner): the common mode of both
       even-path OTAs averaged over the path period before the release,
       against its average over the last period of the run, within 10 mV.
   * - R19
     - The comparator's input capacitance equals its three 25 fF summing
       capacitors (alpha about 0.48), and the offset bench never saw it.
     - serious
     - The offset is to be measured through the summing capacitors and
       referred to v.
     - Row comparator_offset: comparator 4 of the even quantizer, offset
       found by a successive approximation through its summing capacitors
       and referred to v, sigma over 20 samples at most 6 mV. The
       preamplifier stores its offset in the reset slot.
   * - R20
     - Seventeen dc-length runs and the sine run need about 90 minutes of CI
       on 8 cores, and the dc bench reported elapsed time as CPU time.
     - serious
     - Every whole-circuit run is a command bench that takes the CPU time of
       ngspice from bash's rusage figures. The cost is not yet met: a
       256-code run takes about an hour of one core and the 512-code record
       about two, so the record runs as make sine and not in CI.
     - cpu_minutes printed by the dc, sine_record, power and loop benches,
       recorded in the README with the CI wall time.
   * - R21
     - ota1, ota2, comparator, clkgen, dacunit and the summing nodes carried
       no estimated wire loads.
     - minor
     - Wire loads added to ota1, ota2, dacunit, integ1, integ2, the
       quantizer slices, the clock generator and the clock lines of the top.
     - Read in the schematics. The comparator's inner nets: not yet.
   * - R22
     - During a clear DAC2 kept the newest codes, so a long clear after reset
       tripped the overload count itself.
     - serious
     - Through every clear the code registers and both DAC selects hold codes
       4 and 3, and the overload count runs only while valid is high.
     - The dc runs at every corner (no clear after valid). Row logic_bench,
       which checks the held codes through clears of any length.
   * - R23
     - alpha of at least 0.6 with the first comparator needs units of at least
       41 fF, which load y2 with about 1.05 pF against the 0.7 pF that ota2
       was sized for.
     - serious
     - Pair, unit size and ota2 load are chosen together.
     - The preamplifier pair is 3 by 3 um behind coupling capacitors that
       store its offset, which keeps the 25 fF units (alpha about 0.62) and
       ota2's load as they were. Rows comparator_offset, ota2_pm and
       preamp_hysteresis.
   * - R24
     - With a longer clear a dc run costs about 34 and the sine run about 62
       core-minutes, over signoff's default limit of 30 minutes.
     - serious
     - ``minutes`` set on dc and sine with margin over the measured cost,
       with the clear counted.
     - cpu_minutes of each whole-circuit run. CI wall time in the README.
   * - R25
     - Found in the landed circuit. lclk came about 25 ns before the new
       phase closed, and the whole-circuit solver stepped 40 to 55 ns through
       D1 to D3, so the chop reached integ2 after its integration had begun.
       15 of 35 even-path y2 steps were off by up to 0.42 V and the dc runs
       overloaded at tt.
     - serious
     - D2 and D3 each about 200 ns, so the chop leads the closing of the
       integrating top plates by about 200 ns.
     - Row chop_lead (clkgen bench, every corner). Rows loop_y1_error and
       loop_y2_error (loop bench, tt), which compare every integrator step
       with the loop equations.
