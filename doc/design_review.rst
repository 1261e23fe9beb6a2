Design review
=============

Every case that a review of the plan found, and every case found since by a
probe or a run, is kept in one table below. Rows R1 to R10 are the findings of
the plan's first review, S1 and S2 those of its second review, and T1 to T5
those of the review of the changes after the first cells (the plan's *Design
review*, Sections 1 to 3). Rows H1 and on were found later in the project,
and rows U1 to U6 are findings of the *Design review*, Section 4, on the
redraw of ``imsep_rdff_1`` and the CWSP views.

Severity is set by what the case would break. A case is high where it lets a
hardened cell or the block pass while a strike can still upset it, or where a
check could never catch its fault. It is medium where it breaks the CI budget
or a sign-off check without hiding an upset, and low where it only costs
bookkeeping.

A case is called covered only where the named test or run was carried out in
full. Where nothing covers a case yet, the last column names its rows in
``signoff/pending``.

1. Cases
--------

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - Guard rings could not be drawn. Full-width pSD over the PMOS bands
       left no n+ for an ntap ring, so a clean ``imsep_tmrdff_1`` failed
       ``ring_tmr`` or ``structure_tmrdff``. A ring taken as one polygon with
       one hole failed once rail strips joined the copies.
     - high
     - NWell and pSD are fixed only in the 0.48 um edge zones, and the tap
       strips span the full width. A ring is closed when each hole of the
       merged tap Activ holds diffusion of one copy only.
     - Not covered. The edge-zone bands are drawn in both CWSP cells, which
       pass ``drc`` and ``abutment`` in ``signoff run signoff/imsep.toml`` of
       ``.ci/run`` at 7e9ad39. Rings are not drawn yet. Open as
       ``plan:cell:imsep_tmrdff_1``, ``plan:deck:guardring`` and
       ``imsep:spec:ring_tmr``. The structure deck checks the edge-zone
       bands of every double-height cell (``structure_rdff``).
   * - R2
     - Decks that read nets from the kit's LVS comparison crashed on faults
       that change devices. The kit deck compares MOS W exactly, so the W,
       tap and ring faults gave a failed comparison, no figure and no catch.
     - high
     - One ``klayout.db`` extraction per cell with the kit deck's
       connections, shared by every deck. Members of a redundant group are
       named subcells, and copies are compared at the 1% tolerance.
     - Partly covered. The extraction (``imsep/decks/extraction.py``) reads
       the kit deck's derivations, connections and device extractions from
       its rule files, is made once a cell and is shared by the separation
       and structure decks. ``tests/test_deck_extraction.py`` compares it
       with the kit deck's net-only netlist of ``imsep_rdff_1`` (devices,
       W, L and named nets), and the drain faults, which move devices,
       still give a figure and are caught in ``signoff run`` of ``.ci/run`` at df57848. The comparison of
       copies at 1% is open as ``plan:deck:redundancy`` and
       ``plan:fault:copy_width``.
   * - R3
     - The wide-glitch fault could not fail. With AD held still, or fed
       through a delay of up to 1.5 times the glitch, a glitch 10% wider than
       the inverter's never overlaps on A and AD, so ``cwsp_hold`` passed.
     - high
     - Delta is the measured delay of ``imsep_dly_1``. The hold bench feeds
       AD from A through it, and the fault injects 1.10 times that delay.
     - Not covered. Open as ``plan:cell:imsep_dly_1``,
       ``plan:bench:cwsp_hold``, ``plan:fault:wide_glitch_1`` and
       ``plan:fault:wide_glitch_2``.
   * - R4
     - DFF1 reset to 1 made a recompute after reset. With RESET_B released
       between CLK and CLK_DEL, the checker compared the reset Q with CW and
       EQGLB fell.
     - medium
     - DFF1 resets to 0, so EQGLB_F forces EQ to 1 at the first CLK_DEL. The
       checker's own reset still sets EQ to 1.
     - Not covered. Open as ``plan:block:reset_bench``.
   * - R5
     - The routed block used neither ``imsep_cwsp_1`` nor ``imsep_maj3_1``,
       so ``routed`` would fail on every run.
     - medium
     - The block places one instance of each, and its report names the
       instance that covers each cell.
     - Not covered. Open as ``imsep:routed:run``.
   * - R6
     - ``cw_strike`` (at least 207.2 fC at tt and ss) could not be met by an
       element that merely doubles a small drive. At ss, 12 um per series
       PMOS dipped to 0.47 V under 207 fC.
     - high
     - ``imsep_cwsp_2`` has 16.03 um per series PMOS and 8.04 um per series
       NMOS, and ``imsep_cwsp_1`` half of each.
     - Not covered by its row, which is open as ``imsep:spec:cw_strike`` and
       ``plan:bench:cw_strike``. The probe ``make probe-strike`` at 05eb1eb
       held Y of the extracted ``imsep_cwsp_2`` up to 257.8 fC at ss.
   * - R7
     - The strike campaign ran twice, as a make target and as sign-off
       benches, about 2 hours on 2 cores by estimate.
     - medium
     - The strike benches run once, inside ``signoff run``, and the reports
       are written from its ``report.json``. Each bisection runs in one
       ngspice process in 8 geometric steps.
     - Not covered. Open as ``plan:bench:qcrit`` and ``plan:report:strike``.
   * - R8
     - Characterisation on the kit's 7 x 7 grids with 10-step bisections
       came to about 20,000 runs, about 85 minutes on 2 cores by estimate.
     - medium
     - Grids of 5 x 5 for delay and slew, 3 x 3 for constraints, 8-step
       bisection in one process, and a budget of 8,000 runs for both
       corners.
     - Partly covered. ``.ci/run`` at 6e3e267 on 2 cores ran 290 runs a
       corner for the two CWSP cells, 91.8 s for both corners. At that rate
       the twelve cells, about 8,300 runs with the flip-flops' bisections,
       would take about 22 minutes, over the budget. Open as
       ``plan:budget:characterise`` and ``plan:build:constraints``.
   * - R9
     - STA timed rdff Q to the checker's Q pin against the next CLK_DEL
       edge, so repair would pad it by about 0.8 ns and the checker would
       compare the old Q.
     - high
     - The path is a same-edge path (``set_multicycle_path -setup 0`` with
       its reason), the protection path is kept from repair, and padding
       goes only to the Dmin bound on rdff D.
     - Not covered. Open as ``plan:block:rtl``.
   * - R10
     - KLayout runs took about half of the CI hour: four decks each running
       the kit's LVS, once per corner, twice over.
     - medium
     - One extraction a cell, shared by the decks, with ``no_corners``, run
       only inside ``signoff run``.
     - Covered for the two decks built so far. The extraction is kept in
       ``build/decks/extraction`` keyed by the GDS and the kit's rule
       files, so both decks at both corners share one extraction a cell
       (about 0.1 s for ``imsep_rdff_1`` on an idle machine). In
       ``signoff run`` of ``.ci/run`` at df57848 on 2 cores, beside the
       other spec benches, the separation deck took 5.0 s at tt and 1.8 s
       at ss, and the structure deck 37.0 s and 18.3 s, from the times of
       their files. The guard ring, tap and redundancy decks are open as
       their ``plan:deck`` rows.
   * - S1
     - The three kit flip-flops that vote the block's control signal were
       outside ``block_separation``. They share nets, so the placer pulls
       them together, and the deck finds groups only by named subcells,
       which kit flip-flops lack. The row passed with two copies abutted.
     - high
     - The block deck finds the group by tracing the voter's inputs to their
       drivers in the routed design, and placement keeps their
       same-polarity drains at least 2.50 um apart. ``block/README.md``
       states the rule.
     - Not covered. Open as ``plan:review:voted_kit_flops`` and
       ``imsep:spec:block_separation``.
   * - S2
     - ``imsep_cwsp_1`` was allowed to drive CW, yet it is upset below the
       design charge at ss, and a lighter load deepens the dip.
     - high
     - Only ``imsep_cwsp_2`` drives CW, and the block places its one
       ``imsep_cwsp_1`` outside every protected assembly. The notes of both
       cells and ``block/README.md`` state the rule.
     - The probe ``make probe-strike`` at 05eb1eb upset Y of the extracted
       ``imsep_cwsp_1`` at 130.2 to 134.2 fC at ss. The block check is open
       as ``plan:review:cwsp_1_on_cw``, and the critical charge bench as
       ``plan:bench:qcrit``.
   * - T1
     - One delta stood for three figures. With a rise delay of 520 ps and a
       fall delay of 470 ps, a hold glitch of the greater delay overlaps by
       50 ps in one state, so the clean run is nearly the fault, and the
       lesser delay makes the fault miss the other state. The delta bench
       also drove ``imsep_dly_1`` without the A pin load of about 50 fF.
     - high
     - Cover takes the lesser delay and excess the greater. The hold bench
       uses, in each held state, the delay of the glitch's leading edge, and
       the fault 1.10 times that. Every delta bench drives ``imsep_dly_1``
       from the assembly's P* inverter with its full load.
     - Not covered. Open as ``plan:bench:delta``, ``plan:bench:cwsp_hold``,
       ``imsep:spec:delta_cover`` and ``imsep:spec:delta_excess``.
   * - T2
     - Substituting ``imsep_tmrdff_1`` for a register that can't be padded
       removed SET protection. Its copies share D, so a 428 ps glitch at
       capture is latched by all three and passes the voter.
     - high
     - The substitution is dropped. A TMR register is reported as protected
       against upsets in the flip-flop only.
     - Not covered. Open as ``plan:block:report``.
   * - T3
     - The wide-glitch fault aimed only at ``cwsp_hold_1``. While that row is
       a listed miss, the patched bench fails too, and the fault counts as
       caught while it proves nothing about the element that drives CW.
     - medium
     - Two faults, one for each element's row. A fault whose row fails
       unpatched is listed as unproven.
     - Not covered. Open as ``plan:fault:wide_glitch_1`` and
       ``plan:fault:wide_glitch_2``.
   * - T4
     - The three voted kit flip-flops in adjacent rows, or abutted, still
       break 2.50 um. PMOS bands of rows that share VDD lie 0.36 um apart,
       and a 13.92 um ``sg13g2_dfrbp_1`` overlaps its neighbour in x.
     - high
     - They are placed FIXED before global placement, at least two rows
       apart or six empty sites apart in one row.
     - Not covered. Open as ``plan:review:voted_kit_flops`` and
       ``imsep:spec:block_separation``.
   * - T5
     - The CI budget had no row for installation or for the decks on the
       routed block, and already added up to 60 minutes with its margin.
     - low
     - Rows for installation and block decks, paid from the strike and
       margin rows, each timed by ``.ci/run``.
     - Partly covered. ``.ci/run`` at 6e3e267 on 2 cores printed the setup
       stage at 9.2 s, characterisation at 91.8 s and a total of 129 s. The
       block decks are open as ``plan:deck:blockdecks``.
   * - H1
     - ``imsep_cwsp_2`` does not hold Y through a glitch of width delta. A
       probe on the extracted cell with 3 fF on Y gave droops of 34 to 36%
       with Y high and 60 to 80% with Y low, and about 20% with no overlap
       at all, against a limit of 10% of VDD. Charge sharing with the middle
       node of the off stack and coupling from AD through the gates at Y
       cause it.
     - high
     - Fixed with MOS capacitors on Y: an NMOS on VSS, which holds Y high,
       and a PMOS on VDD, which holds Y low, with their gates on Y, drawn
       right of the stacks (3.17 and 4.09 um2 of gate on ``imsep_cwsp_1``,
       5.38 and 6.94 um2 on ``imsep_cwsp_2``). Before, the ``cwsp_hold``
       bench gave 41.3 and 42.8% for ``imsep_cwsp_1`` and 52.5 and 54.5% for
       ``imsep_cwsp_2`` at tt and ss (``signoff sim`` at 0fa39ab). After, it
       gives 7.26 and 7.43% and 8.08 and 8.05%, with Y held high the worse
       state. The critical charge of the driven Y of ``imsep_cwsp_2`` at ss
       rose from 257.8 to 357.4 fC or more (``make probe-strike`` at
       b1e5fb2). The cost: the cells grew from 32.66 to 48.99 and from 58.06
       to 85.28 um2, the A to Y delay at 8 fF and tt from 36.1 to 86.9 ps on
       ``imsep_cwsp_2``, its energy from AD from 50.15 to 221.89 fJ and its
       leakage by 2.4 to 4.4 times by state (``make report-lib`` at
       4c1a62f). A layout with smaller middle nodes was not tried; a weak
       keeper gave 13 to 33% in the probe that raised this case.
     - ``signoff run`` at de7f0c3: ``spec:cwsp_hold_1`` and
       ``spec:cwsp_hold_2`` pass at tt and ss, and the faults
       ``wide_glitch_1`` and ``wide_glitch_2`` are caught (24.0 and 21.6%).
       With 148 fF on Y, ``signoff``'s ``logic`` check no longer sees Y of
       ``imsep_cwsp_2`` float; that is open as a ``tool:`` row, and the
       characteriser's float runs stand in.
   * - H2
     - The A-to-Y enable delay of a CWSP cell depends on how long its start
       state was held. Characterised from an operating point, with Y pulled
       low in A = 1, AD = 0, the rising delays at 2 fF came out 4 to 18 ps
       above those of ``signoff``'s runs, which reach that state from both
       inputs low and pull Y for about 1.6 ns, and 7 of 136 ``arcs`` items
       failed (``signoff run --only arcs`` on the working tree before
       commit 659c973). The PMOS middle node at Y discharges through the device
       gated by AD only by subthreshold current, so its charge keeps
       falling for as long as the state is held.
     - medium
     - Each enable run now walks from both inputs low, pulls Y for 1.56 ns
       and releases it before the edge, as ``signoff`` does. The tables
       then hold for that history only, and a state held much longer gives
       a slower rise, by up to 18 ps at a 1 ns input slew.
     - Covered for the characterised history by ``arcs`` in ``signoff run``
       of ``.ci/run`` at 6e3e267 (130 of 130 items pass). The longer hold
       is open as ``plan:lib:held_state_delay``.
   * - H3
     - The delta window of a CMOS delay cell is narrow. Every pure CMOS
       chain in the delay chain study for delta, the kit's delay cell
       included, is 1.59 to 1.63 times slower at ss than at tt, while the
       glitch of ``sg13g2_inv_1`` widens only 1.33 times. A chain of
       0.50 um stages misses the tt glitch and one of 0.75 um exceeds the
       50% limit at ss. The extracted cell is also about 6% faster than its
       schematic, so a length chosen on the schematic (0.58 um) would have
       missed the tt glitch by about 5 ps once drawn.
     - medium
     - ``imsep_dly_1`` uses 0.65 um, set on its extracted netlist. An rppd
       chain tracks the glitch better and would save 133 ps of delta at
       ss, at 4.6 times the area. The study (``make study-delta`` at
       c8198d8) records both.
     - Covered at nominal by ``delta_cover`` and ``delta_excess`` in
       ``signoff run`` at 9200587 (51.7 ps of cover at tt, 39.9% excess at
       ss), and again at de7f0c3 with the CWSP capacitors drawn (59.9 ps,
       41.9%). Mismatch is open as ``plan:study:montecarlo``.
   * - H4
     - The first layout of ``imsep_rdff_1`` is 130.64 um2, 2.48 times
       ``sg13g2_dfrbp_1``, and 1.6 to 2.1 times slower from CLK to Q with
       1.9 to 2.4 times the clock energy (``rdff_function`` in
       ``signoff run`` at 4f33587). Its nets between islands are found by a
       maze search on Metal1 and Metal2 that converged only with 1.2 um
       between islands, and six nets cross the VDD rail on Metal2.
     - medium
     - Redrawn from fixed lists at 19 sites (68.95 um2, 1.31 times the
       kit's cell). A simulation of the extracted cell found the time in
       the heavily loaded clkn net, the stacked slave input and the slave
       gate, which also drove Q_N (the notes of ``imsep_rdff_1``,
       Section 7). The CLK inverter, the clkpu inverter, the slave gate and
       the Q inverter were widened, the keeper narrowed, and Q_N now hangs
       on Q. The clock energy stays about twice the kit's.
     - Covered by ``rdff_function`` and the ``area_um2`` figure in
       ``signoff run`` of ``.ci/run`` at 1210302: CLK to Q 1.21 and 1.23 times the
       kit's at tt and 1.24 at ss (rise and fall), against the bar of 1.25,
       and 68.95 um2.
   * - H5
     - The extraction read from the kit's rule files left every gate and
       every PMOS bulk unconnected. KLayout's LVS language makes each layer
       of ``connect(a, b)`` conductive within itself, and the Python
       LayoutToNetlist does not, so the gate terminals on ``poly_con`` and
       the bulk terminals on ``nwell_drw`` never joined the drawn shapes.
     - high
     - The reader declares each connected polygon layer conductive before
       it connects the pair, as the LVS language does.
     - ``test_rdff_matches_kit`` and ``test_comparison_fails_on_change`` in
       ``tests/test_deck_extraction.py``
       against the kit deck's net-only netlist of ``imsep_rdff_1``, with
       a moved gate, swapped labels and a W 1 nm off each failing it.
   * - H6
     - The first separation deck took sources and drains from the device
       terminals. A piece drawn in a member subcell whose device is
       extracted in the parent has no terminal shape there, so four stack
       nodes of ``imsep_rdff_1_d`` were not seen, and a small case read
       2.53 um for a node 2.00 um from the other member.
     - high
     - Pieces are taken from every net, level by level, on the kit deck's
       ``nsd_fet`` and ``psd_fet`` layers.
     - ``test_stack_node`` and ``test_built_rdff_every_piece_seen`` in
       ``tests/test_deck_separation.py``.
   * - H7
     - The deck reads 5.111 um between the D and CWS stages, where the
       first measurement read 5.178 um. That measurement took only the
       Activ drawn in each member. The kit's source and drain pieces run
       from gate to gate, so the drain of the last PMOS of the D stage
       takes in the Activ drawn beside it in the top cell, out to
       x = 2.56 um. The least pair is its corner (2.56, 2.70) to the
       corner (7.28, 4.66) of the CWS stage's PMOS,
       sqrt(4.72^2 + 1.96^2) = 5.111 um.
     - low
     - None needed. The deck's reading is the one the plan asks for, and
       it stays twice the limit of 2.50 um.
     - ``test_built_rdff_by_hand`` in ``tests/test_deck_separation.py``, and
       ``sep_rdff`` in ``signoff run`` of ``.ci/run`` at df57848.
   * - H8
     - Faults that had to be drawn differently from the plan's words. A
       plain swap of the VDD and VSS labels between the middle and the top
       rail ties VDD to the substrate through the top ptap strip, so
       ``signoff`` could not extract the cell and ``vdd_outer_rail`` gave
       an error and no catch. The lower row has no free room for a D-stage
       drain beside the CWS stage or at its left and bottom edges, which
       hold the select inverter and the ptap strip.
     - medium
     - ``vdd_outer_rail`` also removes the contacts of the top ptap strip.
       ``rdff_drain_inside`` moves the clocked pair of the D stage into
       the lower right corner with its PMOS narrowed to 0.11 um, 2.490 um
       from the CWS stage. ``rdff_drain_outside`` moves the same pair to
       the right edge, 5 nm past the prBoundary, while its distance to the
       CWS stage stays 2.507 um, so only the rule for a drain outside the
       cell can catch it.
     - The three faults caught (``spec:sep_rdff`` twice,
       ``spec:structure_rdff``) in ``signoff run`` of ``.ci/run`` at df57848.
   * - H9
     - The structure deck stopped with no figure on a cell with a missing
       rail, did not see an NWell or pSD overhang longer than the
       template's, and judged the keep-out and openings with the locked
       template even when given another.
     - medium
     - A missing rail is a marker, the edge-zone window reaches every
       shape past the side, and the template is passed to every check.
     - ``test_layout_fault``, ``test_single_fault`` and
       ``test_template_option`` in ``tests/test_deck_structure.py``.
   * - H10
     - With ``sg13g2_inv_1`` driving the D net, a strike gives a glitch
       wider than delta and CW is not held.
     - high
     - The notes of ``imsep_dly_1``, Section 1, set the driver.
     - No bench. The block check is open as
       ``plan:block:assembly_check``.
   * - U1
     - The ``logic`` items of ``imsep_cwsp_2`` could never pass while the
       views said that Y floats with A and AD apart. The check pulls Y, and
       its 148 fF of MOS capacitors held it (1.207 to 0.278 V in 1.8 ns at
       tt), so at the check's time scale Y holds. The row was listed as a
       ``tool:`` row, which hid a design miss.
     - high
     - The views state the held output: a Liberty ``statetable`` (L L
       gives H, H H gives L, L H and H L keep the state) with
       ``state_function`` on Y, negative-unate combinational arcs from A
       and AD, no disable arcs and no driver-off capacitance, a Verilog
       model that keeps Y, and leakage with A and AD apart taken at Y's DC
       operating point, as ``signoff`` measures it. The capacitors stay.
     - ``logic``, ``liberty`` and ``arcs`` of both CWSP cells at tt and ss,
       ``cwsp_hold_1``, ``cwsp_hold_2`` and the faults ``wide_glitch_1``
       and ``wide_glitch_2`` in ``signoff run`` of the ``.ci/run`` that
       lands commit 2b3ca24 (named in the closing note of the issue). The
       droop's cause is in ``studies/cwsp_hold/results.md``.
   * - U2
     - Routes on the track grid could not be drawn at the 0.51 um pitch.
       Two gate-contact levels need 0.47 um between their Metal1 against
       tracks 0.42 um apart, and a Via1 on a boxed-in contact must sit
       within 0.055 um of its column, which no single offset gives for the
       split columns of the upper row.
     - medium
     - Routes are coordinates on the kit's 5 nm grid, and only the pins
       sit on tracks. Gate contacts lie at two channel levels 0.48 um apart
       and one level above the PMOS, each placed for its own neighbours.
       The cell is 19 sites.
     - Covered by ``drc``, ``lvs`` and ``lef`` of ``imsep_rdff_1`` in
       ``signoff run`` of ``.ci/run`` at 1210302, and by
       ``test_signal_pins_on_tracks`` in ``tests/test_rdff_layout.py`` on
       the GDS that the build draws.
   * - U3
     - The CI budget summed to 60 minutes but did not hold.
       Characterisation of twelve cells is estimated at 22 minutes against
       12, and the faults rebuild and recheck patched copies with no row
       paying for them.
     - medium
     - The plan's budget now has a faults row of 5 minutes and
       characterisation at 14. ``imsep_rdff_1`` is drawn in about 0.5 s, so
       drawing it three times (pytest, ``make gds``, ``rdff_mux_swap``) no
       longer counts. pytest reads the GDS that the build draws.
     - ``.ci/run`` on a clean clone on 2 cores at 1210302 took 1065 s.
       Set-up took 20 s (budget 1 min), drawing, LEF and extraction 7 s
       (2 min), characterisation 199 s (14 min), pytest 24 s (3 min) and
       ``signoff run`` 813 s. ``signoff`` runs its checks side by side on
       the two cores, and their own times were 170 s for the layout checks
       (10 min), at most 374 s for logic, liberty and arcs (8 min), 521 s
       for the spec benches (6 min) and 291 s for the faults (5 min). The
       spec benches are over their share, open as
       ``plan:budget:spec_benches``. No block is routed yet.
   * - U4
     - The separation of the D and CWS stages across the VDD rail had 3 nm
       of margin at dx = 1.78 um and held only for 0.84 um PMOS. At
       dx = 1.775 the distance is 2.4996 um, and a PMOS widened to 1.12 um
       needs 2.19 um in x.
     - high
     - The bound sqrt(2.50^2 - g^2) with g = 3.44 - 2W is stated in the
       notes, and the stages sit at opposite ends of the cell, 5.178 um
       apart on the redrawn GDS by the first measurement and 5.111 um by
       the separation deck (case H7).
     - The separation deck's cases at dx = 1.775 um (2.4996 um, fails)
       and 1.785 um (passes) with g = 1.76 um in
       ``tests/test_deck_separation.py``, and ``sep_rdff`` on the built
       cell, 5.111 um, in ``signoff run`` of ``.ci/run`` at df57848.
   * - U5
     - The ``rdff_mux_swap`` patch edited the island tuples of the old
       generator, so after the rewrite it no longer applied, and a patch
       that renames nets in a list while pins and routes stay at fixed
       coordinates draws the same GDS, so ``lvs`` passes.
     - high
     - The patch moves the D pin onto the gate contact of the CWS stage in
       the upper row and the CWS pin onto that of the D stage, so the GDS
       differs.
     - ``rdff_mux_swap`` caught by ``lvs`` in ``signoff run`` of
       ``.ci/run`` at 1210302.
   * - U6
     - The platform's power grid shorted the flip-flop's Metal2. In a
       routing probe of eight ``imsep_rdff_1`` among 79 kit cells, the
       grid's Metal1-to-TopMetal1 via stacks (Metal2 pad 1.84 x 0.29 um)
       merged with the cell's Metal2 rail crossings in six flip-flops and
       came 0.115 um from its Metal2 in two (M2.b). The router and the DRC
       deck do not see a merge.
     - high
     - Metal2 and above keep 0.355 um clear of every rail centre line. EQGLB,
       RESET_B, ma and clkn cross the VDD rail on GatPoly through openings
       of 0.27, 0.27 and 0.78 um in the middle ntap strip, against 1.00 um.
     - The structure deck's keep-out and opening checks, with the cases
       of ``tests/test_structure.py`` and ``tests/test_deck_structure.py``
       (0.354 um fails, 0.355 um passes; an opening of 1.00 um passes and
       1.01 um fails), and ``structure_rdff`` at 0 faults in ``signoff run`` of ``.ci/run`` at df57848.
       The routed block with the platform's grid is open as
       ``imsep:routed:run``.

The first review also asked for [[rebuilt]] pairs for the site LEF and the
generated Verilog. The pair for the cell LEFs (``lef/*.lef`` against
``build/lef/*.lef``) passes in ``signoff run`` of ``.ci/run`` at 7e9ad39. The
site LEF of the double-height rows, ``lef/imsep_dh.lef``, is written by
``imsep/layout/site.py`` and is judged by that same pair. The generated
Verilog models have pairs of their own. The model of ``imsep_rdff_1`` is
written by hand until its Liberty exists, so it has no pair yet.
