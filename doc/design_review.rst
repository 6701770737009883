Duira design review
===================

1 Findings on the channel plan
------------------------------

The plan was reviewed before design work for ordinary operation, limits and
mode changes, and budgets. Each finding below has a failing case, its
severity, the fix taken and the test or run that covers it. Runs named here
are benches of signoff/duira.toml unless a block configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slow corner, 1.7 V, code 127: a floating class-AB pair between the
       output gates has no headroom, and an inverter-like stage draws
       milliamperes at the fast corner.
     - serious
     - Each output gate is driven through its own diode mirror from a
       push and a pull current. A minimum selector holds the smaller of
       the two near its set value.
     - follower block bench (quiescent row, 3 to 30 uA, every corner;
       it also prints the smaller current at full scale)
   * - DR-2
     - Slow corner, code 64 at 1.05 V: rail-bodied switches barely
       conduct and the tap settles with about 0.6 us.
     - serious
     - pfet_01v8 switches with bodies on VREFH in parallel with
       nfet_01v8_lvt switches with bodies on VREFL, two levels of
       decoding, string of 29 kOhm.
     - dac_rout block bench (dac_rout row, worst of 128 taps under
       30 kOhm, every corner; sf and fs run once outside CI)
   * - DR-3
     - The INL table allowed 1.2 % of systematic mirror difference, which
       alone is 1.2 % of net charge, and the charge table had no margin.
     - serious
     - Systematic asymmetry under 0.3 %, budget held against the slow
       corner and summing to 2.5 %.
     - error budget document, charge row with ten samples at every corner
   * - DR-4
     - A signed charge figure of -5 % would pass a max-only row of 3 %.
     - serious
     - charge_pct and fs_error_pct are signed with both limits,
       change_pct and settle_lsb are magnitudes.
     - tests/test_measure.py and tests/test_post.py, known answers of both
       signs and worst picks in both orders
   * - DR-5
     - Operating point at code 127 with the 100 nF load open at DC pins
       ELEC near VDD, the Z copy sits in triode and .noise reads an idle
       output.
     - serious
     - DC benches return ELEC through 1 kOhm to a DC source placed for
       the expected current, and check the Z current against the X
       resistor current to 1 % before measuring.
     - inl, compliance, loop and noise benches, each of which fails when
       the Z current is off
   * - DR-6
     - ELEC at 0.5 V with a sink current 0.9 % low tilts the endpoint line
       by about 0.28 LSB.
     - serious
     - INL at ELEC of 0.5 V, mid-supply and VDD - 0.5 V, worst reported.
     - inl row at every corner
   * - DR-7
     - Start held high restarts a pulse 1 us after the short closes, and
       amp changed during the gap leaves the cathodic charge.
     - serious
     - Start acts on a rising edge, amp is latched, busy holds through
       500 cycles of short, and reset leaves SHORT asserted and code 64.
     - tests/test_sequencer.py (Icarus, the four sequences)
   * - DR-8
     - After the short edge the ELEC current is the electrode discharge,
       whatever the channel does.
     - minor
     - Settling after the short edge uses the drive current (ELEC less
       the VMID return), windows from 2 us after each edge.
     - cycle bench and the tests of its settle measurement
   * - DR-9
     - The cost budget left out faults and the drawn core, and the cycle
       time was not measured.
     - minor
     - Faults aim at short benches, the cycle time is measured and
       recorded.
     - the simulation-cost document, CI log
   * - DR-10
     - Full scale at the corners was misstated (116 uA at fast).
     - minor
     - Plan states 86, 96 and 109 uA, headroom sized at 110 uA.
     - function rows at every corner
   * - DR-11
     - NMOS copies may carry more flicker noise than the PMOS ones.
     - minor
     - Noise at codes 1 and 127, worst reported.
     - noise row
   * - DR-12
     - A small diode with a 1:20 mirror puts the output-gate pole near
       40 kHz, below the crossover at code 64.
     - serious
     - Diode as large as the output device, about 10 uA of quiescent
       current.
     - loop bench at code 64 at every corner; the follower block bench
       prints the gate-pole frequency at codes 1, 64 and 127 (R3-6)

2 Cases from the second review
------------------------------

Two further cases were raised by reading the plan. Both held for the plan
and are handled as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A bias stuck in its zero-current state settles to its own leakage
       within microseconds, so a start-up figure against its own final
       value passes.
     - serious
     - The start-up figure is taken against the running bias current of a
       separate operating point at full supply, which must lie within a
       factor of 1.6 of its design value, and a ramp that never enters the
       5 % band fails the bench.
     - startup row at every corner, tests/test_post.py (stuck bias and far
       operating point both fail)
   * - R2-2
     - A shorting switch of 100 kOhm, or one stuck closed, passes every
       row because the drive current adds the VMID return back.
     - serious
     - A row limits the switch to 250 Ohm with the electrode 100 mV either
       side of VMID, and while SHORT is low charge and settling are taken
       from the ELEC current alone.
     - short_switch row at every corner, cycle bench

3 Review of the first cut
-------------------------

The first cut was read and rerun as a designer would, at the three locked
corners. Each finding below has its failing case, severity, fix and the
run or test that covers it. Figures marked extracted come from the
capacitance-only extraction of the drawn core (duira_ccii) in
`signoff run signoff/duira.toml`; the others come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The specification describes a Miller-compensated follower; the
       first cut returns 3.9 pF from each first-stage node to VSS.
     - serious
     - Three Miller arrangements were tried on the final follower against
       the shunt scheme: a Miller RC from X to pull, an indirect capacitor
       from X into the pull-side fold cascode's source, and that capacitor
       with both shunt RCs. Each gave less phase margin or slower settling
       (2.84 LSB at slow for the first, an oscillation for the second,
       10 degrees less margin for the third). The shunt scheme stays; the
       part is listed in signoff/pending as duira_follower_miller.
     - note 'Miller compensation of the follower: three arrangements
       against the shunt scheme' (loop bench at tt and fast, cycle bench
       at slow, on variant copies); phase_margin and settle rows
   * - R3-2
     - Slow corner: the anodic current is 0.87 uA off 2 us after its
       edge (0.65 LSB); the phase margin is 53.3 degrees at fast.
     - serious
     - With the larger devices of R3-3 the class-AB control rang at full
       scale (1.16 LSB at slow). Its node cm is three times faster, the
       compensation is 7.2 pF with a series 4.0 kOhm zero near 6 MHz. The
       cycle at slow settles to 0.033 LSB and the loop has
       68.6 degrees or more at every corner (`signoff sim --schematic`
       of the committed cell, loop at three corners, cycle at slow); see the note
       'Class-AB control rang at full scale'. Each phase onset at tt still
       overshoots, by 9 % for about 0.37 us after a slewed rise of
       0.65 us (cycle bench, schematic), alike in both phases; the net
       charge without mismatch is -0.13 %. The first stage's slew current
       was left at 6 uA, since more would cost power.
     - settle and phase_margin rows at every corner, extracted:
       0.042 LSB (slow) and 66.4 degrees (fast) at worst, in the whole run of the README's results
   * - R3-3
     - The matched devices are about a third of the error budget's areas;
       the charge spread has a sigma near 1.05 %.
     - serious
     - Input pair 100/7 (700 um2 each), fold sources 45/6.5 from a local
       diode, output devices pfet_01v8 300/2.5 (750 um2) and nfet_01v8
       150/3 (450 um2), each Z copy the same, all drawn in common centroid.
       The gate drivers shrank to 24/2 so that the output-gate poles stay
       at 4.1 to 9.4 MHz at code 64 (follower block bench, schematic),
       four times the loop's crossover of 0.86 to 1.3 MHz or more.
     - charge row (ten samples at every corner, extracted); `make spread`,
       30 samples at tt on the schematic: sigma 0.68 % (first cut about 1.05 %) against the budget's 0.55 %, worst sample -2.12 %; the budget is missed, see the error budget's status section
   * - R3-4
     - The width-specific res_high_po cells are said to be silent in
       .noise, so the string and bias resistor would be missing from the
       noise figure.
     - minor
     - Did not hold on this machine: the known-answer deck gives their
       4kT/R within 3 %, so bench-side generators would count them twice
       and none were added. The noise bench reads both shares by name,
       stops if either is zero, and prints the RX floor beside the total.
     - tests/test_resistor_noise.py (known answer, and a silent or
       wrong resistor fails); noise row; note 'Noise of the
       width-specific res_high_po cells'
   * - R3-5
     - No bench shows the stability of the class-AB control loop.
     - serious
     - A block bench steps the quiescent reference by 50 nA at codes 64,
       127 and 1 and reads overshoot and 2 % settling of the controlled
       device; a ring or drift stops the run. It found 45 to 49 %
       overshoot at full scale, mended under R3-2.
     - classab_overshoot (at most 20 %) and classab_settle (at most 2 us)
       rows at every corner and at the crossings
   * - R3-6
     - The follower bench does not print the output-gate pole of DR-12.
     - minor
     - The bench drives each gate with an AC current while the sense
       copies see it through buffers, and prints the -3 dB frequency of
       the gate impedance at codes 1, 64 and 127.
     - follower bench, gate_pole_mhz at every corner
   * - R3-7
     - The crossing runs were not done for the follower or the channel.
     - minor
     - benches/crossing.toml states the six crossings of the plan and runs
       each block's shortest bench, the loop, start-up and the cycle at
       each (`make crossing`, by hand).
     - crossing table of the README
   * - R3-8
     - The loop and startup benches repeat the channel's blocks and wire
       loads, and drift from duira_channel.
     - minor
     - duira_core holds the channel's wiring with X and XS apart;
       duira_channel instantiates it with XS tied to X, and the loop and
       startup benches instantiate it too.
     - loop and startup rows at every corner

4 Review of the follower change
-------------------------------

The plan of the follower change (sizes, the comparison of Miller
arrangements, the class-AB control, the benches and the drawn core) was
reviewed by a reader given only the specification, the architecture and
the plan. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - F1
     - Slow corner: a capacitor chosen on phase margin alone gives away
       settling.
     - serious
     - Held: 5.4 and 7.2 pF gave 1.70 and 3.61 LSB at slow. The choice is
       now made on the cycle's settling at slow as well, and the loop
       bench prints the crossover beside each margin.
     - settle row at every corner; loop bench fc_mhz
   * - F2
     - Code 1, ss, 1.7 V: the pull path's pfet mirror may leave the
       driver no headroom; the selector may be a forbidden stack.
     - serious
     - Not confirmed: the quiescent row holds at slow and at every
       crossing, and INL and compliance hold at slow (extracted). The
       selector's L = 0.5 um pfet_01v8 inputs sense the nfet_01v8_lvt gate
       level; the stack's margin was not printed, and no drain-source
       margin print was added.
     - quiescent, inl and compliance rows; crossing runs
   * - F3
     - The Miller comparison used one value each, no nulling resistor,
       first-crossing margins and the older control.
     - serious
     - Held: redone on the final follower with a nulling resistor, scored
       on the worst crossing, gain margin, settling and charge. The loop
       bench now takes the worst margin over all 0 dB crossings and
       prints the gain margin. No pole-zero analysis was run.
     - note 'Miller compensation of the follower: three arrangements
       against the shunt scheme'
   * - F4
     - The class-AB control was stepped at code 64 only.
     - serious
     - Held: at codes 127 and 1 it overshot by 45 to 49 % (slow); mended
       under R3-2. The control's loop gain was not probed at cm, and no
       follower start-up at a supply ramp beyond the bias was run.
     - classab rows at codes 64, 127 and 1, every corner and crossing
   * - F5
     - Thin margins and gate poles near the crossover.
     - serious
     - Held for the 3.9 pF state. Margins are now 68.6 degrees or more at
       every corner on the schematic and 66.4 degrees extracted, the gate
       poles at code 64 are 4.1 to
       9.4 MHz against crossovers of 0.86 to 1.3 MHz, and the quiescent
       current rose to 12 to 22 uA.
     - phase_margin row (extracted), follower bench, crossing runs
   * - F6
     - The output-device areas may fall short of the budget at their real
       overdrive.
     - serious
     - Measured rather than estimated: held in part. The charge sigma over 30 samples at tt is 0.68 % against the budget's 0.55 %, with each mirror spreading 0.45 to 0.55 %, so the output devices are still too small for the budget; the charge row is met (worst of ten samples -1.72 %, extracted). Larger devices are not drawn yet.
     - `make spread`; charge row
   * - F7
     - Capacitance-only extraction hides rail resistance between an
       output device and its Z copy.
     - serious
     - Held: an extraction with resistance, outside sign-off, showed the
       Z copy 0.37 % short. The rails were widened and the finger order
       given equal second moments; the error is then within 0.05 %. Magic
       keeps fingers as separate devices, each with its own mismatch draw.
     - note 'Z copy error from source rail drop'; z_copy row of the drawn
       core's configuration
   * - F8
     - Edge charge is not judged on its own.
     - minor
     - The charge figure without mismatch is printed at every corner by
       the cycle bench (-0.12 % at slow, extracted, whole run of the
       README's results) and sits inside the
       edge allowance.
     - cycle bench charge_pct
   * - F9
     - Quiescent current and power at the crossings are unproven.
     - minor
     - Held as a gap: the crossing runs now include the follower bench;
       idle power at tt is 206.9 uW (extracted).
     - quiescent row at the crossings; idle_power row
   * - F10
     - The loop bench may load the follower with a plain resistor.
     - minor
     - Did not hold: the loop bench drives the follower from the DAC cell
       through duira_core, with junction areas on every device. It runs
       with ELEC at mid-supply only; the compliance ends were not run.
     - loop bench

5 Review of the corners-and-layout work
---------------------------------------

The final follower, the drawn core and the channel benches were read as a
designer would, and a clean clone ran CI once. Each finding is given with
what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - R4-1
     - The guard rings reach their rail through metal on the bottom side
       only, up to about 940 Ohm of li1 from the rail, and the drains on
       ELEC sit inside one ring.
     - serious
     - Contacts and met1 on every side of every ring, strapped on met2 to
       the rail columns (about 9 Ohm to the middle of the worst side, a
       hand estimate). An N+ ring on VDD outside the xncx/xncz ring and a
       P+ ring on VSS outside the xpcx/xpcz well collect at ELEC. The core
       grows to 180 x 243 um.
     - tests/test_layout.py on the built GDS; drc and lvs of the drawn
       core's configuration; note 'Guard rings of the CCII core'
   * - R4-2
     - z_copy is judged on a capacitance-only extraction against 1 %,
       3.3 times the budget's 0.3 %.
     - serious
     - The row holds -0.3 to 0.3 %. The run with wire resistance is
       make zcopy-rc (benches/ccii_rc.toml, outside CI): -0.008 to 0.050 %
       against -0.007 to 0.049 % capacitance-only, over the three corners.
     - z_copy row; note 'Z copy error from source rail drop'
   * - R4-3
     - CI took 157 CPU-minutes before the model and the flow; every
       operating point needed gmin stepping.
     - serious
     - The cause of the gmin stepping is the simulator's HSPICE mode,
       which reruns the whole operating-point procedure from zero at
       every DC sweep point; the circuit converges from the last point
       without it. The compliance sweep is walked in one transient
       (98 s to 15 s at tt). The cycle bench uses KLU, a 100 ns step
       bound and 30 us of short (231 s to 62 s at tt), and the inl bench
       KLU and the same bound (567 s to 136 s), with unchanged figures.
     - note 'Operating points of the whole channel need gmin stepping';
       simulation-cost document with the CI run's times
   * - R4-4
     - The follower is still compensated to VSS.
     - serious
     - No new attempt. The part stays listed with its best Miller figure.
     - pending row duira_follower_miller
   * - R4-5
     - The charge spread (0.68 % sigma over 30 samples) puts three sigma
       near 2.4 %.
     - serious
     - The model splits each mirror into threshold and current-factor
       parts. Its three sigma is 2.15, 2.29 and 2.03 % at tt, slow and
       fast, with the follower offset (0.55 mV sigma against 0.4 mV) the
       largest share. One sizing attempt (output devices at the same area
       and 2.25 times less W/L) gave 1.89 % against 2.12 % at tt on the
       schematic and held the rows it was run on, but its cycle at fast
       did not finish and the core was not redrawn, so the present design
       is kept and the figure stays listed.
     - charge_3sigma stretch row; note 'Charge spread from the model';
       pending row model_charge_3sigma
   * - R4-6
     - No drain-source margins at the compliance ends, and a follower
       that stays off after a supply ramp would pass the start-up row.
     - minor
     - make margins prints Vds - Vdsat of each output device and cascode
       at ELEC 0.5 V and VDD - 0.5 V (schematic). The start-up bench runs
       at code 127 and the own row startup_drive holds the drive current
       within 1 LSB of its running value 20 us after VDD reaches 90 %.
     - make margins (datasheet section 7); startup_drive row
   * - R4-7
     - The xts comment, the zero resistors' width and the centroid
       scoring without island gaps.
     - minor
     - Comment corrected (six units), zero resistors on
       res_high_po_1p41 at the same resistance, arrange() scores the
       drawn positions (xpcx/xpcz centroids now on centre).
     - lvs of the drawn core; notes 'Zero resistors of the follower' and
       'Centroid scoring of the finger order'

6 Review of the work order for the model, logic and datasheet
-------------------------------------------------------------

The work order was read against the specification and the sign-off
rules before it was issued. Its findings and their outcome:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - W1
     - The model's rows take no samples, so every draw through the
       sign-off header would be the same.
     - serious
     - The mismatch decks of the model bench take their own header with
       the kit's mismatch switch set and a seed a draw, and the bench
       stops if the draws do not differ.
     - model bench; tests/test_model.py
   * - W2
     - The cost budget could not hold the cycle bench at 117 CPU-minutes
       and a model fault that reruns the whole model bench.
     - serious
     - Cycle runs cut to 54 to 84 s each and the model bench to 90 to
       115 s a corner in the CI run of a81358f, 56.4 CPU-minutes in all.
     - simulation-cost document
   * - W3
     - A pending key with no colon does not hold the verdict open.
     - minor
     - The Miller part and the model's three sigma stay listed under such
       keys and are printed by CI.
     - signoff/pending
   * - W4
     - The datasheet must give each figure's source and list the checks
       left out.
     - minor
     - The generated datasheet has a source column and a section of
       checks left out, the routed sequencer's LVS among them.
     - make datasheet
   * - W5
     - Vds - Vdsat cannot be read on the extraction.
     - minor
     - The margins come from a schematic run and the datasheet says so.
     - make margins

7 Review of the model, logic and datasheet work
-----------------------------------------------

The model, the sequencer's logic and flow, and the generated datasheet were
read as a designer would, and a clean clone ran CI once. Each finding is
given with its failing case, the fix and what covers it. Model figures come
from the model bench with the CCII core extracted; the sizing attempts
were run on the schematic and the kept design again on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - R5-1
     - model_fs compared the model with the channel at the very codes and
       electrode level its gains were fitted at, so a wrong output
       conductance or loop gain could not move it.
     - serious
     - The model is scored at codes 1 and 127 with ELEC at 0.5 V and at
       VDD - 0.5 V, and against the phase currents of a transient of the
       whole channel into the electrode model; model_fs is the worst of
       these (0.027, 0.011 and 0.197 % at tt, slow and fast). The model's
       INL at mid-supply is printed beside the inl bench's.
     - model_fs row; tests/test_model.py (a wrong output conductance, a
       wrong loop gain and a lost LSB each move the score); the planted
       bit-order fault (1.63 % at tt on a patched copy)
   * - R5-2
     - The Monte Carlo rebuilt each mirror error with the gm/I it was split
       with, dropped the code-64 Z current, and rested on 32 draws.
     - serious
     - e(code) = b + (gm/I at that code's current) dVt for each half, the
       code-64 Z current of each draw added as a mid-scale offset, 96 core
       draws from several core instances a deck, and the 90 % interval of
       sigma and of charge_3sigma printed beside them. The model bench
       took 131 to 174 s of CPU a corner in the CI run of 6642594.
     - charge_3sigma row; tests/test_model.py (split at two currents,
       mid-scale offset, interval)
   * - R5-3
     - charge_3sigma was missed (2.03 to 2.29 %) after one recorded
       attempt, and the follower offset was not itemised.
     - serious
     - The offset bench itemises the follower offset by device pair from
       the kit's threshold mismatch: fold sources 0.38 mV, input pair
       0.29 mV, branch sinks 0.14 to 0.20 mV, every other pair under
       0.02 mV, 0.49 to 0.52 mV in power against 0.49 to 0.52 mV from the
       draws. Attempt 2 (fold sources and branch sinks at 2.25 times the
       area) gave 2.15, 2.15 and 1.99 %; attempt 3 (output devices and Z
       copies at 2.25 times lower W/L on the same area) gave 1.96, 1.86
       and 1.85 % on the schematic and is kept and drawn: 1.95, 1.85 and
       1.85 % on the extraction. With the resized string end switches the
       CI run of 4ddcab2 gives 1.80, 1.94 and 1.71 % at tt, slow and fast
       (model, extracted core). The row is met, but the upper end of the
       90 % interval (2.04 and 2.19 %) still lies above 2 % at tt and
       slow; at fast it is 1.95 %.
     - charge_3sigma row; the charge row; error budget, section 4; note
       'Charge spread from the model'
   * - R5-4
     - The datasheet's typical charge was the worst mismatch sample, the
       DC current was the channel's mean current, the logic rows said tt,
       the LSB was stated at its design value, and figures carried up to
       five digits.
     - minor
     - Typical values from the nominal run with the worst sample named,
       the electrode's DC current through its 1 MOhm shunt beside the
       channel's mean current, conditions of each row from its own
       corners or libraries, the LSB as min, typical and max over the
       corners, three digits, plots at 110 dpi with their labels inside.
     - tests/test_datasheet.py; make datasheet
   * - R5-5
     - The reset test read outputs only, so a missing reset of the phase
       register or of the start synchroniser left reset_unknowns at 0.
     - minor
     - The reset test counts unknown bits of every state register (phase,
       count, both synchronisers, held amplitude) as well as the outputs.
     - logic_reset row; tests/test_sequencer.py applies a planted missing
       phase reset (tests/cases) and sees reset_unknowns rise
   * - R5-6
     - The flow's violations counted routing DRC and antennas only.
     - minor
     - The report adds the maximum slew, capacitance and fanout violators
       at the slow and fast libraries, and stops if a check covers no pin.
       A fanout limit of 16 is set in the constraints and the clock tree
       clusters at 16 sinks; all six counts are 0.
     - logic_route row
   * - R5-7
     - The Miller pending row gave only the best figure of three
       arrangements.
     - minor
     - The row and the note give the current at which gm x RX would let a
       Miller capacitor match the shunt scheme: at least 68 uA in each
       output device against 15 uA, about 590 uW against the 250 uW row
       (hand estimate at the weak-inversion bound of gm/I).
     - signoff/pending; note 'Miller compensation of the follower'

8 Review of the work order for standby and the drawn blocks
-----------------------------------------------------------

The work orders for standby and for the drawn blocks were read against the
specification and the sign-off rules before they were issued. Its findings
and their outcome in this work:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - W6
     - Standby left the string's 15 to 20 uA from VREFH to VREFL running,
       and no row counted the references.
     - serious
     - The string is opened at both ends by transmission gates (nfet
       200 um, pfet 640 um), which keep the code-64 tap within 12 uV of
       the references' middle at every corner and differ between the
       phases by at most 0.0035 % of gain. The standby and pulse-power
       rows count VREFH and VREFL.
     - standby_ua and pulse_power_uw rows; dac_mid block bench; note
       'Standby between pulses'
   * - W7
     - A standby figure from a bench that starts in standby misses a node
       held on a compensation capacitor after a pulse, and a wake judged
       against its own final value passes a bias stuck at zero.
     - serious
     - The standby bench takes the larger of a channel put to sleep one
       clock after the end of a full-scale anodic phase and one powered
       up with EN low. The wake bench judges the drive against the active
       channel's operating point and gives a drive that never arrives the
       whole window. Without the push clamp, the channel after a pulse
       draws 19.5 to 25.1 uA in standby.
     - standby_ua and wake_us rows; planted fault
       follower_push_clamp_missing; tests/test_post.py
   * - W8
     - Equal widths do not balance charge at the ends of a programmable
       range.
     - serious
     - Programmable widths are not built in this work; the sequencer keeps
       the specification's fixed cycle. en's rule is worded by the first
       and last phase, so it carries over.
     - not built here; the programmable-pulse work order
   * - W9
     - A chopper around the input pair would cancel little of the offset.
     - minor
     - No chopper was built. The itemisation of R5-3 decided where area
       went.
     - error budget, section 4
   * - W10
     - Drawn blocks do not make the wires between them drawn, and RX is
       not a leaf cell.
     - minor
     - Not built in this work: only the CCII core is drawn, and the wire
       loads stay estimated in the top.
     - not built here; the drawn-blocks work order

9 Review of the standby work
----------------------------

The standby mode, the sequencer's enable, the model's spread and the
datasheet were read again, with CI run on a clean clone, 96 held-out
draws of the whole channel and crossing runs on the extracted core. The
table gives each finding with its failing case, fix and covering run.
Channel figures are on the extracted core with the bias, DAC and switch
as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - R6-1
     - The cycle bench's cost was blamed on KLU pivoting on nodes held by
       leakage, yet under KLU the deck stalled in standby before any
       wake while the wake bench ran clean; CI took 108.5 CPU-minutes.
     - serious
     - Split at slow: one sc_hd driver on one code input, from a supply
       declared ahead of the channel's, starts the stall, and the same
       driver from a supply declared last does not, so the cause is
       KLU's pivot threshold of 0.001 on a matrix spanning twelve
       decades. The bench runs KLU with pivrel = 0.1. The clock reaches
       the cosimulated sequencer as a digital node, since its analog
       edges set two thirds of the time points, and generated marks put
       a breakpoint 5 ns ahead of every clock edge, which ended the
       Icarus time reversals of the first digital-clock runs, and a
       25 ns grid through each settle window. The sequencer and its
       sc_hd drivers stay, and the inl, standby, wake and leak benches
       take the same solver settings. In CI (1099f0f, clean clone) a
       cycle run took 67 to 131 s of analysis against 108 to 154 s, and
       the whole run 82.0 CPU-minutes against the review's 108.5; the
       last CI run (c64de43) took 63.6.
       Against the default solver at a 20 ns bound, nominal and ten
       samples at slow, settle, charge and full scale agree within
       0.00012 LSB, 0.00005 % and 0.00001 %. The old bench's 100 ns
       bound had overstated the settling of ringing samples (slow
       sample 3, 0.45 to 0.49 LSB against 0.331).
     - make solver-check; the recorded CI cost (Duira simulation cost,
       section 1); note 'Cycle bench with the sequencer's enable',
       section 4
   * - R6-2
     - The model's charge spread was never set against draws of the
       whole channel.
     - minor
     - `make draws` runs 96 whole-channel draws at DC at tt and slow
       beside the model's own decks. Three sigma is 2.10 % (90 % interval
       1.88 to 2.39) at tt and 2.28 % (2.05 to 2.57) at slow, against the
       model's 1.80 % (1.62 to 2.04) and 1.94 % (1.75 to 2.19); sigma is
       19 and 20 % above the model's, not significant at 5 % (F test p =
       0.09 and 0.07). The row is met on the model but not by the whole
       channel, whose slow interval lies wholly above 2 %, so it stands
       in the pending list as channel_charge_3sigma with the draws'
       figures and the three attempts; the note and the datasheet give
       the draws beside the model, each with its interval.
     - make draws; note 'Charge spread from the model', section 7
   * - R6-3
     - Cycle sample 9 sits near -3.2 sigma and no note named its cause.
     - minor
     - A DC draw: -1.40 mV of X offset, from the XS-side fold source xp2
       (-0.56 mV) and the input devices (-0.66 mV), and -196 nA of code-64
       Z current past the X current, from the Z copies xpoz and xnoz and
       the sink output device xnox, at tt. No device lies past 2.2 sigma;
       every large share pulls the same way.
     - note 'Charge spread from the model', section 8
   * - R6-4
     - The leak row read 20 to 40 us after power-up, while floating nodes
       still moved, and never after a pulse.
     - minor
     - The leak bench runs four channels for 2 ms, two after a full-scale
       pulse with SHORT open and two from power-up, and reads the mean of
       the last 0.5 ms, which must hold within 5 % or 0.01 nA of the
       0.5 ms before. 0.0163, 0.0126 and 0.309 nA at tt, slow and fast;
       under 1 nA 15.5, 12.0 and 18.9 us after EN falls.
     - standby_leak_na row; tests/test_post.py; note 'Standby between
       pulses'
   * - R6-5
     - The pulse power left out VRX and VMID and credited VREFL's sinking.
     - minor
     - Every source's delivered energy is counted and none that a source
       sinks: 150 nJ a pulse at tt (VDD 126, VREFH 5.38, VRX 10.0, VMID
       8.59 nJ) and 7.51 uW at 50 Hz.
     - pulse_power_uw row; tests/test_post.py; the datasheet
   * - R6-6
     - The settle figure reads the phase of the anodic edge's ring, and
       the charge-spread note blamed the wake.
     - minor
     - The cycle post prints the time to stay within 1 LSB after each
       edge, and the datasheet gives it beside the settle row, nominal
       and for the worst sample. The note names the anodic edge's ring.
     - the datasheet; note 'Charge spread from the model', section 5
   * - R6-7
     - Comments, labels and README sentences no longer held.
     - minor
     - The standby bench's comment says what its after-pulse case does,
       and VMID is counted. A wake after a 20 ms sleep is recorded
       (`make wake-sleep`). The follower and the standby note name the
       nodes that float by design. The datasheet labels by what each
       bench includes. The README's run and open-items sentences are
       generated, the datasheet after the pending list is final, and the
       Use section opens with ./setup-and-test, which .ci/run calls, and
       make datasheet.
     - tests/test_datasheet.py; standby_ua row; note 'Standby between
       pulses'
   * - R6-8
     - INL at ss, 1.7 V, 85 °C grew to -0.167 LSB after the output-device
       resize, and the crossing runs saw neither INL nor the drawn core.
     - minor
     - benches/crossing.toml takes the drawn core's layout and
       extraction, and the inl and compliance benches and rows. The bow
       comes from the X side's source cascode xpcx leaving saturation over
       the top twenty codes at 1.7 V, since its gate diode xbp keeps five
       times the output device's current density. Every row is met at
       the six crossings.
     - make crossing and its table in the README; note 'INL bow at ss,
       1.7 V, 85 °C after the output-device resize'

10 Outcome of the drawn-blocks and pulse work
---------------------------------------------

Two findings of the review in section 8 were left to the work that draws
every block and makes the pulses programmable. The table gives their
outcome in that work and the runs that cover them. The channel is now
simulated with all five blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - W8
     - Equal widths do not balance charge at the ends of a programmable
       range.
     - serious
     - At gap 0 the second phase loses a nearly fixed 36 to 50 pC at
       the turn-around, so the net charge falls as one over the width:
       -61 % at 1 cycle and 2.3 % at 25 (slow, without mismatch).
       Under mismatch the worst of ten samples at slow is -5.37 % at 25
       cycles, -2.98 % at 92 and -2.91 % at 100. The sequencer ignores a
       start with a width under 92 cycles, the shortest width at which
       the charge row's worst sample stays within 3 % at every corner in
       both orders. The largest width times amp that keeps the bench
       electrode in the compliance window is 18,700 LSB-cycles at full
       scale.
     - make pulse-range (note 'Pulse range of the programmable
       sequencer'); logic_bench row (widths under the shortest start
       no pulse); planted fault sequencer_short_count
   * - W10
     - Drawn blocks do not make the wires between them drawn, and RX is
       not a leaf cell.
     - minor
     - RX is the leaf cell duira_rx. The DAC, bias, switch and RX are
       drawn by their own scripts beside the core, each with a LEF and a
       configuration of its own, and the channel benches simulate all
       five extractions. The wires between the blocks keep their
       estimated loads in the top, and the README and the datasheet say
       that the wiring, with the X and XS tie at RX's terminal, is the
       integrator's until a top is drawn.
     - the configurations of the five drawn blocks (DRC, LVS, extraction,
       LEF and one row each); tests/test_layout.py; datasheet, section 12

11 Findings on the published figures
------------------------------------

The table gives a finding on how a row's figure is read, with its fix and
covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix or outcome
     - Covered by
   * - D1
     - The compliance reading left out up to 50 mV at each end of the
       window, which halved the change at fast.
     - minor
     - The current at each end is interpolated between the levels on
       either side.
     - tests/test_post.py; compliance row
