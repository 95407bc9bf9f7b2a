==========================================
furow source library datasheet
==========================================

1 Design
========

The furow source library holds SKY130 standard cells for NULL Convention Logic.
Each threshold gate is a static gate with hysteresis: an inner node ZN is pulled low by the set network and high by the reset network, two hold networks keep it while neither fires, and an output inverter drives the output.
The cells are drawn by hand in Magic in 2.72 um rows on the kit's site unithd, so they abut sky130_fd_sc_hd cells in the same row.
Devices are nfet_01v8 and pfet_01v8_hvt at L = 0.15 um, and every cell is tapless apart from fu_tap.

fu_th22_1 is the C-element of NCL.
Its set network is NMOS A and B in series, its reset network is PMOS A and B in series, the hold-1 network is an NMOS gated by Z in series with NMOS A and B in parallel, and the hold-0 network is a PMOS gated by Z in series with PMOS A and B in parallel.
Z therefore rises when A and B are both high, falls when both are low, and holds in the two mixed states.

2 Row template
==============

Every cell follows the template below, which tech/source.tcl holds and every script reads.
The values are in um, with y measured from the centre of the bottom rail.
Magic grows the implants only around diffusion, so each cell sets MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP to the full-width rows.
fu_tap has split implant rows instead, so that its n-tap lies under nsdm alone and its p-tap under psdm alone.
fu_th22_1 also carries a full-width npc hint (MASKHINTS_NPC, y 0.975 to 1.345), because its poly contact sits near the cell edge and its npc must merge with that of kit neighbours to meet npc.2.

.. include:: tables/template.rst

3 Cells
=======

The table below gives the outline and devices of each cell beside the kit cell nearest to it.
fu_th22_1 is compared with sky130_fd_sc_hd__maj3_1, which is a C-element when its output is fed back to one input.
Sizes come from lib/source/furow_source.lef and the kit's LEF, and devices from the hand-written CDL and the kit's CDL.

.. include:: tables/cells.rst

fu_tap has the ports VGND and VPWR only, as the kit's tapvpwrvgnd_1.
Its n-tap ties the nwell to VPWR and its p-tap ties the substrate to VGND through li1 and the rails.
fu_fill has the four supply ports and no device.

Each signal pin lies on li1.
The table below counts, for every signal pin of lib/source/furow_source.lef, the li1 track crossings at which a 0.17 um square mcon lies wholly inside the pin's li1 shapes.
The count is made by harness/pin_crossings.tcl, which is the count that the pin access study of the target library will run, and every pin has at least the two crossings that the template asks for.

.. include:: tables/pins.rst

4 Timing and energy
===================

The table below sets each logic cell beside its kit twin at tt_025C_1v80, at an input transition of 0.0531 ns and a load of 3.565 fF (the third point of both axes of the kit's hd grid).
The twin is the kit cell extracted from the kit's own layout by `signoff extract signoff/kit.toml`, with capacitance only as signoff extracts the furow cells, and characterised by `make twins` with the same decks, grid and options as the furow cells.
The furow figures are read from lib/source/furow_source__tt_025C_1v80.lib, which signoff's rebuilt check holds to the Liberty written in the same run, and the twin's from build/lib/kit/kit_twins__tt_025C_1v80.lib.
The ratio row gives the furow figure over the twin's.
The table was written by `make datasheet` from the Liberty of commit 0c1cece, and the test committed_tables_are_current of tests/datasheet.test writes it again from each run's own Liberty and fails if it differs.
The last row of each group repeats the twin from the kit's shipped Liberty, which the kit's own models and layout do not reproduce: extracted and characterised here, inv_1 rises in 67.3 ps where its shipped table gives 56.6 ps.

The arcs are A to Y for the inverters, A to X for maj3_1, and A to Z for fu_th22_1 (rise under when B and fall under when !B).
The maj3_1 twin carries its arcs under the side states in which A switches X (B and C differ), and each table holds the slower of the two.
Delays are taken at 50% of the supply and transitions from 20% to 80%.
Energy is the sum of the rise and fall internal energies, each the supply charge times VDD less the load's CV^2 on a rising output, so it does not depend on how a library splits the load's energy between the edges.
Input capacitance is the Liberty capacitance of pin A, the mean of its rise and fall input charge over the swing.
Area is the Liberty area, which is the cell outline.

.. include:: tables/timing.rst

fu_inv_1 has the kit's device sizes and lies within 2% of its twin in delay and transition, so its layout costs 0.7 ps of rise delay at this point.
It draws 5% more energy, and its extracted netlist shows why: drain areas of 0.192 and 0.295 um2 against the twin's 0.169 and 0.260, and 0.43 fF of wiring on Y against 0.39 fF.
fu_th22_1 matches maj3_1 in rise delay and falls in 0.53 of its time, because its reset stack is two PMOS of 1.0 um where maj3_1 raises its inner node through series pairs of 0.42 um PMOS.
It costs 1.12 times the area, and each input drives four gates of the set, reset and hold networks (two NMOS of 0.60 um and two PMOS of 1.0 um, against four devices of 0.42 um in maj3_1), which gives 1.56 times the input capacitance and 1.40 times the energy.
The energy and capacitance figures of the inverters, and their ratio, agree within 5% with a second simulation that integrates the supply and input currents at a fixed 1 ps step (tests/ratios.test).

5 Characterisation
==================

The characteriser (char/characterise.tcl) simulates the netlist that `signoff extract` writes with the kit's combined models, one ngspice deck for each cell, corner and input pin, one thread per run.
The corners are below.

==============  =======  =======  ================
Corner          Process  VDD (V)  Temperature (C)
==============  =======  =======  ================
tt_025C_1v80    tt       1.80     25
ss_100C_1v60    ss       1.60     100
==============  =======  =======  ================

Inputs are straight ramps, and the tables use the kit's hd indices of seven input transitions (0.01 to 1.5 ns) and seven loads (0.5 to 181 fF).
Transients use gear integration with reltol 1e-3, a maximum step of one twentieth of the window, chgtol 1e-16 and trtol 0.15.
The last two options are needed because with ngspice's defaults the step grows across a fast output edge and puts the 20% to 80% transition several ps away from a 1 ps run.
The test accuracy_1ps of tests/char.test holds the adaptive run at grid point (3, 3) of fu_th22_1 pin A within a fifth of the arcs allowance (5% or 2 ps, whichever is larger) of a fixed 1 ps run, for a rise and a fall of Z.

Each arc of fu_th22_1 carries the side state in which its input edge switches Z in a `when` condition, so the A to Z arc has a rise table under when B and a fall table under when !B.
Pin capacitance is the input charge over the swing, leakage is given for every input state and stored state, and internal energy is the supply charge times VDD, less the load's CV^2 on a rising output.

Every slot of a deck lasts 2 ns plus six time constants of the load through 25 kohm, so that the slowest output seen at ss_100C_1v60 (sky130_fd_sc_hd__maj3_1, whose output falls 0.57 ns after the fastest input edge at the lightest load) settles within 1% of its rail before the next edge.

The kit twins sky130_fd_sc_hd__inv_1, maj3_1, or3_1 and a21o_1 are characterised with the same decks at both corners, from state tables of their own in cells/twins, into build/lib/kit/, which is not committed.
`signoff run signoff/kit.toml` judges them in every run of .ci/run.
Its reference check holds their delay and transition tables to the kit's shipped tables, and at tt_025C_1v80 they lie a median 9.0% from them, within the 10% allowed.
At ss_100C_1v60 they lie a median 10.1% from the kit's tables (inv_1 falls 21% faster than its table), so the ss twin Liberty is left out of signoff/kit.toml and stands as a row of signoff/pending.
These medians were measured by signoff 1.6c, with the ss Liberty given, on the twins' Liberty that `make twins` writes at commit 0c1cece.

The own bench char/benches/th22_sequences.sp drives fu_th22_1 through all twelve input edges of its six reachable states in one ngspice session per corner, the partial-NULL hold (11 to 10 and 11 to 01 with Z held high) included.
signoff's spec check runs it on the extracted netlist at both corners and holds the row th22_sequence_errors (samples of Z more than 10% of the supply from the state table) to zero.

6 Routed block
==============

The block block/source/every.v is a two-stage NCL join pipeline of dataless signals (DATA is 1 and NULL is 0).
Four inputs pass a register stage of fu_th22_1 gates, are joined in pairs by fu_th22_1 gates that also form the first completion tree, and leave through a second register stage.
Each stage's completion is inverted by fu_inv_1 into its acknowledge.
The signals are 1-of-1 rather than dual-rail, because detecting a dual-rail code needs an OR (fu_th12_1), which is not drawn yet.
The testbench block/source/every_tb.v applies DATA and NULL in all 24 arrival orders of the inputs and checks outputs and acknowledges.

OpenROAD-flow-scripts places and routes the block on a platform that `make` writes from sky130hd under build/platform/source, with fu_tap as the tap cell, fu_fill as the filler, OR_SEED 7 and a core utilisation of 50%.
Synthesis only copies the structural netlist, and the repair steps that would need a buffer cell are switched off, because the library has no buffer yet.
The flow's tapcell command placed no tap on rows as short as these, so the platform's tap script places fu_tap at both ends of each row and at most 15 um apart.
The instance counts of the routed block are below (build/block/source/cells.txt of the same run as the budgets in section 7).

==========  =========
Cell        Instances
==========  =========
fu_th22_1   10
fu_inv_1    2
fu_tap      15
fu_fill     54
==========  =========

7 Budgets
=========

The stage times below were measured by `.ci/run` on clean clones, each once on all eight cores of the build machine and once on two (taskset -c 0,1).
Commit f52fa4d holds the four cells, the block, the check harness and the eight fault entries of the six release 1 faults.
Commit 0c1cece adds the kit twins, their characterisation (the stage kit twins) and the whole run of signoff/kit.toml.
The source configuration ended in SIGNOFF PASS in all four runs, and at 0c1cece the kit configuration ended in SIGNOFF OPEN on its one pending row (section 5).

==================  ===========  ===========  ===========  ===========
Stage               f52fa4d, 8   f52fa4d, 2   0c1cece, 8   0c1cece, 2
==================  ===========  ===========  ===========  ===========
views               2            1            1            2
implant check       0            1            0            0
extraction          4            5            3            8
characterisation    36           85           28           65
kit twins                                     88           220
routed block        68           50           51           49
build (rest)        1            0            0            0
tests               227          222          186          234
report              9            9            7            10
signoff             53           85           41           95
signoff, kit twins                            8            11
total               401          458          413          694
build/ (MB)         24           24           28           28
==================  ===========  ===========  ===========  ===========

Times are wall seconds, and the column heads give the commit and the number of cores.
Characterisation of the four furow cells at two corners takes about 2.2 core-minutes.
The four kit twins take about 7 core-minutes, because maj3_1, or3_1 and a21o_1 have three inputs each and their ss decks run long.
The routed block is bound by the flow's serial steps and takes about the same time on both.
The tests are dominated by the 1 ps accuracy run, the block flow tests, the fault copies of tests/faults.test, which run two at a time, and the second simulation of tests/ratios.test.
A whole run on two cores takes under 12 minutes, well inside the 60 minutes allowed.
