Design review table
===================

This table keeps the project's design review of the interpolator, one row
per finding. Rows R1 to R11 are the findings of "Design review of the
architecture", whose fixes are in "Wadtile architecture". Rows R12 to R17 are
the six cases of issue 6. Their fixes are rules that the interpolator's
blocks must follow, stated in its design description "Ramp phase interpolator",
section "Rules carried from the design reviews".

Rows R19 to R30 are the findings of the third and fourth reviews in "Design
review of the architecture". Its section "Review of the rules R12 to R17 and
the run-time plan" holds R19 to R25, and its section "Review of the
block-level verification" holds R26 to R30. Their fixes are in the plan. The
rule changes of R19 to R23 and R27 to R30 are carried into the same section
"Rules carried from the design reviews" of the design description.

Rows R18, R31 and R32 are findings of the library's own leaf benches, R33 is
a finding of its first matched arrays, and R34 is a finding of its mirror
arrays. R44 and R45 are findings of its reference string, and R46 and R47 of
its MIM bank. Rows R48 to R57 are findings of the sizing script
``designs/interpolator/sizing.py`` and of the V2I and the dynamic flip-flop
at schematic level, rows R70 to R72 are findings of the V2I's repair on
issue 23, and R73 is a finding of its extracted mirror. Rows R35 to R43 are
the findings of the reviews after the mirror arrays in "Design review of the
architecture", and rows R58 to R69 are the findings of its section "Review
after the sizing script", which starts from R44 to R57. R58 and R59 rest on
two studies of the RAMP followers and the DAC trees on the kit's models. R60
to R64 come from a reading of the plan as changed for those two, and R65 to
R69 from a reading of the plan's new section "Event timing". The fixes of
R35 to R43 and of R58 to R69 are in the plan.

Each row names the test or run that must judge its fix. The rows that judge
R12 to R17, R19 to R23 and R27 to R29 are the project's own rows in
``signoff/interpolator.toml``, and each stands on ``signoff/pending`` until
its bench is built. No interpolator block is built yet, so none of these
tests has run, and the status column says what exists. When a test runs,
you record the run that made its figure in the status column.

When you change the architecture, your change gets the same review before
work starts, and its findings are added here as new rows.

.. list-table::
   :header-rows: 1
   :widths: 12 32 7 23 18 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1. A quadrant change moves the ramp centre
     - A code step across a quadrant boundary keeps CLK_SEL high or low for
       an extra 500 ps, so the triangle shifts by up to 100 mV and one
       comparator stops firing. The DC servo needs at least 78 ns to bring
       it back, far longer than a dwell.
     - High
     - D[6:0] is retimed to the phases, and RAMP is held with both currents
       steered to the dump node until the first rising edge of the new
       CLK_SEL ("Wadtile architecture", Signal path, step 4). R16 changes
       how RAMP is held.
     - ``codes`` at every corner, steps 31 to 32, 63 to 64 and 95 to 96,
       with the settling figure printed before each boundary code. Not run
       yet.
     - Fix in the plan. Bench not built.
   * - R2. Consecutive OUT edges take different logic paths
     - With one divider and one XOR, alternate OUT rising edges pass
       through different gates. A transient of the kit's cells put 42 to
       55 ps between them, and the XOR's rise and fall difference alone
       puts the duty cycle near 46 %.
     - High
     - Two output slices of opposite parity with the XOR pins swapped,
       blended by equal tied inverters, and a duty servo that trims
       comparator B (Signal path, steps 7 and 8).
     - ``codes`` measures two consecutive OUT edges per code, so
       ``dnl_lsb``, ``inl_lsb`` and ``duty_pct`` judge both parities. Not
       run yet.
     - Fix in the plan. Bench not built.
   * - R3. The delay reference was ambiguous
     - Measured from the nearest CLK_P edge, d(63) = 1234 ps reads as
       234 ps, and a correct design fails ``resolution`` with a step of
       -516 ps.
     - High
     - The delay is taken from the CLK_P edge on which I rises, I is
       labelled in the top cell, delays are unwrapped on 2 ns and each
       dwell is a multiple of 4 ns (Verification, Benches).
     - Unit tests of ``benches/crossings.py``, one case per wrap and per
       parity, and ``delay_agreement`` in ``codes``. Not run yet.
     - Fix in the plan. Tests not written.
   * - R4. Comparator gates on RAMP make the step depend on the code
     - For k above 16, B's input device turns on during the rising ramp and
       draws charge from the integrator at a code-dependent time. Test
       comparators moved d(31) - d(0) by 7 to 21 ps, and their gate
       capacitance drifts against the CBIAS plates over the corners.
     - High
     - A saturated source follower on RAMP and an identical one on each DAC
       level, with parasitics matched kind by kind between RAMP and the
       CBIAS plates (Signal path, step 5, and Ramp-rate tracking).
     - ``codes`` prints d(31) - d(0) at every corner, and the ``dnl`` row.
       Not run yet.
     - Fix in the plan. Bench not built.
   * - R5. The comparators cannot recover at the extreme codes
     - At k = 0 comparator A has 50 mV of overdrive and 500 ps before it
       must fire again. Test comparators changed their delay by 40 to
       136 ps between k = 0 and 31, a boundary DNL near -2.5 LSB.
     - High
     - The first stage is clamped, or reset in the half period in which it
       must not fire, and the delay change is budgeted at 1 ps (Signal
       path, step 6, and Error budget).
     - Comparator bench at codes 0, 16 and 31 at every corner, then
       ``codes``. Not run yet.
     - Fix in the plan. Bench not built.
   * - R6. The ramp bias could not settle within the benches
     - The old bias filter's bypass alone lasted about 0.5 us, so ``ramp``
       judged the swing while it still moved between 142 and 258 mV from
       period to period.
     - High
     - CBIAS in eight slices switched 4 counter states apart, a 10 ns
       filter without bypass, settling to 0.1 % within 0.4 us, and a
       settling figure printed by every bench (Ramp-rate tracking).
     - ``ramp`` at every corner with its settling figure, and a start-up
       test of the ramp core. Not run yet.
     - Fix in the plan. Bench not built.
   * - R7. Counter load skews one phase
     - A divide-by-32 counter clocked from I adds about 2.8 fF to I and
       delays it by 10 to 15 ps, up to 0.95 LSB of DNL on steps 31 to 32
       and 127 to 0.
     - High
     - The counter has its own buffer, and an identical buffer with the
       same drawn wire hangs on each other phase (Signal path, step 2).
     - Phase skew of the four CLK_SEL edges at every corner in the divider
       bench, then ``codes``. Not run yet.
     - Fix in the plan. Bench not built.
   * - R8. The switched CBIAS plates couple into RAMP
     - Adjacent met4 covers leave about 3.4 fF between CBIAS and C, so each
       0.8 V plate step moves RAMP, about 1.7 LSB in total and 1.4 % of
       duty.
     - High
     - VSS met4 shields between covers of different nets, no net over
       another net's units, and the eight-slice split. Coupling stays below
       0.06 fF (MIM bank).
     - MIM bank coupling check on the extracted bank, failing above
       0.06 fF, with its own tests. Not run yet.
     - Fix in the plan. Check not built.
   * - R9. Three planted faults could pass or only crash
     - A ladder short far from the DAC window moves DNL by only 0.12 LSB
       and can pass LVS. A ring check that reads the description's ring
       field loses its expectation with the ring. With the V2I switch open
       there are no crossings, so a swing taken from crossings crashes.
     - Medium
     - Both ladder faults short the segment between V(10) and V(11), the
       ring check finds matched arrays from the pattern, ``ring_deleted``
       patches only the tiler, and the swing is the maximum minus the
       minimum over a fixed window (Own layout check, and Faults).
     - The six ``[[fault]]`` entries, each added with its part. The ring
       part: ``make ring-check`` takes the matched arrays from their
       patterns, ``ring_deleted`` in ``signoff/library.toml`` patches only
       the tiler, and ``tests/test_ring_check.py`` holds the check's own
       cases. Run by ``signoff run signoff/library.toml`` on the placement
       change. The ladder and swing parts have not run yet.
     - Ring part covered: ``ring_deleted`` caught with ``open ring
       nfet_pair_interdigitated``. Ladder and swing faults not built.
   * - R10. The dump node could not hold its current
     - A class-A hold inside 35 uA leaves 65 uA of the 100 uA unheld, so
       the node slews to a rail, the source restarts from triode and the
       swing reads 223 to 236 mV.
     - Medium
     - A class-AB hold rated for 100 uA or at least 2.5 pF, within 20 mV
       of VCTRL (Replica bias, DC servo and dump node). R14 adds a DC hold.
     - The dump node voltage printed by ``ramp`` at every corner. Not run
       yet.
     - Fix in the plan. Bench not built.
   * - R11. The Monte Carlo row did not fit CI
     - 40 samples of the extracted block in the CI configuration take 267
       to 533 core-minutes, 57 to 91 minutes on eight cores.
     - High
     - An 8-sample stretch row at tt_hot in CI, the 40-run row in the
       locked Monte Carlo configuration run by ``make mc40``, and a
       recomputed run-time table (Verification, Run time).
     - ``mismatch`` with 8 samples in CI, and the CI run time that
       ``.ci/run`` prints against the plan's table. Not run yet. The plan
       planned that table again with the runs of R12 to R17 under R22,
       R25 and R26.
     - Fix in the plan. Bench not built.
   * - R12. A step down across a quadrant boundary drops an OUT cycle
       (issue 6, case 1)
     - At the step from code 32 to 31, I rises 500 ps before Q's trough, so
       the hold waits for I's next rise. OUT rises 3984 ps after its
       previous edge where 1984 ps is due, and ``codes`` only steps up, so
       it cannot see this.
     - High
     - For a step back by one quadrant, RAMP freezes at mid-fall on the new
       phase's rising edge and resumes 500 ps later under the new phase.
     - Row ``down_step_dnl``: ``codes`` with the steps 32 to 31 and 0 to
       127 added, judged on the OUT interval across each step. Not run yet.
     - Rule in the design description. Bench not built.
   * - R13. The duty servo can lock with comparator B dead (case 2)
     - From power-up with OUT static, the servo drives B's threshold to a
       trim limit. Past 53 mV down at code 31, or 50 mV up at code 0, B
       never fires and OUT runs at 250 MHz with 50 % duty, which the servo
       accepts.
     - High
     - Limit the trim so that B's threshold, offset included, stays inside
       the triangle with working overdrive at every code.
     - Rows ``startup_period`` and ``startup_duty``: start-up runs at codes
       0 and 31 from both trim limits at every corner. Not run yet.
     - Rule in the design description. Bench not built.
   * - R14. A dump node held only by a capacitor drifts to a rail (case 3)
     - The servo balances charge on RAMP, not on the dump node. A 2 ps
       CLK_SEL asymmetry leaves 0.4 uA net on the node, 0.16 V/us on
       2.5 pF, and the 100 uA half-period ripple on 2.5 pF already spans
       the whole 20 mV either side of VCTRL.
     - High
     - A DC hold in both options. With the capacitor, a small amplifier
       keeps the node's average at VCTRL and can supply several uA.
     - Row ``dump_node``: the dump node against VCTRL in a ramp-core bench
       with CLK_SEL at 50.1 % duty, and printed by ``ramp`` at every
       corner. Not run yet.
     - Rule in the design description. Bench not built.
   * - R15. The swing is measured before the followers (case 4)
     - The ``ramp_swing`` row holds the swing at the comparator input, but
       ``ramp`` takes it on RAMP, ahead of followers with a gain below one.
       The study deck ``benches/review/follower_gain.sp`` (tt, 27 C, 10 uA,
       W = 20 um, gate at 0.9 V) gave an NMOS gain of 0.832 at
       L = 0.5 um and 0.870 at L = 0.15 um, so 200 mV on RAMP arrives as
       166 and 174 mV. PMOS followers in their own well gave 0.995, 0.957
       and 0.889 at L = 0.5, 0.18 and 0.15 um, but the two longer ones sit
       at 2.02 and 1.75 V at the 1.0 V peak.
     - Medium
     - Measure ``swing_mv`` at the ramp input of both comparators and print
       each. Size the followers and the ramp together so that this swing
       meets the row.
     - The locked row ``ramp_swing``: ``ramp`` at every corner with both
       prints. The study deck was run at one corner only.
     - Rule in the design description. Study run, bench not built.
   * - R16. The fixed trough tap shifts the phase after a quadrant change
       (case 5)
     - With 5 mV of DC servo offset the triangle's own trough sits at
       VCTRL - 95 mV, the hold pulls RAMP to VCTRL - 100 mV, and crossings
       after the release come 25 ps (1.6 LSB) late until the servo
       recovers. A 0.5 % slope error alone moves the trough by 0.5 mV, a
       further 0.16 LSB that the error budget does not hold.
     - High
     - For an upward step the hold starts at the old trough and RAMP floats
       on C at its own level. The DC servo's averaging RC is disconnected
       during any hold.
     - The row ``servo_offset_hold`` of ``servo_offset`` on ``ramp_core``,
       with 5 mV of either sign planted at the DC servo's input, each sign
       from its own operating point. It replaced the row
       ``servo_offset_dnl`` of the ``codes`` boundary steps under R29. Not
       run yet.
     - Rule in the design description. Bench not built.
   * - R17. A code can be captured half changed (case 6)
     - The plan gives D no setup or hold time. From 31 to 32 six bits
       change and a mixed capture gives 63 or 0, about 31 LSB off for a
       cycle. From 63 to 64 and 127 to 0 all seven bits change and the
       error can reach 64 LSB.
     - High
     - Setup and hold of D to every CLK_P rising edge, and all seven bits
       captured on one such edge before retiming. The datasheet states
       both times.
     - Row ``code_capture``: ``codes`` with D changed at the setup limit and
       at the hold limit, judged on the first OUT interval after each
       change. Not run yet.
     - Rule in the design description. Bench not built.
   * - R18. Extracted contacts lower a MOS cell's current (library)
     - Magic gives each licon 185 ohm on n+ and 585 ohm on p+ diffusion, on
       top of the source and drain resistance that the kit's model already
       holds. With one licon column the long pfet cell carried 3.3 % less
       current than the plain device in triode at ff_cold, and at full
       drive the short cells carry about 7 % less.
     - Medium
     - Every listed MOS cell has two licon columns in each source and drain
       region. The loss at full drive stays, and a switch that must carry
       its full-drive current is sized on the extracted netlist.
     - The leaf bench rows of ``signoff/library.toml``, within 3 % at the
       ``sat`` and ``lin`` points, with ``full`` printed as stretch rows.
       Run by ``signoff run signoff/library.toml`` on this change.
     - Met at ``sat`` and ``lin``. Stretch rows at ``full`` missed by the
       short cells, worst 0.930.
   * - R19. The freeze of a step back releases comparator A too early
     - On the step from 32 to 31, A leaves reset when I rises at 2000 ps,
       but RAMP stays frozen at VCTRL until 2500 ps. With A's tap still at
       V(0), 50 mV below RAMP, A fires at once and OUT rises at least 468 ps
       (30 LSB) early. If the taps switch before B fires at 1750 ps, B's new
       tap V(1) lies below the frozen RAMP and B misses.
     - High
     - A stays in reset until the edge that ends the freeze, and both DAC
       taps switch inside the freeze after B has fired.
     - The row ``down_step_dnl`` judges the ``codes`` steps 32 to 31 and 0
       to 127. Not run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R20. A step back leaves a residue in the DC servo's average
     - A step back skips the lower half of one triangle, an area of
       -50 mV ns, while the averaging RC is open only for the 500 ps freeze.
       A dither of 31 and 32 on 8 ns dwells settles the centre 3.3 mV low,
       so every crossing of both codes comes 16.7 ps (1.07 LSB) late, and
       2.3 LSB late on 4 ns dwells. A single step passes, because the shift
       builds up over the later steps.
     - High
     - At a step back the RC stays disconnected from the old peak to the
       new peak, 1500 to 3000 ps in this case, so it sees an unbroken
       triangle.
     - The row ``dither_shift`` judges a dither of 31 and 32 on 8 ns dwells
       in ``steps`` against the steady dwells of both codes. Not run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R21. The freeze leaves comparator B less room than the trim limit
       assumes
     - At steady code 31, B's tap sits 53.1 mV and 265.6 ps ahead of the
       trough. At a step back B still has the old code's tap V(32), and the
       freeze stops RAMP at VCTRL 250 ps after the crossing, so B gets
       50 mV and 250 ps. A lower trim limit sized on code 31 leaves B
       3.1 mV short, so B can miss and the cycle is lost again.
     - Medium
     - The trim limit is also sized on the step back, with 50 mV and
       250 ps.
     - The row ``step_back_fires`` of the ``comparator`` bench on the
       ``comparators`` block, with B's threshold held at each trim limit and
       the step-back waveform (50 mV and 250 ps of falling ramp, then held)
       on its input. R28 moved this judgement there from ``startup``. Not
       run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R22. A partial ``.ic`` start cannot settle in the planned time
     - With ``.ic`` only on the V2I gate, the servo integrator, the trim and
       the dump node, RAMP starts between a fixed source and sink, hundreds
       of mV from VCTRL where one of them leaves saturation. The duty
       servo's average starts at a rail. A loop bounded by exp(-t/20 ns)
       needs 138 to 208 ns to bring 0.3 to 0.9 V of error within 0.3 mV, so
       a 0.15 us settle fails at every corner.
     - Medium
     - The ``.ic`` list also holds RAMP at its trough on the first rise of
       I, the divider latches, both averaging nodes and every loop filter.
       The settling time follows from the slowest loop and the largest
       ``.ic`` error over the corners, and the run-time table is planned
       again from the first measured run.
     - The rows ``settling_ramp_<bench>`` and ``settling_v2i_<bench>`` of
       each bench that starts from ``.ic`` (``ramp``, ``servo_offset``,
       ``dump``, ``codes``, ``steps``, ``mismatch`` and ``startup``).
       Between the last two periods before the bench measures, RAMP's
       average over one 2 ns period may change by at most 0.3 mV, and the
       V2I current averaged over one 8 ns ripple period by at most 0.1 %.
       Not run yet.
     - Fix in the plan. Rule in the design description. Rows on
       ``signoff/pending``, benches not built.
   * - R23. Skew at the ends of a freeze or hold moves the delays
     - Only one of I and Q is CLK_SEL, so the other end of a freeze is timed
       through a path outside the mux branch. If that end is 1 ps late, RAMP
       rises 1 ps less, the triangle sits 0.2 mV low and every crossing
       after the step is late until the servo recovers. Each ps adds
       0.064 LSB to the boundary step, and the budget had 0.11 LSB left.
     - Medium
     - Phase edges through identical mux branches and steering drivers time
       both ends of every hold and freeze, with a replica branch for the
       other phase. The error budget carries a line of 1 ps (0.06 LSB), for
       a sum of 0.45 LSB.
     - The rows ``phase_skew`` and ``hold_edge_skew`` of the ``divider``
       bench on the ``clock_path`` block, each within 1 ps, then ``codes``.
       Not run yet.
     - Fix in the plan. Rule in the design description. Rows on
       ``signoff/pending``, bench not built.
   * - R24. The reference string could not be drawn as planned
     - 576 units carrying 30 uA are 104 Ohm each, but the heads of one
       ``res_high_po`` unit alone are 59 Ohm at the widest 5.73 um. Each
       unit would be 5.7 um wide and the string about 11,000 um2 against
       3,000 um2. A unit that fits has about 5 um2 and 1.5 kOhm or more, and
       its mismatch of about 5 % gives a boundary step of about 1 LSB at
       three sigma in the Monte Carlo.
     - Medium
     - Only the units from VSS up to the top DAC tap must be identical. A
       unit 1.41 um wide and about 1.5 um long (0.6 kOhm, sigma 1.9 %) at
       about 5 uA gives 0.12 LSB of boundary step per sigma, and longer
       units above set only the current. R27 changes this unit.
     - The reference string's bench ``string`` in ``signoff/library.toml``
       with its mismatch row, then ``mismatch``. Not built yet. A later
       issue builds the string.
     - Fix in the plan. String not built.
   * - R25. RC extraction makes the whole-block benches several times
       dearer than planned
     - A ring of 101 inverters from the library's 4-finger MOS cells took
       3.0 s of transient for 20 ns as a schematic and 36.1 s as the RC
       netlist that signoff simulates, plus about 20 s to read the models of
       its 808 devices. The run-time table assumed 0.5 s per simulated ns
       for the whole block, and its 24 us of whole-block simulation would
       take about 800 core-minutes at the measured rate.
     - High
     - The cost is planned per extracted device, and the whole block is
       held to 900 extracted devices. Each block's figures are measured on
       that block alone, and the project's own review rows run at three
       corners. The table still comes to about 461 core-minutes against
       360, and the plan names three levers with the check each needs.
     - The device count of the sizing script (``make sizing``, a later
       issue), the CI run time that ``.ci/run`` prints, and the measured
       cost of the first extracted block and of the first extracted whole
       block. Not run yet.
     - Fix in the plan. Sizing script and blocks not built.
   * - R26. The planning rate did not follow from the ring measurement
     - The plan first set the whole block at 2 s per ns, while the ring of
       202 transistors took 4 s per ns of elapsed time. The interpolator
       holds at least 23 flip-flops of 24 devices each, about 800 devices
       before its analog parts, so at the ring's rate ``codes`` and its
       fault alone would take 640 core-minutes.
     - High
     - The ring's time is split into analysis and start-up, which gives a
       cost per extracted device. The sizing script counts the devices
       against a budget of 900, and the clock path and code registers may
       use the library's own latches and dynamic flip-flops.
     - The sizing script's device count and the first measured extracted
       runs. Not run yet.
     - Fix in the plan. Sizing script not built.
   * - R27. The DAC taps could not settle after a 31-LSB step
     - With a tap time constant of 1.3 ns, a 31-LSB step needs 8.4 ns to
       settle to 0.05 LSB. At code 32 the measured edges came 4.75 and
       6.75 ns after the taps switched, with 0.80 and 0.17 LSB of residue,
       so a 10 ps short boundary step could pass. The first interval after
       a step back carried 14 to 26 LSB of residue.
     - High
     - Each comparator has two DAC trees used in turn, and the idle tree is
       set to the next code one period ahead. The string unit of R24 becomes
       2.85 um by about 0.65 um (215 Ohm, sigma 1.5 %) at about 15 uA. Each
       dwell is 8 ns, and its third and fourth edges give the settled delay.
     - The row ``code_update`` of ``codes`` judges the first OUT edge after
       each code change against the settled third and fourth edges, within
       0.5 LSB, and the rows of ``steps``. Not run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R28. The start-up bench could not show the step back from the trim
       limit
     - In the 0.1 us settle the servo moves the trim about 45 % of the way
       off the low limit, so at the step back B has about 18 mV more room
       than R21 allows. A limit sized on code 31 alone, 3.1 mV short at the
       step back, then passes.
     - Medium
     - The step back is judged on the comparator block, with B's threshold
       held at each trim limit and the step-back waveform on its input.
       ``startup`` keeps R13.
     - The row ``step_back_fires`` of ``comparator`` on the ``comparators``
       block, at tt_hot and the two worst corners once the sizing script
       names them, and at all six until then. Not run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R29. The second offset sign was measured while the ramp centre still
       moved
     - Changing the planted offset from +5 mV to -5 mV inside one run moves
       the triangle's centre by 10 mV. The first boundary pair after the
       change carries 0.78 LSB of false DNL, so a correct floating hold
       fails.
     - Medium
     - Each sign starts from its own operating point and settles, and the
       figure is RAMP's trough after a hold against before it, on
       ``ramp_core``.
     - The row ``servo_offset_hold`` of ``servo_offset`` on ``ramp_core``
       judges RAMP's trough after an upward and a downward hold against
       before it, for each sign of the 5 mV offset, within 0.5 LSB. It
       replaces the row ``servo_offset_dnl`` of R16 at the same limit. Not
       run yet.
     - Fix in the plan. Rule in the design description. Row on
       ``signoff/pending``, bench not built.
   * - R30. Opening one V2I switch could leave the swing inside its window
     - Each of the eight slices has its own switches, so opening one removes
       one slice and the swing falls by 12.5 %, from 200 to 175 mV. That is
       inside the specification's 170 to 230 mV.
     - Medium
     - ``v2i_switch_open`` opens the net that all eight charge switches
       share on the VFB side, so no slice charges and the V2I current
       stops.
     - The ``v2i_switch_open`` fault entry, which must fail ``ramp_swing``.
       Not built yet.
     - Fix in the plan. Fault not built.
   * - R31. A met4 cover over a MIM unit reads 4.4 % high (library)
     - The kit's Magic rules order the capm planes above met5, so Magic
       extracts met4 over a capm as coupling to the met3 bottom plate,
       which the capm shields in silicon. A trial extraction of the 5.4 um
       unit with a met4 cover and a full via3 array gave 2.7 fF between the
       plates on top of the kit's model, 4.4 %, past the 1 % row.
     - Low. C and the CBIAS slices are identical units, so the ratio that
       sets the slope is unmoved, but the leaf row fails.
     - The top plate is a met4 pad over four via3 at the capm's centre. The
       bank's top-plate wiring and its shields (R8) start from the pad.
     - The ``leaf_mim`` rows of ``signoff/library.toml``, within 1 %, and
       ``tests/test_leaf_shapes.py``, which keeps the met4 a pad inside the
       capm. Run by ``signoff run signoff/library.toml`` on this change.
     - Met, worst 1.0042 at ff_hot.
   * - R32. li1 over a resistor's body counts a head's contact twice
       (library)
     - With li1 0.08 um over the body, as the kit's device generator draws
       it, Magic adds the poly contact resistance of the lower head, 152 ohm
       per cut over the cuts it counts, which the kit's head model already
       holds. In a trial run the string's unit read 3.1 % high at ff_cold,
       and the 1.41 um and 5.73 um segments 2.2 % and 2.6 %, past the 2 %
       row.
     - Low. Every unit of the string reads the same, so its tap fractions
       are unmoved, but the leaf rows fail.
     - li1 stops at the body's edge and meets li.5 on the slots' long
       sides. Both heads then extract at 0.2 to 1.5 ohm of met1, mcon and
       li1, and about 18 ohm on the 0.35 um segment.
     - The ``leaf_res`` rows of ``signoff/library.toml``, within 2 %, and
       ``tests/test_leaf_shapes.py``, which keeps li1 off the body. Run by
       ``signoff run signoff/library.toml`` on this change.
     - Met, worst 1.0141 (0.35 um segment) and 1.0041 (string's unit), both
       at ff_cold.
   * - R33. The two sides of a matched array carry unequal wiring (library)
     - The tiler gives each net one track per channel, and the tracks of
       the two sides sit at different heights. In the extracted
       common-centroid pfet pair the drains carry 18.0 fF (DA) and 17.4 fF
       (DB), 3.4 % apart, and the gates 24.0 and 23.8 fF.
     - Low for a mirror at DC. It matters where a side's charge or delay
       must match, as in the MIM bank, whose coupling R8 bounds.
     - None yet. A composite whose figure depends on equal wiring orders
       its tracks symmetrically or gets its own routing, and its bench
       measures the result.
     - ``signoff run signoff/library.toml`` on the placement change, summed
       by net from the extracted netlist of ``pfet_pair_common_centroid``.
       The mirror bench of issue 8 measured ratio errors of at most
       0.058 % with this wiring. The bank's bench will measure its own.
     - Open. Measured, no fix.
   * - R34. Two 1:16 mirrors take six times the plan's area (library)
     - A sigma of at most 0.8 % for the 1:16 ratio at 6.25 uA per unit
       needs a gate of 5 to 6 um, because the ratio's sigma falls only as
       1/L at a fixed current. With one reference unit at the centre, a
       core of 3 by 7 units and the ring of dummies, each 1:16 mirror is
       45 units. The two take 3,105 um2 and 90 extracted devices, against
       the plan's 500 um2 for all mirror arrays and 300 devices for
       ``ramp_core``. The pfet reference needs up to 1.64 V between source
       and gate, and an output unit 0.35 to 0.7 V to stay saturated.
     - Medium. The whole block still fits 30,000 um2 with the area table's
       other lines, but the device budget of ``ramp_core`` and the headroom
       of the ramp's source and sink tighten.
     - None in the library, whose mirrors meet their rows. The sizing
       script plans the area, device and headroom tables again from these
       figures, and weighs a smaller M at a larger unit current, which
       needs fewer and shorter units for the same sigma.
     - ``signoff run signoff/library.toml`` of issue 8, figures
       ``area_um2`` of the mirrors and the ``mirror`` rows. Then the
       sizing script's tables, ``make sizing``, not built yet.
     - Open. Measured, no fix.
   * - R35. Cascoded source and sink leave the triangle no room
     - At ss and -40 C the pfet output unit of the library's 1:16 mirror,
       3 by 5 um at 6.25 uA, needs 0.60 V across it to hold its current
       within 1 %, and the nfet unit of 2 by 6 um needs 0.53 V. With a
       cascode of about 0.25 V and a steering switch on each side, RAMP
       would have to stay above about 0.83 V and below about 0.85 V. The
       200 mV triangle cannot fit in that window.
     - High
     - The sizing script either shows cascodes built from units of lower
       overdrive and the same mismatch, with their area, or leaves the
       cascodes out. Without them the long units change their current by
       about 0.1 % over 200 mV at the same corner. The sizing script
       computes the step that the steered drain puts on RAMP at each turn,
       and ``ramp`` prints it.
     - The headroom table of the sizing script (``make sizing``, a later
       issue) at every corner, then ``ramp``. Both stand on
       ``signoff/pending``. Not run yet.
     - Fix in the plan. Sizing script and bench not built.
   * - R36. An nfet follower and single-nfet DAC trees cannot share a tap
       level
     - At ss and -40 C an nfet_01v8 follower of 4 by 0.5 um at 10 uA, with
       its body at VSS, drops 0.78 V, so RAMP must stay above about 1.0 V
       to leave room for the follower's current source. An nfet_01v8 tree
       switch with its gate at VDD is 4.6 MOhm at 1.05 V and 55 kOhm at
       0.9 V, and a chain of five cannot settle a tap within one period. A
       pfet_01v8 follower rises by 1.25 V and runs out of room below VDD.
     - High
     - The MOS leaf gains the kit's lvt devices where the sizing script
       needs them. A pfet_01v8_lvt follower in its own well rises 0.76 V,
       which puts RAMP below about 0.85 V, and a single nfet switch on a
       tap at 0.72 V is 3.7 kOhm. The sizing script places VCTRL and
       chooses the kinds of follower and switch from the headroom of each
       at every corner.
     - The headroom table of the sizing script, the DAC tree's settling in
       its block bench, and the row ``code_update`` of ``codes``, which
       stands on ``signoff/pending``. Not run yet.
     - Fix in the plan. Sizing script and benches not built.
   * - R37. The parts of the plan exceed the device budget
     - Counted at the sizes of the kit's cells and the library's, before
       fingers are split, the plan's MOS devices come to more than the 900
       extracted devices allowed for the whole block. The four DAC trees
       hold 62 nfets each, the output slices four ``dfxtp_1`` of 24 and two
       ``xor2_1`` of 10, the two mirrors 90 as built, and the counter and
       decoder about 100, and the fourteen code flip-flops come on top. R42
       corrects the total to about 1,240.
     - Medium
     - The sizing script counts the devices of each block, and the run-time
       table is planned again from that count before any whole-block bench
       is added. R42 names the ways to bring the count down.
     - The device count of the sizing script, then the measured cost of the
       first extracted block. Not run yet.
     - Fix in the plan. Sizing script not built.
   * - R38. The RAMP follower's lag changes across the DAC window
     - On a 0.2 V/ns triangle, a pfet_01v8_lvt follower of 4 by 0.5 um at
       10 uA driving 10 fF lags an identical follower on the static DAC
       level by 84.5 ps at code 0 and 114.8 ps at code 31 at ss and -40 C.
       The lags are 84.6 and 136.8 ps at tt and 77.0 and 159.0 ps at ff and
       125 C, because code 0 is crossed 250 ps after the trough turn, before
       the lag has built up. The boundary step then reads -1.8 to -5.1 LSB
       and the INL bows by 2 to 5 LSB. A follower of 16 by 0.5 um at 80 uA
       still changes by 1.4 ps at tt and 3.9 ps at ff and 125 C.
     - High
     - The two RAMP followers get local feedback, as in a super source
       follower, or enough current that their lag changes by at most 1 ps
       from code 0 to code 31 at every corner. The error budget's
       comparator line becomes the delay change of the RAMP followers and
       the comparator over those codes, and the sum stays 0.45 LSB. The
       power table carries four followers of one circuit at 20 uA each,
       80 uA in all.
     - ``comparator`` at codes 0, 1, 16 and 31 with the real followers,
       then ``codes``. Not run yet.
     - Fix in the plan. Benches not built.
   * - R39. The DAC tree and its select cannot settle in one period
     - At ss and -40 C with VCTRL at 0.70 V, a 31 kOhm tap behind five
       nfet_01v8 switches of 1 by 0.15 um and a 2:1 select into the
       follower is stepped by 31 LSB. After a 2 ns preset 14.4 LSB remain
       at the select, and 2.6 LSB remain on the follower 2 ns later. The
       late time constant is 0.9 to 1.2 ns where 0.31 ns is allowed, since
       the rule left out the switches and the real node capacitance. The
       first edge after a code change misses ``code_update`` by a factor of
       6 to 26.
     - High
     - The settling rule counts the tap, the switches and their switching
       charge, the charge that the select shares and the capacitance of
       every node. A higher string current lowers the tap's source
       resistance, and the idle tree is set as far ahead as it needs, about
       7 ns for single nfets behind 31 kOhm. The sizing script trades the
       string current, the switch kind and this latency, and the datasheet
       states the latency from D to OUT and the least time between code
       changes. A follower for each tree was also proposed, and R43 gives
       the reason it is not taken.
     - The DAC block's settling figure, then the row ``code_update`` of
       ``codes``, which stands on ``signoff/pending``. Not run yet.
     - Fix in the plan. Sizing script and benches not built.
   * - R40. The resume after a freeze misses the steady trough step
     - With 16 pfet and 16 nfet output units and their drain junctions,
       steering switches of 8 and 4 um, a C of 500 fF and the dump node at
       VCTRL, a steady turn at tt puts -9.2 mV on RAMP at the trough and
       +2.4 mV at the peak, mostly from the switches' gate charge and the
       charge that the steered drain shares. On a step back from 32 to 31
       the source rejoins RAMP at mid-level with no voltage across its
       switch, so the first rise after the freeze sits 4.27 mV (1.41 LSB)
       low at tt and 3.57 mV (1.18 LSB) low at ss and -40 C. With the servo
       at 20 ns or slower, the third and fourth edges of an 8 ns dwell still
       carry more than 1 LSB, and a dither of 31 and 32 builds the shift up
       to 1.1 to 2.5 LSB. The hold at a step up moves RAMP by only
       -0.24 mV.
     - High
     - A hold at every step back was proposed, but it drops one OUT cycle
       each time, which is the failing case of R12, so it is not taken. The
       source's steered node is instead isolated by a cascode, which fits
       on the source side, or parked during a freeze at the level it meets
       at a trough. The resume then puts the step of a steady trough turn
       on RAMP within 0.3 mV.
     - The figure ``freeze_resume_step`` of ``servo_offset`` on
       ``ramp_core``, which has no row yet, then the rows ``down_step_dnl``
       and ``dither_shift``, which stand on ``signoff/pending``. Not run
       yet.
     - Fix in the plan. Benches not built.
   * - R41. The headroom table gave the mirrors at the wrong corner
     - The mirror units need the most room at ss and 125 C, 0.61 V for the
       nfet and 0.675 V for the pfet, while the followers are worst at
       -40 C. RAMP must then lie between 0.61 V plus the sink switch's drop
       and 0.85 V, and the triangle with its turn steps spans 202 mV, which
       leaves 38 mV for the sink switch at 100 uA. A 1 um nfet is 3.2 kOhm
       there, so a 4 um switch drops about 80 mV and closes the window. With
       VCTRL pinned near 0.75 V the taps reach 0.80 V, where a tree switch
       is 8.7 kOhm at ss and -40 C.
     - Medium
     - The table gives each part at its own worst corner, and the plan
       states the window. The sink switch is at least about 8.5 um wide, or
       the sink units are made wider with less overdrive. The sizing script
       prints the window with the margin of every device at every corner.
     - The headroom table of the sizing script, then ``ramp`` at six
       corners. Not run yet.
     - Fix in the plan. Sizing script and bench not built.
   * - R42. The device count was understated
     - Fourteen code flip-flops as ``dfxtp_1`` come to 336 devices rather
       than 150, which brings the plan's parts to about 1,240 before fingers
       are split. The single nfet trees were already in the count, so
       keeping them saves nothing against it. The library's own dynamic
       flip-flops and dummies only at the row ends bring the count to about
       1,000. The run-time table comes to 574 core-minutes at 1,240
       devices, 72 minutes on eight cores, and to about 380 at 1,000
       devices with reltol 2e-3.
     - Medium
     - The plan's count is corrected. The counter and the code registers
       use the library's own dynamic flip-flops, and the mirrors have
       dummies only at the row ends. Reltol 2e-3, ``bypass=1`` and 6 ns
       dwells are each taken only behind its own check, the dwells only
       where the trees settle within 6 ns. The run-time table is planned
       again from the sizing script's count before a whole-block bench is
       added.
     - The device count of the sizing script, and the run time that
       ``.ci/run`` prints. Not run yet.
     - Fix in the plan. Sizing script not built.
   * - R43. A follower for each DAC tree moves every other code
     - The fix first proposed for R39 gave each DAC tree its own follower
       and put the select at the followers' outputs. Two identical
       pfet_01v8_lvt followers of 4 by 0.5 um at 10 uA, driven from one
       level, differ by 10.1 mV at one sigma at tt and 27 C and by 8.9 mV
       at ss and -40 C over 60 pairs with the kit's mismatch, and by 3.9 mV
       at 16 by 1 um. Each code is served by the tree that was idle when it
       arrived, so every other code in a sweep moves by that difference
       over the slope, about 50 ps or 3 LSB at one sigma. The nominal rows
       run without mismatch and cannot see it.
     - High
     - The proposed fix is not taken. Each comparator keeps a single
       DAC-level follower with the select at its input. The charge that the
       select shares there settles through the tap and the switches, which
       the lower source resistance of R39 serves.
     - ``mismatch``, which stands on ``signoff/pending``, and the DAC
       block's settling figure at the select. Not run yet.
     - Fix in the plan. Benches not built.
   * - R44. The string's own capacitance holds a DAC tree's charge for
       nanoseconds (library)
     - A DAC tree of 10 fF switched 31 LSB, from V1 to V32 of the
       extracted string, is still 0.42 to 0.43 LSB short of V32 2 ns later
       at every corner, and 0.18 LSB short 8 ns later at tt_hot, against the
       0.05 LSB of R27. The unloaded tap V0 falls by 0.40 to 0.41 LSB over
       the same 2 ns, so a tree set on one tap moves the taps that the other
       trees are reading. Each unit carries the kit model's 1.6 fF of body
       capacitance and its wiring, so the tree's charge spreads along the
       whole string and drains through all of it. The tap time constant of
       R27, at most 0.17 ns, does not show this.
     - High. The first OUT edge after a code change, and every edge of the
       other comparator while a tree is set, would carry up to 0.4 LSB.
     - None in the library, whose string meets its rows. The DAC trees'
       sizing (the sizing script, issue 16) must count the charge that a
       tree draws at each change, the time the string takes to return it,
       and its effect on the taps in use, and must weigh the ways to cut
       the charge or the string's resistance.
     - The stretch rows ``step_residual_reference_string`` and
       ``step_crosstalk_reference_string`` of ``tap_settling`` in
       ``signoff/library.toml``, within 0.05 LSB. Run by ``signoff run
       signoff/library.toml`` on issue 9. Then ``code_update``.
     - Open. Measured, no fix.
   * - R45. Longer units above the top DAC tap move every tap with
       temperature (library)
     - The kit's ``res_high_po`` head has no temperature coefficient and its
       body 0.514e-3 per degree, and the high and low resistor corners move
       them by 12.5 % and 13.8 %. The plan's string, 288 units of 2.85 um by
       0.65 um and 36 units of 2.85 um by 13.99 um above them, puts its DAC
       taps up to 4.05 LSB from their fraction of VDD (ss_hot) and its
       mid-supply tap 0.79 % of VDD from VDD / 2, against the string's rows
       of 0.02 LSB and 0.1 %.
     - Medium. The DAC steps over VBIAS, which set the delay, are ratios of
       the matched units and do not move. The rows of the string and the
       duty servo's reference do.
     - Identical units from VSS to VDD. The tap time constant of R27 then
       needs the 5.73 um unit, since a 2.85 um unit of the least length,
       0.51 um, has 0.33 ns behind V32 at ss_hot by hand. The string of 576
       units of 5.73 um by 0.51 um takes 18,548 um2 and 30 uA, against the
       plan's 4,000 um2 with the four DAC trees and 15 uA, and the area
       table's total rises from 21,400 um2 to about 36,000 um2 before the
       trees, over the 30,000 um2 of the area row. The sizing script weighs
       the 2.85 um unit again once R44 has set what a tap must settle.
     - The study ``benches/review/string_units.py`` for the failing case,
       then the rows ``taps_reference_string`` and
       ``mid_tap_reference_string`` of ``string`` and
       ``tap_tau_reference_string`` of ``tap_settling``. Run by ``signoff
       run signoff/library.toml`` on issue 9.
     - Met on the string. Area open for the sizing script.
   * - R46. Equal lanes give C less wiring than the slices (library)
     - In the MIM bank each unit's top plate runs in a lane between two VSS
       shields. With the slices' lanes as long in sum as C's lanes and
       spine, Magic gave C 29.30 fF of wiring and the slices 30.52 fF, and
       the ratio of the slices to C sat 0.23 % off the drawn ratio at tt,
       past the row of 0.2 %. Each of the eight joins of a lane of C to the
       spine opens the shields of both and extracts about 0.15 fF less than
       the same length of closed lane.
     - Medium. A ratio error e of CBIAS / C moves each quadrant boundary by
       about 32e LSB, 0.07 LSB here, and the wiring does not scale with the
       MIM corners, so the error grows at ff.
     - The spine is drawn 0.535 um longer for each join
       (``tiler.JOIN_ALLOWANCE_UM``), fitted to the extracted wiring. C
       and the slices then carry 29.824 fF and 8 x 3.728 fF.
     - ``ratio_mim_bank`` of ``mim`` in ``signoff/library.toml``, within
       0.2 %, and ``test_slices_are_drawn_alike`` in ``tests/test_bank.py``.
       Run by ``signoff run signoff/library.toml`` on issue 10.
     - Met, 0.00009 % at the worst corner.
   * - R47. The coupling check cannot see the capm plates (library)
     - Magic's rules put the capm on a plane of its own with no coupling
       rule, so the extracted bank holds no capacitor between the top
       plates of neighbouring units, and the check reads only met4. In the
       checkerboard each slice has three units of C beside it, 1.5 um away.
       A parallel-plate bound for two 0.2 um thick, 5.4 um long capm edges
       1.5 um apart is 0.025 fF each, 0.074 fF for three, which ignores the
       bottom plate 0.03 um under both plates and the met4 shield over the
       gap. No run measured it.
     - Low. Nearly all the field of a capm edge ends on the bottom plate
       under it, so the true coupling lies far below the bound, but no
       figure shows that.
     - None. A field solve of one pair of units would give the figure, and
       a bank with the slices grouped apart from C would cut the facing
       edges at the cost of the common centroid.
     - None yet. The coupling row ``coupling_mim_bank`` reads the met4
       alone.
     - Open. Reasoned, not measured.
   * - R48. The 1:16 mirror's gate holds back the V2I's loop (V2I)
     - The library's pfet 1:16 mirror puts the V2I's branch unit and the
       sixteen ramp units on one gate of 2.1 pF, and each unit needs 1.45 to
       1.68 V of gate drive at 6.25 uA, so the amplifier drives the gate
       between 0.12 and 0.36 V and slews it about 1.5 V at power-up. The
       first V2I's start-up pull-down overshot, its amplifier's 0.9 uA tail
       slewed the gate back, and the current settled to 0.1 % in 1.14 us at
       tt_hot and not within 2 us at ff_cold, against 0.4 us.
     - High. The wake-up bench and the settling of every bench from .ic
       depend on it.
     - Partly fixed on issue 23. A replica of the unit on the gate is held
       against a reference current, and the kick stops when the replica
       carries it and then turns the reference off. It is armed again only
       while SAMPLE is near VSS. The kick still ends with the current above
       its final value, most at ff_hot, and the amplifier can source only
       its 2 uA tail into the gate's 3 pF, so the current has not settled
       in the bench's 0.8 us at any corner. Three attempts are in "Ramp
       phase interpolator", section V2I.
     - ``v2i_settling`` of ``v2i_power_up`` in ``signoff/v2i.toml``, run by
       ``signoff run signoff/v2i.toml`` on issue 23.
     - Open, on ``signoff/pending``.
   * - R49. The amplifier holds the plate a few mV below VBIAS (V2I)
     - The first amplifier's output sat between 0.12 and 0.35 V and its
       diode higher, so its input pair and load carried unequal currents.
       A run of the bench's deck that also saved the amplifier's nodes,
       outside the bench, held the sampled level 2 to 8 mV below VBIAS,
       lowest at ss_cold, and the current over M x VBIAS x f x CBIAS of the
       drawn units ran from 1.013 at ss_hot to 1.034 at ff_hot.
     - High. RAMP's parasitics can follow the slices' switches and wiring
       but not an amplifier's offset.
     - Fixed in the amplifier on issue 23, open in the switches. The pair
       is folded onto loads at the mirror unit's density with a bias copied
       from the same device, so its twin node sits at the output's level at
       every corner, and a DC analysis of the amplifier alone gives -0.20
       to +0.15 mV. The plates are handed to the amplifier themselves, and
       two reference plates behind the same switches are charged from a
       held VBIAS. The bench's ``vfb_error`` is -0.73 to +0.63 mV, against
       0.4 mV, and the rest comes from the charge switches, whose VFB side
       ramps while the reference side is held.
     - ``vfb_error`` and ``v2i_current`` of ``v2i``, run by ``signoff run
       signoff/v2i.toml`` on issue 23, and ``test_v2i_bench.py``, which
       compares ``vfb_error`` with a DC analysis of the amplifier alone at
       a planted 5 mV.
     - ``v2i_current`` met, -0.86 to -0.15 %. ``vfb_error`` open, on
       ``signoff/pending``.
   * - R50. The default reltol stops the V2I's transient (V2I)
     - With ngspice's reltol of 1e-3, the V2I's transient stopped near 130
       ns at every corner with "timestep too small", with trapezoidal and
       Gear integration alike.
     - Medium. The plan counts on reltol 2e-3 to save a quarter of every
       whole-block run.
     - Fixed at the deck on issue 23. The counter and decoder alone stop
       the same way, at a rising edge of PHASE, and neither a static
       flip-flop in place of the dynamic one, a conductance from every node
       to ground nor a resistor behind each source helped. PHASE's 50 ps
       edges were the cause: with 100 ps, as the clock path's buffers give,
       reltol 1e-3 and 2e-3 run through and the current matches reltol 1e-4
       within 0.01 % at tt_hot, ss_cold and ff_hot. Both V2I decks run at
       reltol 2e-3.
     - The ``v2i`` and ``v2i_power_up`` benches at six corners on issue 23,
       and the study runs named in "Ramp phase interpolator", section V2I.
     - Fixed for the V2I. The ramp core checks the lever again.
   * - R51. The counter's clock costs more than the plan allows (V2I)
     - Six dynamic flip-flops and their clock buffer switched at 500 MHz and
       took 62 to 72 uA, against the power table's 30 uA for the
       divide-by-32 and its decoder (R61).
     - Medium. The power table's margin is 4 % of its limit.
     - Partly fixed on issue 23. Only the first divider and the clock buffer
       run at 500 MHz, the second divider at 250 MHz and the Johnson
       counter and decoders at 125 MHz. The ``counter_supply`` row reads 44
       to 58 uA. Halving the decoders' pfets gave 47 and 52 uA at tt_hot and
       ff_hot. The flip-flop's clock load of about 7 fF and the first
       divider carry most of what is left.
     - ``counter_supply`` of ``v2i`` in ``signoff/v2i.toml``, run by
       ``signoff run signoff/v2i.toml`` on issue 23.
     - Open, on ``signoff/pending``.
   * - R52. The whole block holds more than 900 devices (sizing)
     - Counted part by part, the interpolator holds 1,639 extracted MOS
       devices, 1,249 with the library's own flip-flops and 1,213 with
       dummies at the row ends only. The run-time table comes to 395
       core-minutes after reltol 2e-3 and bypass, against 360, and the
       6 ns dwells cannot be taken because of R53.
     - High. CI cannot run the whole-block benches within the hour.
     - None yet. The DAC trees and the code registers hold 400 devices and
       are the next place to cut.
     - ``make sizing``, device and run-time tables.
     - Open.
   * - R53. The DAC trees cannot settle by the first crossing (sizing)
     - Behind the library's string, whose units the kit models at 87 to
       118 ohm, the best tree found, single nfet_01v8_lvt switches of 1 by
       0.15 um, settles a 31-LSB step to 0.05 LSB in 22.9 to 31.9 ns, so
       the idle tree is set 17 periods ahead. Its switching charge still
       leaves 0.51 to 1.12 LSB at the follower's gate at the first
       crossing, against 0.5 LSB for ``code_update``, and codes can change
       no more often than every 34 ns.
     - High. The ``codes`` bench's 8 ns dwells and ``code_update`` cannot
       be met as planned.
     - None yet. Cancelling the switching charge, or a string of lower
       capacitance to ground, are the candidates.
     - ``make sizing``, DAC tables.
     - Open.
   * - R54. No RAMP follower holds its lag change within 0.5 ps (sizing)
     - The follower study ``benches/review/follower_lag.sh`` measured every
       pfet_01v8_lvt follower it tried with its current source and
       junctions. The lag changes from code 0 to code 31 by 1.5 ps at
       200 uA and by 4.1 to 12.9 ps for the chosen 32 by 0.35 um at 40 uA,
       whose swing falls to 166 mV at 125 C. A super source follower rang.
     - High. R38's fix does not hold as planned.
     - None yet. The comparator's load, VCTRL's place, the follower or the
       budget line must change.
     - ``make sizing``, follower tables, and the study.
     - Open.
   * - R55. Benches from .ic need 0.29 to 0.66 us to settle (sizing)
     - From the tt_hot operating point the DC servo needs 295 ns to bring
       RAMP's centre within 0.3 mV, the dump node 386 ns and the mismatch
       runs 662 ns, against the plan's 0.1 us.
     - Medium. The run-time table grows with it.
     - None yet. The table is planned again when the ramp core is measured.
     - ``make sizing``, settling table.
     - Open.
   * - R56. The block is larger than 30,000 um2 (sizing)
     - The string of R45's 5.73 by 0.51 um units takes 18,548 um2 and
       carries 26.5 to 35.9 uA, so the area table comes to 41,038 um2.
       The power table comes to 1.15 mW, within 1.5 mW.
     - Medium.
     - None yet.
     - ``make sizing``, power and area tables.
     - Open.
   * - R57. The dynamic flip-flop's output dips when it holds a one (library)
     - With QB high and D low, QB dips at each rising clock edge while its
       stage-3 pull-down conducts before n2 falls. A run of the cell with
       the bench's load at ff and 125 C, outside the bench, showed QB at
       1.58 V, 12 % below the rail.
     - Low. The flip-flop toggles at all six corners, and the V2I's
       counter and decoder give their slice phases in the timing test.
     - None. No size tried kept the dip within 10 % at ff_hot.
     - ``dynamic_flip_flop`` bench in ``signoff/v2i.toml`` and
       ``tests/test_v2i_timing.py``, which ran at tt and 27 C only.
     - Recorded.
   * - R58. No RAMP follower at the planned current holds its lag change
       within 0.5 ps
     - The project's pfet_01v8_lvt follower of 32 by 0.35 um in its own
       well, at 40 uA into 10 fF, changes its lag by 12.55 ps from code 0 to
       code 31 at tt and 125 C, and by 38 ps once the well's junction to the
       substrate is added. Nearly all of that is settling after the trough
       turn, because the gate capacitance that the well bootstraps gives a
       settling time of about 150 ps against a steady lag of 51 ps. Over the
       six corners the best follower tried, 16 by 0.35 um with its well on
       its gate, still changed by 0.60 ps at 150 uA, and an nfet_01v8_lvt
       follower by 6.5 ps. A first path of well-on-gate followers at 90 uA
       and an nfet-input comparator of 95 uA changed by 2.3 to 3.7 ps at tt
       and ff, and at ss its input pair left saturation at code 31.
     - High
     - A reads its DAC window w LSB higher on the rising ramp and B its
       mirror window w LSB lower, so each crossing of A comes w x 15.6 ps
       later after the trough turn and the residue shrinks by about
       exp(-w x 15.6 ps / settling time). A's code 31 bounds w from above.
       The sizing script sets w, the followers and the comparator together
       against the error budget's line of 1 ps and the power table. A well
       tied to the gate waits for the kit's pnp and leakage to be checked at
       125 C. A later study on the kit's models met the line with a
       comparator of 45 to 69 uA behind a 120 uA follower, -0.57 to
       +0.61 ps at six corners for w of 0 and 2, with its first stage's
       reset released about 40 ps before the trough.
     - ``follower_lag_change_ps`` in ``ramp`` on ``ramp_core`` and
       ``path_delay_change_ps`` in ``comparator`` on ``comparators``, then
       ``codes``. Not run yet. The study's reset was an ideal pulse timed at
       tt, and nothing in it was extracted or mismatched.
     - Fix in the plan. Study run, benches not built.
   * - R59. The DAC taps need decoupling, and the boundary select needs time
     - On the library's string with two five-level trees of nfet_01v8_lvt
       switches of 1 by 0.15 um and a follower gate of 10 fF, at tt and ff
       at 125 C and ss at -40 C, a tree moved 31 taps is still 0.97 to
       1.03 LSB short 2 ns later. Presetting the idle tree 31 taps away moves
       the active level by 0.52 to 0.56 LSB at 2 ns, and by 0.045 to
       0.050 LSB once each tap carries 200 fF of MIM, as a common shift that
       decays with about 100 ns. A select from a tree at V31 to a settled
       tree at V0 leaves 0.80 to 1.7 LSB at the follower's gate 750 ps later
       and 0.16 to 0.34 LSB after 2 ns with every select tried, because the
       gate's 31-LSB move draws its charge from the tree and the taps near
       it.
     - High
     - Every DAC tap carries MIM decoupling of about 200 fF, set by the
       sizing script. Each comparator's two trees serve the even and the
       odd quadrants, and the idle tree holds the adjacent quadrant's
       boundary tap, preset when the code crosses the middle of a quadrant.
       The select is built from complementary switches with half-size
       dummies on both sides, switches right after the comparator's last
       crossing of the old code and drives a small DAC-level follower gate.
       The codes bench enters each boundary pair by a one-code step, and the
       datasheet states how long a larger jump takes.
     - The ``dac`` bench on the ``dac`` block, with the residue within
       0.5 LSB at the first crossing and within 0.02 LSB at the third edge,
       then ``code_update`` and the ``codes`` rows. Not run yet.
     - Fix in the plan. Bench not built.
   * - R60. A large window offset leaves comparator B no room
     - B fires 1 ns after A wherever the duty servo sets it, so it crosses
       code 31 at (17 - w) LSB above the trough, and a step back from 32 to
       31 leaves it only (16 - w) LSB of falling ramp before the freeze. The
       sizing script gives B 37.4 mV of overdrive at ss and 125 C for w = 0,
       and each LSB of w costs about 3 mV. At w = 8, B keeps about 13 mV where
       it needs 15 mV with its offset, and at the lower trim limit of
       -22.4 mV it is 9 mV short, so every one-code step down across a
       boundary loses an OUT cycle. At steady code 31 and the low trim limit
       about 1.4 mV is left, and the start-up of R13 can lock at 250 MHz.
     - High
     - w follows from B's room at code 31 and at the step back, with the
       trim limits sized at that w, which allows about 0 to 3. The plan takes
       0 to 2, since the study of R58 failed at 3. A's follower carries the
       speed that R58 needs. B's crossings set only the falling edge, so its
       followers run at a fraction of A's current.
     - ``step_back_fires`` and B's delays in ``comparator``,
       ``startup_period`` and ``startup_duty``, then ``down_step_dnl``. The
       rows stand on ``signoff/pending``. Not run yet.
     - Fix in the plan. Benches not built.
   * - R61. The power table left out the code and DAC registers
     - The plan clocks 26 registers, 14 that capture and retime D, 10 code
       bits of the idle trees and 2 select states, and the power table held
       none of them. At about 11 uA for each of the library's dynamic
       flip-flops at 500 MHz (R51), or 23 uW for the kit's ``dfxtp_1``, they
       take 0.52 to 0.6 mW, and capture bits clocked on every CLK_P edge at
       1 GHz would double their share. The table also held the ramp current
       as drawn, 114 uA, where extraction gives 125 uA. The total comes to
       about 1.9 mW against the specification's 1.5 mW.
     - High
     - D is captured only on the CLK_P edge on which I rises, at 500 MHz,
       and the idle-tree and select registers are clocked only when a code
       changes. The table now holds the registers, the extracted ramp
       current, a counter whose later stages run slower and comparators of
       100 uA, for 1.44 mW. It names the counter, the registers, the
       comparators and the string as the places to cut.
     - The sizing script's power table, which does not hold the registers
       yet, the supply current that each block's issue measures, then
       ``power`` in ``codes``. Not run yet.
     - Fix in the plan. Sizing script not updated, benches not built.
   * - R62. The codes bench measured the codes right after a 31-code jump
     - In the sequence 32 to 63, 64 to 95 and 96 to 127, A's active tree
       moves 31 taps in the same change that presets the idle tree, and the
       47 decoupled taps of the section tilt in a slow mode of about 5.3 ns.
       With ideal switches and a lumped tree the level was still 0.083 and
       0.058 LSB off at the third and fourth edges at ss and 125 C, 0.19 and
       0.14 LSB with every node of the path swinging, and it met the error
       budget's DAC line only after 14 to 16 ns. d(63), d(95) and d(127) then
       read about 0.06 LSB early, three times that line, on the boundary
       steps and on the wrap.
     - High
     - The codes bench reaches each jump target through one extra dwell, as
       in 32, 62, 63, for about 4 core-minutes more. A jump goes through the
       idle tree too, which is preset to the new tap while the old code stays
       in force, and the select switches about 16 ns later. Every code change
       then meets ``code_update`` at its first edge, a jump's dwell in the
       bench is its latency plus 8 ns, and the datasheet states the latency.
     - The jump case of the ``dac`` bench, then ``dnl`` in ``codes``. Not
       run yet.
     - Fix in the plan. Benches not built.
   * - R63. At a step back, A's select comes too close to A's next crossing
     - At the step from 32 to 31, A first crosses code 31 at
       2734 + 15.6 w ps after the Q edge, and a freeze that switched the taps
       between 2000 and 2500 ps left 0.23 to 0.98 ns before that crossing.
       A's select cannot come before the old peak at 1500 ps, or the rising
       ramp would cross A's new, higher level and fire A twice. Even there
       the gap is only 1.23 to 1.36 ns, and the select's decay of about
       0.78 ns in R59 leaves 0.4 to 0.84 LSB, against the first crossing's
       limit of R59.
     - Medium
     - At a step back A's select switches at the old peak and B's after B
       has fired. The select and the DAC-level follower's gate are sized for
       a residue within that limit 1.25 ns after the select, and the ``dac``
       bench adds the step-back timing.
     - The step-back case of the ``dac`` bench, then ``code_update`` and
       ``down_step_dnl``, which stand on ``signoff/pending``. Not run yet.
     - Fix in the plan. Bench not built.
   * - R64. The run-time table understated the block benches
     - The table allowed 12 core-minutes for four block benches. The ``v2i``
       bench alone, 2 us from power-up at six corners, took 20 core-minutes
       on the schematic, and with its mirror and bank extracted it runs at
       0.312 s per simulated ns against 0.087 s, about 70 core-minutes. The
       table's own total was 235 core-minutes against 200.
     - High
     - Power-up is simulated once, by ``wakeup`` on ``ramp_core``, and the
       ``v2i`` bench runs for about 0.3 us from its operating point. The
       whole-block benches, three quarters of the table, come down before
       any is added, through a settle of 30 ns from each corner's own
       operating point, 6 ns dwells inside a quadrant where the DAC allows,
       and fewer register and tree devices. A budget of 110 core-minutes was
       weighed and not taken. CI's hard limit is 120 minutes, and
       200 core-minutes take about 100 minutes on two cores, so the budget
       stays at 200 and is measured block by block.
     - The run time that ``.ci/run`` prints, and the cost per simulated ns
       that each block's issue measures. Not run yet.
     - Planned. The table, now 245 core-minutes, is planned again from each
       block's measured cost before any whole-block bench is added.
   * - R65. The freeze parked the source's node where it already was
     - In every steady fall the source's steered node sits on the dump node
       near VCTRL, so parking it at its trough level during a freeze changed
       nothing. At 32 to 31 the source rejoins RAMP at 2000 ps at VCTRL with
       no difference across its switch, where a steady trough gives it
       +100 mV, which is the case of R40. RAMP then sits 4.27 mV low at tt,
       A fires at 2255.8 ps instead of 2234.4 ps, and the step back reads
       +0.37 LSB where -1 LSB is due, a DNL error of 1.37 LSB. Read as RAMP's
       own trough level, VCTRL - 100 mV, the park would drop RAMP by 8.5 mV,
       2.7 LSB.
     - High
     - The node is parked 100 mV above VCTRL, the difference it meets at a
       steady trough, or it is isolated by a cascode. With about 22 fF on the
       node, a park within 7 mV leaves 0.3 mV on RAMP, so the limit of R66
       needs the park within about 2 mV.
     - ``freeze_resume_step`` in ``servo_offset``, then ``down_step_dnl``,
       which stands on ``signoff/pending``. Not run yet.
     - Fix in the plan. Bench not built.
   * - R66. The steps left by a hold and a freeze were outside the error
       budget
     - A hold at a step up leaves -0.24 mV on RAMP in R40's simulation,
       0.077 LSB, and ``freeze_resume_step`` allowed 0.3 mV. Either step
       shifts every crossing until the DC servo removes it, and a servo of
       about 20 ns still leaves about 0.2 mV, 0.065 LSB, at the third and
       fourth edges, 2.25 and 4.25 ns after the hold. With the budget's sum
       at 0.45 LSB the boundary step reaches 0.515 LSB up and about 0.53 LSB
       down, past the specification's 0.5 LSB. On a dither of 31 and 32 the
       two steps have one sign and settle near -0.8 mV, 0.2 LSB on both
       codes.
     - High
     - The error budget gets a line of 0.03 LSB for these steps, 0.1 mV
       each, which brings its sum to 0.48 LSB. ``servo_offset`` gains the
       row ``hold_step`` at that limit, and ``freeze_resume_step`` narrows to
       it from 0.3 mV.
     - ``hold_step`` and ``freeze_resume_step`` in ``servo_offset``, then
       ``dnl``, ``down_step_dnl`` and ``dither_shift``. Not run yet.
     - Fix in the plan. Bench not built.
   * - R67. The mux changed on the rising edge of the phase it dropped
     - At 31 to 32 the table of "Wadtile architecture", section Event
       timing, moved the mux to q + 1 at 2000 ps, where q + 1 is low and q,
       still selected, rises. A select clocked by that edge lands 100 to
       250 ps later, and CLK_SEL pulses high for that long. A's reset is
       released and applied again, B is reset and fires a second time, and
       the source stays off RAMP only if the hold wins the race against the
       pulse at its driver. Each picosecond the hold loses puts 0.2 mV on
       RAMP, 0.064 LSB on every later crossing.
     - Medium
     - The mux changes only while both phases are low, at the falling edge
       of q + 1, which is 1500 ps at a step up and 1000 ps at a step down. At
       a step up the hold then keeps the sink off RAMP from q's rising edge
       at 2000 ps through its replica branch, and at a step down the freeze
       keeps the source off RAMP until q + 1 rises at 2000 ps.
     - ``hold_edge_skew`` in ``divider``, then ``down_step_dnl`` and
       ``code_update``. The rows stand on ``signoff/pending``. Not run yet.
     - Fix in the plan. Benches not built.
   * - R68. Signal path step 4 still switched A's taps during the freeze
     - Step 4 of "Wadtile architecture", section Signal path, still let both
       DAC taps switch during the freeze after B fires, as R19 set, while
       the DAC section and the table of Event timing switch A's select at
       the old peak, as R63 sets. Built from step 4, A's select lands 234 to
       766 ps before A crosses at 2234 to 2266 ps. That close to a 31-tap
       select, R59 measured more residue than the first crossing allows.
     - Medium
     - Step 4 now says that A's select switches at the old peak and B's
       after B has fired.
     - The step-back case of the ``dac`` bench, then ``code_update``. Not
       run yet.
     - Fix in the plan. Bench not built.
   * - R69. A boundary row started wherever the capture edge fell
     - D is captured on the CLK_P edge on which I rises, and for each old
       phase that edge falls at another point of the row. At 64 to 63 from
       phase IB, I rises at the old peak at 1000 ps, so B's select and the
       freeze run while A keeps its old level, and A, released at 1960 ps
       onto a RAMP frozen 50 mV above that level, fires at once, 17 LSB
       early. At 63 to 64 from phase Q the capture at 1500 ps falls between
       A at 734 ps and B at 1734 ps, so A fires at 3234 ps where 2750 ps is
       due, intervals of 2500 and 1516 ps, and 95 to 96 fails the same way.
       ``steps`` held only 32 to 31 and 0 to 127, where the capture meets the
       start or the end of the freeze.
     - Medium
     - Each row of the table of Event timing starts at A's first crossing of
       the old code after the retimed code is ready and runs to its end with
       that code, and a newer code waits for the row's end. ``steps`` adds
       64 to 63 and 96 to 95.
     - ``steps`` with the four one-code steps down, then ``down_step_dnl``
       and ``code_capture``, which stand on ``signoff/pending``. Not run
       yet.
     - Fix in the plan. Bench not built.
   * - R70. The V2I's loop is slower than its model (V2I)
     - The sizing script models the loop from one 8 ns window to the next,
       with the current, VFB's level and SAMPLE each keeping a share of its
       last value, and gives a slowest mode of 23 to 34 ns. A 1 mV step of
       VBIAS on the bench's deck took about 130 ns to reach its new current,
       overshot by about 12 % and settled after about 300 ns at tt_hot,
       ss_cold and ff_hot. From each corner's operating point, whose
       current the sizing script gives 0.15 to 0.86 % high, the current
       settles to 0.1 % in 0.30 to more than 0.6 us, against 0.1 us.
     - High. Every bench from .ic must settle in 0.1 us (section Run time).
     - None yet. A smaller input pair settled no faster. The model leaves
       out the amplifier's bias, which follows the gate through NB's 1.6
       pF, and no cause of the difference was isolated.
     - ``v2i_settling_ic`` of ``v2i``, run by ``signoff run
       signoff/v2i.toml`` on issue 23, and the step study named in "Ramp
       phase interpolator", section V2I.
     - Open, on ``signoff/pending``.
   * - R71. The reference plates kick a bare string tap (V2I)
     - The reference plates charge from VBIAS through the slice's switches.
       Behind the string tap's 14.2 kOhm alone, their edges moved VBIAS by
       0.1 V, and the plates ended 1.5 mV low after 1 us at tt_hot.
     - Medium. The string's own capacitance holds a real tap, but VBIAS is
       the reference of the slope.
     - A 0.5 pF MOS capacitor on VBIAS in the V2I, which brought the plates
       to 0.5 mV low in the same run and VBIAS's ripple to 1.5 mV.
     - A study run on issue 23, then ``vfb_error``.
     - Fixed.
   * - R72. The Johnson counter's held outputs crossed a rail (V2I)
     - The counter's flip-flops run on a 1 ns pass phase every 8 ns, so
       their outputs float for 7 ns. With the outputs on the decoders'
       gates, CHARGEB's edge pulled one to -0.39 V for 6.5 ns at tt and
       27 C, and the selects of two windows overlapped by 0.21 ns.
     - Medium. A junction forward-biased at 125 C leaks the held state.
     - Each held output now drives one inverter only, and the decoders
       read the inverters. The overlap of the selects is not changed.
     - ``tests/test_v2i_timing.py`` at tt and 27 C, which judges the selects'
       overlap within 0.3 ns and passed after the change. No test judges
       the held levels, and they were not measured after the change.
     - Changed, not measured.
   * - R73. The extracted pfet mirror couples REF to OUT (V2I)
     - VFB, on REF, steps in every window and moves charge on SOURCE, so
       the ripple fails.
     - High
     - None yet.
     - ``v2i_ripple`` once the V2I's layout exists.
     - Open, on ``signoff/pending``.
