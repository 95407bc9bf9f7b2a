==========================================
furow design review
==========================================

1 Plan review
=============

The plan went through a design review before any cell was drawn, with only the statement of work, the plan and signoff's manual as input.
Concrete cases were worked through it for three kinds of failure (ordinary operation, limits and errors, budgets), and only faults that a case could show were kept.
The table below keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Where the part that a finding touches is not built yet, the row names the signoff/pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fu_tap drawn like the kit's tap but given the full-width implant hints puts its n-tap under psdm as well as nsdm and its p-tap under both. Read back, the n-tap becomes p-tap in the nwell, the well is left untied, and the kit's KLayout deck checks implant overlap on diffusion only.
     - high
     - fu_tap carries its own split implant rows (tech/source.tcl, datasheet section 2). An own check reads every cell's GDS and fails on any tap (65/44) or diffusion (65/20) under both nsdm (93/44) and psdm (94/20).
     - harness/implants.py with tests/implants.test (a clean cell, a tap and a diffusion under both implants, each just past the edge, a missing and a garbled GDS); the implant check stage of .ci/run; signoff drc, abutment and routed on fu_tap.
   * - R2
     - The final adder uses every cell but fu_th33w2_1, and fu_th22_2 has no role, while signoff's routed check needs every row cell in the block.
     - medium
     - The block is the adder plus a small every-cell NCL module, and fu_th22_2 drives the acknowledge fan-out. Until the adder's cells exist the block is the every-cell module alone (block/source/every.v).
     - signoff routed on the every-cell block. The adder is open as furow:block:adder in signoff/pending.
   * - R3
     - signoff's default tap on unithd is the kit's, so a patched fu_tap sits between kit taps that still tie the merged nwell, and nwell.4 never fires. The target site has no default tap, so every target cell would be judged alone.
     - high
     - signoff/source.toml and signoff/target.toml set tap = "fu_tap". The n-tap fault has two entries, one failing drc and one failing routed.
     - signoff faults, entries ntap_removed_drc and ntap_removed_routed of signoff/source.toml; signoff drc and abutment of every target cell between fu_tap cells.
   * - R4
     - Release 2 faults that change nothing: a dropped last shape is a rail that the retargeter redraws, and a rule-table spacing of 0.165 changes the output only where a snap is stopped at that gap.
     - high
     - The dropped shape is a signal poly shape, and the snapper logs every veto with its gap. No target cell grows a pin, so the li.3 fault became a refusal of the table (R18).
     - signoff faults of signoff/target.toml, entries dropped_shape (drc, poly.8), pin_off_shape (lef) and rule_li3 (an own-test fault on the refusal); tests/retarget_faults.test.
   * - R5
     - A cut exactly on a gate's left edge stretches the gate, because edges right of the cut move, so L grows from 0.15 to 0.17 and only LVS notices.
     - medium
     - The retargeter refuses a cut with x1 <= c < x2 for gates and contacts.
     - tests/retarget.test, cases gate_left_edge_refused (c = x1), gate_right_edge_accepted (c = x2) and gate_left_less_accepted (c = x1 - 0.005).
   * - R6
     - licon.8a and li.5 are directional, so shrinking one side of a generous pad by 0.01 leaves the other direction legal and the planted fault is clean.
     - medium
     - Each patch cuts a side that is at its minimum, and the clean copy shows no marker of the rule that the patch names.
     - signoff faults, entries licon8 and li5, whose fails name the rule; the clean run of signoff drc.
   * - R7
     - A budget priced for eight cores takes about 148 minutes on two, over the time CI allows.
     - high
     - Budgets are kept in core-minutes, and .ci/run prints the wall time of each stage and the size of build/. The plan is priced again before the target library is added.
     - .ci/run on a clean clone on eight and on two cores (datasheet section 7).
   * - R8
     - A fixed 1 ps step costs 0.6 to 2 s a transient, about 37 minutes of characterisation on eight cores, with one session per cell and corner.
     - high
     - An adaptive step (gear, reltol 1e-3, a maximum step of one twentieth of the window, chgtol 1e-16, trtol 0.15), and one deck per cell, corner and input pin. The last two options were added when the first adaptive runs put transitions several ps off a 1 ps run.
     - tests/char.test accuracy_1ps at grid point (3, 3) of fu_th22_1 pin A, rise and fall; the characterisation stage of .ci/run.
   * - R9
     - signoff copies the project and build/ for every fault, so seven faults on a 2 GB build need 14 GB at peak.
     - medium
     - Decks and ngspice output are deleted once read and flow intermediates are removed, so build/ stays small.
     - The size of build/ printed by .ci/run (78 MB at 2007d96 with eleven fault entries, datasheet section 7).
   * - R10
     - The n-tap fault's routed entry needs the block GDS rebuilt in the fault's copy, a third flow run that no budget held, started beside the other faults.
     - medium
     - Its build remakes fu_tap's GDS and merges the block GDS again from the routed database with one core (make block-gds NPROC=1), with no new route.
     - signoff faults, entry ntap_removed_routed; the signoff stage of .ci/run.

2 Retargeter probe
==================

Before the retargeter was built, a prototype stretched fu_inv_1, fu_th22_1 and fu_tap to the target template with cut lines chosen by hand, and its cells were run through Magic's full rules, the kit's KLayout deck and LVS, and then through signoff's drawn checks on fu_unit with kit hs cells as neighbours.
The findings of those runs are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - fu_tap's n-tap was 0.86 um tall, and the target tap's nsdm row (2.04 to 3.14) leaves 0.85 um inside the 0.125 um enclosure, so every stretch left the grown nsdm 0.295 to 0.355 um from the row's nsdm at 1.66, under the 0.38 um of nsdm.1. Only the kit's KLayout deck reported it.
     - high
     - The source fu_tap's n-tap is drawn 0.85 um tall, which fits both rows, and fu_tap's table puts the whole y delta between the p-tap and the n-tap.
     - signoff drc and abutment of the target fu_tap (signoff/target.toml).
   * - R12
     - fu_inv_1's pin A keeps one target crossing, and the only cut that gives it a second (x = 0.70) crosses a rail mcon, which the refusal test blocked although the rails are redrawn.
     - medium
     - Rails, their li1 and their mcons are left out of the refusal test.
     - tests/retarget.test, case rail_mcon_accepted; the crossing count of every target pin in doc/retarget.rst.
   * - R13
     - Cuts on the site boundaries are refused in fu_th22_1 (gates at 0.46 to 2.30, contacts at 3.68), while each pair of tracks needs an x cut between them, and some free windows are 0.005 um wide.
     - medium
     - Rule tables hold cuts chosen in the free windows that retarget.tcl windows prints.
     - tests/retarget.test, cases gate_left_edge_refused and narrow_window_accepted.
   * - R14
     - A naive snap over the two crossings nearest a label shorts nets: fu_inv_1's Y pad reaches A's column and fu_th22_1's B pad takes A's column on a tie. Magic DRC is clean and only LVS fails.
     - high
     - The snapper acts only on pins under two crossings, finds nets from the cell's li1 and contact shapes, and stops at the li1 spacing from other nets.
     - tests/retarget.test, cases snapped_pin_by_hand and tie_toward_a_stopped, which also hold the cell's count of li1 nets; signoff lvs of every target cell.
   * - R15
     - All the y delta placed at the top of the cell leaves the pdiff below the new nwell edge at 1.66, and all of it at the bottom leaves every signal pin with no crossing.
     - medium
     - The retargeter refuses deltas that leave pdiff less than 0.18 um inside the target nwell, and the rule tables land the pin rows on target tracks.
     - tests/retarget.test, cases y_delta_at_top_refused and pdiff_just_under_nwell_limit.
   * - R16
     - A target hvtp that runs to the rail line makes two target cells diagonal to an hs neighbour meet at a point, which fails hvtp.1 and hvtp.2 in the KLayout deck.
     - medium
     - Target hvtp stops at 3.14 (tech/target.tcl).
     - signoff abutment of signoff/target.toml with hs neighbours in library.abuts.
   * - R17
     - signoff lays kit neighbours only on the hd site, so the own site's abutment ran among its own cells, and with hs neighbours fu_th22_1's npc hint stepped 0.235 to 0.265 um against the hs npc bands, under the 0.27 um of npc.1.
     - medium
     - signoff/target.toml names sky130_fd_sc_hs__nand2_1, dfxtp_1 and fill_1 in library.abuts, and the target npc hint spans 1.065 to 1.70.
     - signoff abutment of signoff/target.toml.

3 Library review
================

The first six cells of both libraries were built again from a clean clone of commit 1955af8 and probed from outside: the retargeter with bad tables and a table written from its windows alone, OpenROAD's pin access on the routed target block, the block at a higher utilisation, the kit twins against a second simulation, and 20 random single-shape mutants (all 17 that changed a cell were caught).
The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Rule-table settings were never checked, so spacing li1 0.165, spacing li1 -1 and width li1 0.01 were all accepted. No target pin grows, so the planted li.3 table wrote the same fu_th22_1. A refusal left the previous run's snap log behind.
     - high
     - tech/target.rules holds li.3, m1.2 and li.1 as floors, and a setting under its floor, negative or no number, or of an unknown setting or layer is refused with the cell, line, setting and floor. The snapper keeps the li1 width. The li.3 fault is an own-test fault on the refusal, and a refusal removes the snap log too.
     - tests/retarget.test, cases spacing_under_floor_refused (0.165), spacing_at_floor_accepted (0.17), spacing_over_floor_accepted (0.175), width_under_floor_refused, width_at_floor_accepted, spacing_negative_refused, spacing_not_a_number_refused, spacing_of_unknown_layer_refused, unknown_setting_refused, refusal_removes_layout_and_log and snap_pad_keeps_table_width; signoff faults of signoff/target.toml, entry rule_li3.
   * - R19
     - The every-cell block in target rows at 85% fails global placement at 102% (GPL-0301), because the core is sized for the logic alone and rounded down to whole rows before 18 taps are inserted.
     - high
     - The utilisation counts the taps, the core is sized for logic and taps together, and the adder is routed at 85% or more.
     - Not built yet: furow:block:adder in signoff/pending.
   * - R20
     - The own pin count lists fu_th23_1 C at (2.64, 1.295), which OpenROAD rejects because the mcon's met1 pad lies 0.06 um from C's own met1 strap. It ignores met1 pin shapes and the overhanging mcon landings that OpenROAD accepts, so the two counts differ on 5 of 13 target pins with no cause given.
     - medium
     - The own count rejects a crossing whose met1 landing breaks met1 spacing to any met1 of the cell, counts met1 pins, and lists each pin on which the two counts differ with the cause.
     - Not built yet: furow:block:pin_access in signoff/pending.
   * - R21
     - The fed-back twins were timed with the slowest of every side state, including states their feedback forbids. Kit maj3_1 A falling at (3, 3) takes 365.8 ps with B high and C low, which C = X forbids, and 332.8 ps with B low and C high, so the TH22 twin's fall and fu_th22_1's ratio were flattered by about 10%.
     - medium
     - The twin Liberty splits each arc by side state, one when a state, and the datasheet takes only the states that the feedback allows (maj3_1 with C = Z, a21o_1 with A1 = Z).
     - tests/datasheet.test, cases maj3_fall_takes_allowed_state (maj3_1 A falling at (3, 3): B low and C high taken, B high and C low not), maj3_fall_states_near_second_simulation, allowed_state_faster, allowed_state_slower, slowest_of_allowed_states, undecidable_when_fails and garbled_when_fails; tests/char.test, cases split_by_side_state and unsplit_takes_slowest_state; signoff arcs of signoff/kit.toml on every split table. The review's figures of 332.8 and 365.8 ps are not reproduced (343.4 and 376.0 ps here), and the case maj3_fall_states_near_review that holds them is a listed miss in tests/misses.
   * - R22
     - The twins' ss Liberty lies a median 10.4% from the kit's ss tables. The characteriser and an independent ngspice run agree on inv_1 at 0.01 ns and 25.4 fF (290 and 142 ps against 245 and 181 ps in the kit's table), so the kit's ss table is what is off. The ss Liberty also uses the tt grid.
     - low
     - The pending row of the twins' ss Liberty states the second simulation, and a test runs that point again. Each corner is to use the kit's grid of that corner.
     - tests/kit_ss.test, which runs that point again in the characteriser's Liberty, an independent ngspice deck and the kit's ss table; rows kit:liberty:ss_100C_1v60/present and furow:corner:grids in signoff/pending.

4 Plan review after the library review
======================================

The changed plan and the six pieces of work drawn from it were given a second review, with the statement of work and signoff's manual as input.
It showed the two findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The budget priced two corners and no kit twins. Counted by the characteriser's own rule, the finished libraries at three corners with hd and hs twins take about 72 minutes on two cores, against the 60 that CI allows.
     - high
     - The budget is priced again from the measured run, the characteriser's core time is cut by at least a third before the library doubles, and the kit twins run at tt and ss only. Each deck now loads only the kit's models of its devices and sets each transient with alter instead of alterparam and reset, and each run is padded to its own path; the characterisation and kit-twin stages take 61% less core time than at 1955af8.
     - .ci/run's run record and harness/budget.tcl, which price the complete library from it by the characteriser's own transient count (tests/budget.test works the prices by hand); tests/char.test method_against_padded_reference; datasheet section 7.
   * - R24
     - The adder's only spare input is fu_th22_2's second input. Tied high, Z sets in the first NULL and never resets, and tied low, Z never sets, while a bench that checks only completion passes.
     - medium
     - fu_th22_2 is the root of the completion tree, no threshold-gate input is tied, fu_tiehilo drives a low into an input that may stay low in the every-cell module, and the bench checks the fanned-out acknowledge in both phases.
     - Not built yet: furow:block:adder in signoff/pending.

5 Random draw of rule tables
============================

24 rule tables drawn with seed 20261222 over the four logic cells, half with cuts only in the printed windows and half anywhere, were run through the retargeter and signoff's drc, lvs and lef checks.
18 were refused with nothing written, 3 were accepted and clean, and 3 were accepted and failed DRC, which gave the two findings below.
No refusal was stricter than needed: the closest, a PMOS 0.095 um inside the nwell, fails diff/tap.8 and LVS when let through.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The redrawn met1 rail is 0.49 um wide against 0.48 um in the source, so its inner edge moves 0.005 um into the cell. fu_th23_1's inner met1 lies 0.14 um from both rails, and its committed table with the y cuts replaced by cut y 0.100 0.105 and cut y 1.400 0.505 was accepted and failed m1.2 at (4.672, 3.017).
     - high
     - After the stretch every li1 and met1 shape is held to the redrawn rails, and a table that leaves one under the spacing is refused with the shape and the delta it needs.
     - tests/retarget.test, cases rail_spacing_short_refused (that table, 0.135 um), rail_spacing_at_limit_accepted (0.14 um), rail_touch_kept_accepted and rail_touch_lost_refused (a strap that must stay on its rail) and pad_and_rail_cases_pass_signoff (the table at the limit through signoff's drc, lvs and lef checks).
   * - R26
     - The snapper checked a pad only against other nets, so two pads of one pin could leave a notch under li.3. fu_th22_1 with cut x 0.025 0.070, cut x 1.505 0.095, cut x 1.965 0.015, cut y 0.180 0.120 and cut y 1.005 0.490 was accepted with its Z pads 0.095 um apart.
     - high
     - A pad that would come within the li1 spacing of the pin's own li1 is merged with that shape into their bounding rectangle, which must keep the spacing to every other net.
     - tests/retarget.test, cases pad_and_rail_cases_pass_signoff (that table through signoff's drc, lvs and lef checks), snap_pad_merged_with_own_shape (0.165 um), snap_pad_at_own_spacing_alone (0.17 um) and snap_merged_pad_stopped_by_other_net.

6 Cases that held
=================

The first review also worked cases that held and needed no change: the template numbers against the kit's hd and hs GDS, the transistor counts, OpenSTA reading a statetable with split when arcs, start-up from inputs low, the 20% to 80% slew and 50% delay thresholds, repeatability of the characterisation, and the memory of one ngspice process.
The review of the changed plan held the published transistor counts of TH34W2 (22) and TH44 (20), the adder's sum and carry rails as correct and input-complete, the kit's ss and ff grids as 7 by 7 like tt, the hs tt Liberty's loads as covering the hd grid, and cells of 17 to 21 sites as packing into 29-site tap segments at 85% to 90% with the taps.
