==========================================
furow design review
==========================================

1 Findings
==========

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
     - signoff/source.toml sets tap = "fu_tap". The n-tap fault has two entries, one failing drc and one failing routed.
     - signoff faults, entries ntap_removed_drc and ntap_removed_routed. The target configuration is open as furow:retarget:library.
   * - R4
     - Release 2 faults that change nothing: a dropped last shape is a rail that the retargeter redraws, and a rule-table spacing of 0.165 changes the output only where a snap is stopped at that gap.
     - high
     - The dropped shape is a signal poly or li1 shape, the snapper logs every veto with its gap, and the li.3 fault is planted on a cell whose pin growth the spacing stops.
     - Open with the retargeter: furow:fault:dropped_shape, furow:fault:pin_off_shape and furow:fault:rule_li3 in signoff/pending.
   * - R5
     - A cut exactly on a gate's left edge stretches the gate, because edges right of the cut move, so L grows from 0.15 to 0.17 and only LVS notices.
     - medium
     - The retargeter refuses a cut with x1 <= c < x2 for gates and contacts.
     - Open with the retargeter: furow:retarget:tool in signoff/pending, whose cases are c = x1 (refused), c = x2 and c = x1 - 0.005 (accepted).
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
     - The size of build/ printed by .ci/run (24 MB at f52fa4d with eight fault entries, datasheet section 7).
   * - R10
     - The n-tap fault's routed entry needs the block GDS rebuilt in the fault's copy, a third flow run that no budget held, started beside the other faults.
     - medium
     - Its build remakes fu_tap's GDS and merges the block GDS again from the routed database with one core (make block-gds NPROC=1), with no new route.
     - signoff faults, entry ntap_removed_routed; the signoff stage of .ci/run.

2 Cases that held
=================

The review also worked cases that held and needed no change: the template numbers against the kit's hd and hs GDS, the transistor counts, OpenSTA reading a statetable with split when arcs, start-up from inputs low, the 20% to 80% slew and 50% delay thresholds, repeatability of the characterisation, and the memory of one ngspice process.
