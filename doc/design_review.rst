Design reviews: findings and coverage
=====================================

The plan of sourcewell was reviewed three times before and during the build. The design review
of the plan gave DR-1 to DR-12, the second review gave cases 6.1 to 6.4, and the review of the
changed plan gave DR-13 to DR-17. A review of the landed cells (main at 296fba8) gave DR-18 to
DR-22, a review of the change that followed gave DR-23 to DR-27, and a random fault draw at that
review left two survivors (Draw 1 and Draw 2). The reviewers' figures come from short probes of their
own (ideal clocks, and schematics or the extracted pump), so a failing case below stands in the
review's numbers unless a project run is named beside it.

Each finding has one row. A row that names a key of ``signoff/pending`` stays open until that
key leaves the list, and you can find the part still to be built in the key's text. In the
Severity column, high means that a row of the specification or its 60-minute CI limit would
fail, or that a P+ to N-well junction would be forward-biased past 300 mV, medium that a row or
a fault would be judged wrongly or not at all, and low that only a margin would shrink.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR-1
     - With the 8x8 array in every top-level run, sign-off would take about 50 to 170 minutes per
       kit on 8 cores against 20.
     - high
     - The top benches hang the reduced load sram8x8_well on VNW, and the whole array runs
       only in the pattern, leakage, retention and power-up benches.
     - Row well_load_match, 1.13 % against 2 % (run D), and the measured cost of the pump and
       the array in doc/compute.md. The top block's cost is pending as design:budget:top_block.
   * - DR-2
     - At ss_cold with VNW at 1.71 V the output switch conducts only above VDD + \|Vtp\| =
       2.05 V, and 2.5 pF per branch gave 8.7 to 14.5 uA against the 6.9 uA that start-up
       needs.
     - high
     - The hand analysis uses the floor max(VNW + IR, VDD + \|Vtp\|), the branch capacitor is
       sized from the ss_cold simulation, and no gate is driven past VDD.
     - Rows pump_iout (8.27 uA at ss_cold) and pump_stress (at most 1147.7 mV) pass at every
       corner (run A). The hand analysis now models the drive edge, and its third model reads
       8.21 uA at SKY130 ss_cold against the schematic's 9.13 uA (-10.1 %) and 9.46 uA at
       SG13G2 ss_cold against 8.60 uA (+10.1 %), within 15 % (run K, cases
       hand_vs_sim_edge_ss_cold and hand_vs_sim_edge_ss_cold_sg13g2). The floor
       max(VNW + IR, VDD + \|Vtp\|) of the first two models, which take the edge as a step,
       reads 2.88 uA on SKY130 and stays the listed miss hand_vs_sim_ss_cold. The same model
       shows that the 7 to 10 ns SKY130 edges keep the largest \|FA - FB\| within 1.26 V and
       1 ns edges would not (1315 to 1569 mV, doc/pump_sizing.md, The drive edge).
   * - DR-3
     - At ff_hot with no load and 2.5 pF per branch, VNW peaked about 24 mV above the trip,
       which gave 12 + 24 + 10 = 46 mV against the 40 mV of vnw_high.
     - high
     - vnw_high carries the trip error and the whole packet train after a trip, and vnw_low
       the trip error and the decay during the loop's latency.
     - The pump's share is row pump_packet, 6.28 mV at ff_hot against 7.5 (run A). The packets
       per trip are pending as design:bench:regulation.
   * - DR-4
     - At ff_hot and 5 uA, 0.5 pF on the VNW tap (about 0.5 MOhm source) delayed the tap by
       about 3 clocks, and the ripple reached 30 to 33 mV.
     - high
     - Both dividers are frequency-compensated with the comparator's input counted in the
       bottom legs, and the preamplifier isolates the taps from the latch's kickback.
     - Row divider_lag, 0.7 ns at every corner against 50 (run B), and the kickback study S4
       in doc/comparator.md. The loop at ff_hot and 5 uA is pending as
       design:bench:regulation.
   * - DR-5
     - At ss_cold, diode-connected pfet_01v8 loads gave a differential gain of 0.005 (0.024 at
       tt), so the latch offset reached the input undivided.
     - high
     - The SKY130 preamplifier has res_xhigh_po loads and tail.
     - Rows comparator_headroom (gain 7.5 to 8.5, pair_vds_mv 332 to 564 against at least
       100) and comparator_offset_sigma (0.98 to 1.00 mV against 4), run B.
   * - DR-6
     - At ss_cold with the input within 2 mV of the trip, a cross-coupled inverter pair took
       231 ns to reach 100 mV, so a register sampling at 50 ns could pass a runt to the phases.
     - high
     - A StrongARM latch regenerates in NMOS devices behind the preamplifier, and a
       latch-based clock gate turns a late decision into a withheld toggle.
     - Row comparator_decision, 12.7 ns at ss_cold 0.1 mV past the trip against 50 (run C).
       The clock gate, runts and edge skew are pending as design:bench:decision and
       design:cell:rbb_clkgen.
   * - DR-7
     - With one capacitor halved at ss_cold and 5 uA, VNW never entered the band, the settling
       measure failed and the void run counted as no catch.
     - medium
     - t_settle_us is printed in every run (the last time outside the band, or the stop time
       less 1 us), and the measures that may fail are listed.
     - The pump bench's figures are window averages and integrals that always give a value,
       and the fault pump_cap_halved is caught (run A). t_settle_us is pending as
       design:bench:startup.
   * - DR-8
     - On SG13G2 at ss_cold and 5 uA, one branch capacitor halved still started up in about
       16 us, so the fault was not caught.
     - medium
     - The hand analysis states the catch condition per kit (ss_cold current below 4/3 of the
       need), and where it is not met the fault becomes a listed miss rather than a smaller
       pump.
     - On SKY130 the fault pump_cap_halved is caught by pump_iout, 5.88 uA at ss_cold against
       6.9 (run A). On SG13G2 the sized pump gives 8.04 uA at ss_cold after extraction, 1.22
       times the 6.6 uA need and under 4/3, and the fault pump_cap_halved_sg13g2 is caught with
       5.38 uA (run I). Halving one capacitor there removes about 32 % of the current, because
       the refill limits the weak corner (doc/pump.md, Sizing). Recomputed with the drive-edge
       model (run K), the SKY130 ratio is 1.19, caught. The SG13G2 ratio is 1.43, past 4/3,
       while the model's own run of the fault gives 6.54 uA, under the need, and the schematic
       (1.30) and the extracted pump (1.22) stay under 4/3. The [[fault]] entry stays, and the
       rule's disagreement with the schematic is the listed miss
       hand_catch_agrees_ss_cold_sg13g2.
   * - DR-9
     - Magic names device cells by kind and a hash, so the first rbb_pump had no rectifier
       cell and one outer ring would pass for all.
     - medium
     - rbb_rectifier is a cell of its own with the switch, well switches, tap and closed ring,
       and the guard-ring fault removes one rectifier's ring.
     - The fault guard_ring_removed is caught by ``make check-layout`` in ``signoff run``, and
       tests/test_layout_invariants.sh fails a renamed or ringless rectifier (Layout checks,
       Layout invariant check).
   * - DR-10
     - A VDD ramp with EN high can leave VNW behind VDD and forward-bias the array's P+
       sources, and the clamp was described as conducting through its body diode.
     - high
     - The modes table was corrected, the level shifter resets to clamp-on, and the pump is
       released only after the first decision.
     - Open. Pending as design:bench:powerup (fwd_mv with EN low and high),
       design:cell:rbb_clamp and design:cell:rbb_por.
   * - DR-11
     - At tt and ss_cold with the well at 1.5 VDD the array-supply pin current turned negative
       through the source junctions, so cut_ratio could fail or pass wrongly.
     - medium
     - The leakage bench sums the off PFETs' channel current from ngspice's device table and
       prints the junction and pin currents beside it.
     - Stretch row leakage_cut, 7.65 to 69.4 against at least 3 (run D). At ss_cold the pin
       current would have given 4.2 instead of 69.
   * - DR-12
     - On SG13G2, a = 1/2 from 2 units and b = 3/4 from 4 units made the VNW divider draw three
       times the VDD divider's current, 4.8 uA through the pump.
     - low
     - The VNW divider has 6 units with the tap at 3 (a = 3/6), so both dividers draw the same
       current on both kits.
     - On SKY130 the divider bench gives ivnw_ua 0.80 and ivdd_ua 0.80 at tt (run E). On
       SG13G2 the divider is not built yet (pending design:sg13g2:cell:rbb_divider); the pump
       rows there take the same 0.8 uA for the VNW divider, so pump_iout asks 6.6 uA (doc/pump.md,
       Rows).
   * - DR-13
     - On the extracted pump with branch B skipped, the pump's own current was -2.2 uA at
       ff_hot and -7.8 uA at tt, and per-branch gating left VNW 7 to 10 mV below the lower
       trip.
     - high
     - Each decision allows or withholds the next toggle of the complementary phase pair, and
       there is no dead time between the phases.
     - Open. Pending as design:bench:decision (transfers per cycle with the input low) and
       design:bench:regulation (packets per trip, vnw_low at ff_hot and tt).
   * - DR-14
     - At ss_cold with a 10 us ramp and EN high, VNW lagged by 887 mV at 8.2 us, and the pump
       started open loop from VDD - 0.3 V gave 324.5 mV of forward bias against 300.
     - high
     - One detector of VDD - VNW with a threshold of about 50 mV releases the header, then the
       clamp, then the pump.
     - Open. Pending as design:bench:powerup and design:cell:rbb_clamp. The pump bench starts
       from VDD - 50 mV, the lowest VNW that the detector will allow (fwd_low_mv, 295.0 mV at
       ss_cold, run N), and pump_fwd_range holds that start over the whole range.
   * - DR-15
     - At ss_cold with a 10 us ramp, the clamp's source on VDD forward-biased its own switched
       well by 278 mV (devices only) to 473 mV (300 fF of well capacitance to ground).
     - high
     - A MIM capacitor of about three times the well's capacitance to ground ties the switched
       well to VDD (165 to 179 mV in the probe), and the rectifier wells are checked the same
       way.
     - Open. Pending as design:cell:rbb_clamp and design:bench:powerup, whose fwd_mv includes
       the clamp and rectifier wells.
   * - DR-16
     - The power-up bench's 20 runs a kit of up to 20 us on the whole array would cost 2,000 to
       12,400 core-seconds.
     - high
     - The bench hangs sram8x8_pwr, a reduced load from the generator of sram8x8_well, which
       is compared once with the whole array at ss_cold with EN high.
     - Open with design:bench:powerup. sram8x8_pwr and its comparison run are not yet on
       ``signoff/pending``.
   * - DR-17
     - The budget of 12,000 core-seconds takes 100 minutes on a 2-core machine, against the
       60 minutes that the specification allows CI.
     - high
     - All of CI must fit 6,600 core-seconds, each kit's ``signoff run`` 3,000 and the tests
       600, and the top block's target is 1 s of one core per simulated us.
     - doc/compute.md gives the measured cost of every deck built so far. The whole CI took
       1,382 core-seconds before the SG13G2 configuration (run F) and 1,148 with both kits, after
       the pump bench left its step to ngspice (run J). With the drive-edge hand analysis and
       the SG13G2 rule script it took 1,414, and the project's tests alone 527 of their 600
       (run L). With the range rows, the sixth SKY130 corner and the three-start pump bench it
       took 2,141, with 987 and 647 for the two sign-off runs and 612 for the tests, 12 over their
       share (runs N, O and Q). The top block is pending as design:budget:top_block.
   * - DR-18
     - The layout invariant check judged rings and N-taps on diffusion alone, so a rectifier's
       guard ring with every contact removed, or an N-well whose only N-tap has no contact,
       passed, while such a ring or tap ties nothing to its supply.
     - medium
     - A ring is closed and tied only when its diffusion is one closed loop and each of its
       four sides (the straight runs between its corners) carries a contact that reaches
       metal1, and a well is tapped only by an N-tap with such a contact (Layout checks, Guard
       rings and Well taps).
     - tests/test_layout_invariants.sh plants deliberate test bugs in copies of both kits'
       built rbb_rectifier. The copies without any ring contact, without the contacts of each
       side in turn, without the ring's mcons (SKY130) or Metal1 (SG13G2), and without the
       N-tap's contacts all fail, and the unchanged copy and the built GDS of every cell pass
       (75 cases, run M). The check of db38862 passes every one of those copies. The fault
       guard_ring_removed is still caught (run M).
   * - DR-19
     - The extracted SKY130 pump's forward bias at ss_cold was 295.6 mV from VNW = VDD, 1.5 %
       inside the 300 mV limit. Halving XCB alone gave 315.7 mV and halving XCA 287.0 mV, and a
       start from VDD - 0.3 V gave 324.5 mV.
     - high
     - The pump bench runs the first lift from VNW = VDD - 50 mV, the lowest start that the
       detector releases, beside the idle and EN-falling starts. The rectifier's three PMOS are
       low-threshold (pfet_01v8_lvt, L=0.35), and the row pump_fwd_margin holds fwd_worst_mv,
       the worst start, at 270 mV on both kits. The branch asymmetry is explained in doc/pump.md
       (Forward bias: cause and mend): the halved capacitor that hurts is the one whose plate
       falls at the first edge, because it is refilled faster and so holds the lifting branch's
       output switch gate higher (315.7 against 289.5 mV; 312.4 against 288.7 mV with the phases
       swapped, run U).
     - Met. fwd_worst_mv is at most 250.3 mV at the locked corners (ss_cold, EN-falling start) and
       257.5 mV at sf_cold on SKY130, and 185.7 mV on SG13G2 (runs R and S). The low start reads
       245.7 mV at ss_cold.
   * - DR-20
     - The extracted SKY130 pump forward-biased a rectifier well by 357 to 386 mV at sf and
       -40 C, off the locked corners, which hold sf only at 27 C.
     - high
     - The pump rows are repeated at every corner at -40 and 85 C and both supply limits as range
       rows, and the crossings study runs every built cell there. The cause is MW1's gate drive:
       with its gate on VNW it stays below threshold while the flying node plateaus 0.6 V above
       VNW, and the well follows only through its capacitance, which the well's own capacitance
       to VSS and VNW lowers after extraction (run U). The rectifier's three PMOS are now
       low-threshold, chosen from eight attempts on the extracted pump (run T).
     - Met. pump_fwd_range reads at most 275.1 mV (sf_cold, -40 C, 1.26 V) at all 28 points of
       the range row (run R), and the crossings study gives every point (run V, doc/crossings.md).
   * - DR-21
     - The extracted SG13G2 pump at ss, -40 C and 0.945 V started VNW at -0.24 V instead of
       VDD, because its operating point failed gmin and source stepping, and read 55 mV of
       forward bias and 1,052 mV of stress against 945.
     - high
     - Every run of the pump bench starts from a stated state: an operating point with VNW held
       at its level through 1 ohm gives the storage nodes, ``.ic`` sets them, and ``.nodeset``
       guesses every storage and driver node. The bench prints vnw_start_mv, the largest error
       of VNW at t = 0 against the stated start, and the rows pump_start and pump_start_range
       fail a run more than 10 mV off. The wellload bench prints the same figure for its
       release (rows well_load_start and well_load_start_range).
     - The same point now reads 196.8 mV and 783.4 mV with vnw_start_mv = 0 (run P), and every crossing
       of both kits starts within 10 mV (runs N, O and P). tests/test_pump_start.sh plants
       errors of 8 to 11 mV of both signs, in both orders, and reads each back, and
       tests/test_wellload_start.sh does the same for the wellload bench.
   * - DR-22
     - sram8x8_well drifted from the whole array off tt: 3.1 % and 3.5 % at fs and 85 C, 2.4 %
       at fs, -40 C and 1.26 V, and 2.2 % at ss, 85 C and 1.26 V, against 2 %.
     - medium
     - None yet. The reduction is fitted at tt. It is refitted over the whole range, or its
       error is carried into the regulation budget, with the regulation and start-up benches
       that use it.
     - Open. well_load_match_range reads up to 3.53 % at fs, 85 C, 1.26 V, 4 of 24 points
       outside (run N), and stands on ``signoff/pending`` with its figure.
   * - DR-23
     - Started with its flying nodes and wells at VDD, the state that EN falling leaves, the
       extracted SKY130 pump read 307.8 mV at ss_cold against 295.5 mV from the idle point, and
       386 mV at sf, -40 C, 1.26 V.
     - high
     - The pump bench runs the first lift from the idle point, from the EN-falling state (set,
       with the flying nodes and wells at VDD) and from VDD - 50 mV, and prints each start's
       forward bias and stress. fwd_worst_mv and stress_worst_mv give the worst, read by
       pump_fwd_margin, pump_fwd_range and pump_stress_range, while pump_fwd and pump_stress keep
       the idle start. Only VNW is judged at the start.
     - Met. fwd_fall_mv reads 250.3 mV at ss_cold and 274.6 mV at sf, -40 C, 1.26 V (run R). The
       idle start's well levels at -40 C depend on ngspice's gmin (up to 7.7 mV on fwd_mv at
       1e-15 S), while the EN-falling start sets no well by an operating point and is the worst
       at every -40 C point, so the gated figure does not move (doc/pump.md, Still open).
   * - DR-24
     - A 2 x 2 sweep of the pump rows costs 20 runs a kit, and the capacitor fault would re-run
       a swept row at every point.
     - medium
     - The range rows share their runs, because signoff runs each point of a bench once for
       every row. The capacitor faults stay on the unswept pump_iout.
     - doc/compute.md gives the measured sign-off runs of both kits with the range rows (runs N
       and O) and the whole CI (run Q).
   * - DR-25
     - At sf, -40 C, 1.14 V with res and cap low the extracted SKY130 pump gave 6.978 uA against
       6.9, and CI could not hold a passives crossing.
     - high
     - The SKY130 configuration has a sixth corner, sf_cold (sf, -40 C, 1.14 V, res and cap
       low), where every row without a corner list holds. The low-threshold well switch MW2
       returns the well to VNW in every refill half period, so the well no longer creeps.
     - Met. pump_iout reads 11.70 uA at sf_cold, and every held run settles in 15 periods (run
       R). The weakest point over the crossings is now fs, 85 C, 1.14 V with the passives low,
       7.15 uA, where the low-threshold switches leak (run V, doc/pump.md, Chosen mend), so the
       SKY130 configuration has a seventh corner there, fs_hot, by the same reasoning.
   * - DR-26
     - well_load_match is pinned to tt, so a tt sweep reads at most 1.59 % while fs reads 3.5 %.
     - medium
     - well_load_match_range holds at every corner with the temperature and supply sweep.
     - As DR-22.
   * - DR-27
     - signoff's pending list works per row, so listing a swept pump_fwd would leave the locked
       corners unjudged, and a sweep drops each corner's own temperature and supply.
     - medium
     - The present rows keep gating the corners of each configuration. pump_fwd and pump_iout held
       the five locked corners only while they missed at sf_cold, and hold every corner again
       since the mend. Only range rows may stand on ``signoff/pending``.
     - Both configurations and ``signoff/pending`` (runs R and S): every present row is met, and
       no pump row stands on ``signoff/pending``.
   * - Draw 1
     - A random fault draw at review (seed 20261226, 10 faults over both kits) halved the SG13G2
       well switch XMW2. The pump bench voided at sf ("no settled output"), so every pump row
       read as an error.
     - medium
     - The bench never voids: a search that does not settle prints settle_err_pct, and the rows
       pump_settle and pump_settle_range fail it.
     - tests/test_pump_xmw2_half.sh builds the faulted copy and runs every corner: every figure
       is printed, and pump_settle fails at sf (-1.10 % against 1 %). No other row fails, so
       the fault is caught by the bench's own row only.
   * - Draw 2
     - The same draw made one inverter NMOS of the comparator 16 % narrower. No row moved.
     - low
     - None. The fault is harmless by the review's run.
     - The review's run. It was not repeated here.
   * - Issue 25
     - With local mismatch at fs_hot, writes can leave cells unchanged, and standby with VNW at
       VDD can lose data.
     - low
     - None in the circuit; doc/array.md, Cell and switch, states both.
     - None; the project's benches run without mismatch.
   * - 6.1
     - One branch transfer per decision is too weak at ss_cold. The schematic pump gives
       9.13 uA with both branches every 100 ns but 5.47 uA with one transfer per 100 ns,
       against 5.8 uA for the load and divider (run G).
     - high
     - Both branches transfer every cycle until the first trip, and in regulation two
       interleaved latches take a decision every half cycle.
     - Open. Pending as design:review:6.1, design:cell:rbb_clkgen and
       design:bench:regulation.
   * - 6.2
     - A PMOS clamp cannot hold VNW near VDD on a 10 us ramp at ss_cold. A pfet_01v8 clamp
       leaves VDD - VNW at 584 mV (20 um) and 520 mV (200 um) against 300 mV (run H).
     - high
     - The array's P+ sources sit on VDDA behind a header whose well is on VDD, and the clamp's
       well is switched as for DR-15 (architecture, Modes).
     - Open. Pending as design:review:6.2, design:cell:rbb_clamp and design:bench:powerup at
       ss_cold.
   * - 6.3
     - Nothing detects that VDD is up, so a decision register that wakes as decided could
       release the clamp during the ramp.
     - high
     - A power-on reset (rbb_por) holds the clamp on, the registers cleared and the header off
       until VDD is up.
     - Open. Pending as design:review:6.3, design:cell:rbb_por and design:bench:powerup from both
       initial states of each storage node.
   * - 6.4
     - The split-capacitor fallback cannot carry the load after the first trip, because half of
       a branch capacitor gives half the current, below the 5.8 uA of the load and divider.
     - high
     - None while the fallback is unused, because the extracted pump keeps the window open
       (8.27 uA at ss_cold and 6.28 mV at ff_hot, run A).
     - Pending as design:review:6.4 until the top block's sign-off. If the fallback is ever
       used, its second segment switches back in after three consecutive low decisions.

Runs
----

Runs A to H, N, R, T, U and V are on SKY130, runs I, O and S on SG13G2 and runs J to M, P, Q and W on both. Runs G and H simulate the
schematic, and the other simulation runs use extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 54 14 26

   * - Run
     - Command
     - Commit
     - Date
   * - A
     - ``signoff run signoff/rbbgen_sky130.toml -j 6`` (doc/pump.md, Extracted figures)
     - c6a0e50
     - 2026-12-25
   * - B
     - ``signoff run signoff/rbbgen_sky130.toml -j 6`` (doc/comparator.md, run A)
     - a7441b5
     - 2026-12-25
   * - C
     - ``signoff sim signoff/rbbgen_sky130.toml decision --corner ss_cold`` (doc/comparator.md,
       run B)
     - b205326
     - 2026-12-25
   * - D
     - ``signoff run signoff/rbbgen_sky130.toml -j 6`` (doc/array.md, run A)
     - 7b99dc8
     - 2026-12-25
   * - E
     - ``signoff sim signoff/rbbgen_sky130.toml divider --corner tt``
     - f575fb4
     - 2026-12-25
   * - F
     - ``/usr/bin/time -v bash .ci/run`` in a fresh clone with HOME empty (doc/compute.md)
     - c184e3f
     - 2026-12-25
   * - G
     - ``signoff sim signoff/rbbgen_sky130.toml pump --schematic --corner ss_cold``, then the
       same with ``--at tper=200n``
     - f575fb4
     - 2026-12-25
   * - H
     - ``ngspice -b studies/review/case_6_2_clamp.sp``
     - f575fb4
     - 2026-12-25
   * - I
     - ``signoff run signoff/rbbgen_sg13g2.toml -j 4`` (doc/pump.md, Extracted figures)
     - ceb56bf
     - 2026-12-25
   * - J
     - ``/usr/bin/time -v bash .ci/run`` in a fresh clone with HOME empty (doc/compute.md)
     - de4cba4
     - 2026-12-25
   * - K
     - ``tclsh analysis/pump_sizing.tcl sky130`` and ``sg13g2`` against ``signoff sim
       signoff/rbbgen_KIT.toml pump --schematic --corner C`` at tt, ss_cold and ff_hot
       (doc/pump_sizing.md, Runs)
     - 235c8d4
     - 2026-12-25
   * - L
     - ``/usr/bin/time -v bash .ci/run`` in a fresh clone with HOME empty, then
       ``/usr/bin/time bash tests/run_all.sh`` in it (doc/compute.md)
     - db5dc06
     - 2026-12-25
   * - M
     - ``bash tests/run_all.sh`` (562 cases passed, 4 listed misses), then ``signoff run
       signoff/rbbgen_sky130.toml -j 2`` and ``signoff run signoff/rbbgen_sg13g2.toml -j 2``
       (both SIGNOFF OPEN, every fault caught)
     - 55fa715
     - 2026-12-25
   * - N
     - ``signoff run signoff/rbbgen_sky130.toml`` (doc/pump.md, Extracted figures; doc/compute.md)
     - 625d28b
     - 2026-12-25
   * - O
     - ``signoff run signoff/rbbgen_sg13g2.toml`` (doc/pump.md, Extracted figures; doc/compute.md)
     - 625d28b
     - 2026-12-25
   * - P
     - ``bash studies/corner_crossings.sh all -j 6`` (doc/crossings.md)
     - 9109dfd
     - 2026-12-25
   * - Q
     - ``/usr/bin/time -v bash .ci/run`` in a fresh clone with HOME empty (doc/compute.md)
     - c375dfe
     - 2026-12-25
   * - R
     - ``signoff run signoff/rbbgen_sky130.toml -j 7`` with the mended rectifier and the seventh
       corner fs_hot (doc/pump.md, Extracted figures; doc/compute.md)
     - 1eff5e2
     - 2026-12-25
   * - S
     - ``signoff run signoff/rbbgen_sg13g2.toml -j 2`` (doc/pump.md, Extracted figures)
     - 7f3933f
     - 2026-12-25
   * - T
     - ``bash studies/pump_mend_attempts.sh -j 3``, the attempts on the extracted pump of f7d990b
       (doc/pump.md, Forward bias: cause and mend)
     - 7f3933f
     - 2026-12-25
   * - U
     - ``JOBS=3 bash studies/pump_fwd_cause.sh f7d990b`` (doc/pump.md, Forward bias: cause and
       mend)
     - 5d98c8a
     - 2026-12-25
   * - V
     - ``bash studies/corner_crossings.sh sky130 -j 7`` on the mended pump (doc/crossings.md)
     - c62451b
     - 2026-12-25
   * - W
     - ``/usr/bin/time -v bash .ci/run`` in a fresh clone with HOME empty (doc/compute.md)
     - 306df0a
     - 2026-12-25
