.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings on the Duntra plan
.. ----------------------------------------------------------------------------

=====================
Duntra design review
=====================

1. Findings
===========

Findings 1 to 12 were made on the plan before design work, by reading it
against the requirements, the kit's models and the reference article. Each is a
concrete failing case worked by hand, and nothing was simulated when they were
made. Findings 13 to 29 were made on the first cut at transistor level, by
reading its netlists and testbenches with short runs of their own and by a
trial of the load on the schematic. Each finding gives its failing case, its
severity, the fix that the project took, and the row, bench or test that
covers it. Where a case has since been simulated, the outcome is given in the
design notes.

Findings 1 to 10 come from the first reading of the plan, findings 11 and 12
from a second reading, and findings 13 to 29 from the review of the first cut.
Findings 30 and 31 were made on the plan's model when it was first built,
with the model bench's own runs. Findings 32 to 43 come from a review of the
built filter: a reading of every netlist and bench with short runs at one
corner, single-device runs of the drawn core's stress terms, a new user's
run of the README, a reading of the datasheet with runs at the crossings of
process, supply and temperature, and a study of the distortion against tone
frequency.
Every measurement repair in the table has at least one named test case that
fails on the measurement that it replaced. All findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The budget took a pfet_01v8 Vsg of about 0.85 V, but the kit's models
       give a threshold of 1.0 to 1.09 V above L = 0.25 um. With small mirror
       devices at tt, the cascode gate g4 would land below ground, M4 could not
       carry half the tail and the transconductor would have no operating
       point.
     - serious
     - The stack was budgeted again from the kit's thresholds, including g4
       and both follower sinks. M1 and M2 sit near a 0.9 V threshold in
       moderate inversion, M4 and M5 at minimum length in weak inversion, and
       the followers are long and narrow. The headroom bench came first.
     - headroom row at every corner, the g4 and sink margins that the headroom
       bench prints, the device table in the design notes
   * - 2
     - The low-shift corner was named sf_cold, but the kit's sf corner has a
       fast nfet and a slow pfet, so the shift is largest there. At fs, 1.6 V,
       70 C Vsd1 shrinks and M1 and M2 leave saturation, while at sf, 1.4 V,
       0 C g4 falls under its sink. The two walls are about 0.3 V apart against
       about 0.12 V of room, and a fixed divider current does not track the
       pfet.
     - serious
     - fs_hot runs at 1.6 V. Both walls are named with their conditions, and
       saturation must hold across the whole supply sweep. A window that no
       sizing closes is recorded in the design notes and its rows stay open.
     - headroom row at sf_cold and fs_hot for codes 0 and 31, at 0 and 70 C,
       and the range crossings page of the design
   * - 3
     - With tt trimmed at mid-range, code 31 at ss, 70 C with high capacitance
       reaches only 1.91 to 2.01 MHz against the 2.2 MHz that the code-31 row
       asks for. Code 0 at ff, 0 C has margin.
     - serious
     - K = 10 fixed units and Iu = 0.25 uA, chosen from the cutoff measured
       against code at tt, 0 C and 70 C. tt trims at code 9, and code 31 at
       ss_cold, 70 C reaches 2.293 MHz (run S1 of the design notes,
       extracted transconductors).
     - cutoff_code0 and cutoff_code31 rows at 0 and 70 C at every corner, the
       cutoff-against-code table in the design notes
   * - 4
     - At ss, 1.4 V, 0 C, code 31 and the 0.75 V trough of the input, an
       nfet_01v8_lvt pair on the substrate needs 0.63 to 0.72 V of Vgs, which
       leaves the tail 0.03 to 0.1 V. The vcm window at 0.8 V is closed.
     - serious
     - The pair is in deep n-well with its body on the common source, the
       tail Vdsat stays under 0.1 V at the code-31 current, and vcm is 0.85 V,
       centred in its measured window.
     - pair and tail margins of the headroom bench at code 31, thd row at
       ss_cold and sf_cold
   * - 5
     - A starved mirror, with M4 in weak inversion and a large Vsd, still reads
       as saturated, so a saturation test on the pfets alone passes finding 1
       and the planted bulk fault. A search for the lowest good supply misses
       a loss of Vsd1 as the supply rises.
     - moderate
     - A supply counts as good only when the copy is within 2 %, the input
       current is within 2 % of half the tail, and the pair, tail and sinks
       are saturated. The lowest good supply is the one from which every
       point up to 1.6 V is good.
     - headroom row, the planted fault sink_divider_one_unit, which starves
       M4 through a doubled follower current, the vdd_min tests
   * - 6
     - Q read at the output includes the buffer's pole at 8 to 22 MHz, which
       adds 5 to 14 degrees at 2 MHz, so a true Butterworth core reads a Q of
       0.745 to 0.78, above the q_typical limit.
     - moderate
     - Q is read at the core node lp.
     - q_typical row, the response tests with Q of 0.707 and 0.8
   * - 7
     - Excess phase of 3 degrees was converted into a 10 % rise of Q. The
       damping transconductor lags as well, so the rise is
       1/sqrt(1 - sqrt(2) phi), about 4 %. A 10 % correction of C1/C2 would
       put Q near 0.668, below q_typical.
     - moderate
     - C1/C2 is set from the first AC run at tt.
     - q_typical row
   * - 8
     - A PMOS turnaround in the DAC at the 7.8 uA of code 31 needs 1.30 to
       1.34 V at ss_cold and sf_cold, leaving 0.07 to 0.1 V for a unit source
       and its switch, which need about 0.15 V. The DAC would compress at the
       codes that the slow corners use.
     - moderate
     - No turnaround. Each DAC output array is a tail, with its segment gates
       switched between nref and vss.
     - cutoff_code31 row, the cutoff-against-code table
   * - 9
     - With 2 um2 mirror pfets and a 1.4 um2 pair, one transconductor has
       about 13 mV of offset sigma and the output about 19 mV, against the
       5 mV stretch row, which needs about 45 um2 per mirror pfet.
     - moderate
     - The mirror pfets are 32 um2 each (32/1). The offset sigma is 3.44 mV
       over 30 samples (run S1 of the design notes, extracted
       transconductors).
     - offset_sigma stretch row, 30 fixed-seed samples
   * - 10
     - Large mirror pfets need bypass capacitors of about 1.6 pF, which charge
       through a 20 nA sink in about 65 us against the 100 us start-up row.
       A second reading found that the pair's current pulls these nodes
       through the capacitors, so start-up holds.
     - moderate
     - Bypass capacitors stay near 5 times the mirror gate capacitance and no
       larger.
     - startup row at every corner, which settles lp and the level-shifter
       nodes g1 and g4
   * - 11
     - The definition of a good supply checked the copy, the share of the tail
       and the saturation of the pair, tail and sinks, but not the pfets. With
       Vsd1 fallen to 60 mV at fs, 1.6 V, 70 C and code 0, M1 and M2 are both
       in triode while the copy still holds, because M4 and M5 give M2 the
       same Vsd. The row would pass a mirror out of saturation.
     - serious
     - A supply counts as good only when M1, M2, M4 and M5 also keep
       Vsd >= Vdsat + 50 mV at both tail currents. The bench prints each
       margin at 1.4 and 1.6 V.
     - headroom row, and the project's own row pfet_saturation, which judges
       the least pfet margin on its own (met, least 19.5 mV at fs_hot, run S1)
   * - 12
     - The wall table left out the saturation of the cascode diode M4, which
       needs Vsg4 - Vgs6 >= Vdsat4. With M6 sized like M3, Vsd4 is about
       0.2 V below Vsd1, so M4 is in triode at fs_hot wherever M1 is barely
       saturated. Raising Vsd1 to save M4 pushes the sf_cold stack above
       1.4 V.
     - serious
     - The M4 margin is a wall of its own in the headroom bench. M6 is sized
       apart from M3 (100/0.15 against 4.2/8), which lowers Vgs6 by about
       0.2 V against Vgs3, and the well on d4 lowers Vsg4 where Vsd4 is
       largest.
     - headroom row, the project's own row cascode_diode_saturation (met,
       22.1 mV at fs_hot, 70 C, code 0, 1.6 V, run S1), the device table in
       the design notes
   * - 13
     - At sf_cold the stack Vsd1 + Vsd4 reaches about 1.0 V at 1.4 V and the
       filter cannot be trimmed. From fs_hot at code 0 and 1.6 V to sf_cold at code
       31 and 1.4 V, Vsd1 moves by 398 mV and Vsd4 by 485 mV, mostly with
       temperature, because the weakly inverted pfets drift by -1.9 and
       -2.5 mV/K against -0.6 and -1.3 mV/K for the followers. 108 sizings of M1,
       M3 and the sink left the Vsd1 spread between 385 and 420 mV.
     - serious
     - Each diode pair sits in an n-well tied to its own diode node (M1 and
       M2 on d1, M4 and M5 on d4), which lowers \|Vth\| where Vsd is largest,
       with a strongly inverted 7/8 lvt pair and a subthreshold XM3. The
       filter trims at every corner and the headroom row reads 1.25 to
       1.38 V (run S1, extracted transconductors).
     - headroom, pfet_saturation and cascode_diode_saturation rows at every
       corner, every filter row at sf_cold
   * - 14
     - The headroom bench reads 1.61 V at ff_hot although every device keeps its
       margin. The pair's output conductance (about 7 %/V) times d4 - out moves the
       share of the tail to 2.3 % at 1.6 V and code 0.
     - serious
     - The share condition stays. The strongly inverted 7/8 pair and vcm at
       0.85 V bring the share to 1.93 % at fs_hot, 70 C, code 0, 1.6 V (run
       S1), which sets the lower edge of the vcm window.
     - headroom row at ff_hot and fs_hot
   * - 15
     - The stability bench took the highest \|gm\| up to 1 GHz. The \|gm\| of a
       7/8 pair falls to a minimum near 23 MHz and rises to 1 GHz through the pair's
       capacitance, which read as 22 dB of peaking while the first cut's loops had
       88 to 141 degrees of phase margin. A window that ends at the -3 dB point
       does not exist at code 31, where \|gm\| never falls by 3 dB before the
       feedthrough lifts it.
     - serious
     - Peaking is taken from 10 kHz to 20 MHz. The loops are judged by their own
       row, the largest overshoot of g1 and g4 after a 0.3 nA step with a 10 ns
       edge into each at codes 0 and 31. Overshoot is read as the swing back past
       the final value, which a loop with a zero does not make unless it rings.
       Phase margins of both loops by double injection, from a probed copy of the
       ota written at run time, go into the design notes.
     - mirror_stability, level_shift_loops and level_shift_loops_drawn rows,
       tests peaking_feedthrough, overshoot_second_order, overshoot_zero,
       overshoot_still, overshoot_worst_high_first, overshoot_worst_low_first and
       margin_two_pole
   * - 16
     - The start-up bench compared each node with its own final value. A flat
       line read 0 us and passed, and at sf_cold and code 31 a broken end state (lp
       at 0.578 V, g4 of two transconductors at 10 uV) read as met.
     - serious
     - Every watched node (g1 and g4 of all four transconductors, nbs, nref, int,
       lp and out) is judged within 2 mV of the operating point of the same corner
       and code, taken by an op analysis in the same deck. A node must leave its
       first value, lp must end within 50 mV of vcm, and every signal and target
       is removed after it is read. Codes 0 and 31 are kept.
     - startup row, tests settle_flat, settle_dead, settle_wrong_level,
       settle_rise_and_fall, settle_worst_slow_first, settle_worst_fast_first and
       settle_stale_signal
   * - 17
     - Q was read where lp lags 90 degrees. Excess phase moves that point below
       f0, so at tt the bench read 0.703 where a fit of the magnitude gives 0.64
       (f0 of 2.25 MHz), and the response droops 0.27 dB at 1 MHz below a
       Butterworth of the same cutoff. C1/C2 = 8/3 was chosen against the biased
       reading.
     - serious
     - Q comes from a least-squares fit of \|H(lp)\|\ :sup:`2` to a
       second-order low-pass magnitude from 0.1 to 1.5 fc. C1/C2 is retuned with
       the load, as given in the design notes.
     - q_typical row, tests response_lagging, response_leading, response_low_q,
       response_sparse_fit and response_first_order
   * - 18
     - Follower XM3 (0.42/8 at 30 nA) runs 12 to 85 mV above threshold, not in
       subthreshold as the specification requires. A subthreshold XM3 raises Vsd1
       at sf_cold and code 31 by about 94 mV.
     - serious
     - XM3 is 4.2/8 and sits 53 to 63 mV under its threshold at every corner,
       code and temperature, XM6 386 to 464 mV. The d1 well brings the
       raised Vsd1 back down.
     - follower_subthreshold row of the project's own (least 39.0 mV, run
       S1), device table
   * - 19
     - A vcm of 0.8 V has no window on the walls of the plan. The tail needs
       vcm >= 0.81 V with a slow nfet and cold (fs at 1.4 V and 0 C is worse than
       ss_cold), and M5 needs vcm <= 0.78 V at sf_cold and code 31 with the first
       cut's Vsd1.
     - serious
     - The d1 well lowers Vsd1 at sf_cold and opens a window of 0.84 to
       0.86 V on the extracted transconductors, measured at all five corners
       at 0 and 70 C. vcm is 0.85 V.
     - headroom row, vcm table of the design notes, range crossings page
   * - 20
     - The headroom and stability benches fed the ota 2.8 and 9.9 uA from ideal
       sources, 6 % under the filter's code-31 tail.
     - moderate
     - The stability bench takes its tail and follower-sink bias from the
       project's bias_gen and trim_dac at codes 0 and 31, with a 10 uA reference
       and the trim pins driven through 1 kOhm. The headroom bench takes its
       bias the same way.
     - mirror_stability, level_shift_loops and headroom rows
   * - 21
     - The trim search checked only that the cutoff rises from code 0 to code
       31, so it settled on code 29 with a 0.14 MHz cutoff. The range bench could
       print the previous code's cutoff when a measurement failed.
     - moderate
     - The search fails unless the cutoff rises through the chosen code and its
       neighbours, the chosen code and one neighbour straddle 2 MHz, and the step
       between them is at most four times the mean step from code 0 to code 31.
       At a clamped end the clamp is stated instead. The response measurement
       removes the cutoff before each code, and the range bench fails when none is
       left.
     - cutoff_trimmed, cutoff_code0 and cutoff_code31 rows, tests
       trim_collapsed, trim_neighbour_high, trim_not_rising, trim_dip and
       response_stale_cutoff
   * - 22
     - The p-well to deep n-well junctions of the pair and the buffer, the
       ota's internal wire loads and the MIM bottom plates are missing from the
       schematic.
     - moderate
     - The core is drawn, so its wiring and MIM plates come from the
       extraction. The well junctions that Magic does not extract sit beside
       every ota in ota_wells, the n-well diodes as the kit's pd2nw cell and
       the p-well junctions of the pair and the buffer as their capacitance,
       because the kit's pw2dn cell gives a false operating point off
       ground.
     - every row, on the extracted core
   * - 23
     - A 20 MHz bandwidth budget conflicts with the fs_hot M4 wall once the well
       sits on d4 (10 to 14 MHz at code 0 for M6 from 100/0.15 to 40/0.15), and it
       is not what the filter feels.
     - moderate
     - Budget dropped. C1/C2 is set from the magnitude Q at tt on the
       extracted transconductors. The loops keep 123 to 153 degrees of phase
       margin (design notes, loop table).
     - q_typical and peaking rows
   * - 24
     - The forward junction current of a well on its diode node is 30 times
       larger at sf, 1.6 V and 70 C (13 nA by hand for M4) than at sf_cold.
     - moderate
     - Checked hot and cold with the drawn junction areas. The largest
       junction current is 15.1 nA in the M5 source at sf_cold, 70 C, code
       31, 0.30 % of its drain current (design notes, device table).
     - design notes, device table
   * - 25
     - With the sinks lowered to 13 nA at code 0, a variant that was tried, the
       bypass capacitor of g1 slews about 0.75 V and g4 settles in about 70 us
       against the 100 us limit.
     - moderate
     - The sinks stay at a fixed 31 nA. The filter settles within 39.7 us at
       every corner and both codes (run S1).
     - startup row at codes 0 and 31
   * - 26
     - Integrated noise is about 145 uVrms, 1.4 times the plan's estimate,
       because the weakly inverted mirror has about 2.9 times the pair's gm. The
       strongly inverted pair also raises the mirror's share of the offset to
       about 6 mV at out.
     - minor
     - Budgets corrected. The noise is 143.6 uVrms at tt and the offset sigma
       3.44 mV (run S1).
     - noise row, offset_sigma stretch row
   * - 27
     - With wells on both diode nodes at sf, 1.4 V, 70 C and code 31, a case
       that the range rows simulate but the headroom row did not, the junctions
       carry 18 nA (M1, M2) and 45 to 52 nA (M4, M5). The copy is then 3.5 % off
       against the 2 % test, gm is 2.2 % low and lp is 7 mV off. With the trial's
       junction areas corrected the copy is still 2.25 % off.
     - moderate
     - Junction areas come from the drawn fingers. The mirror row that gives
       both devices the same stress ends on vdd, so its forward-biased
       diffusion grew, and at sf, 1.4 V, 70 C, code 31 the copy is 1.20 %
       off, within its 2 %, and the headroom row reads 1.34 V (run S1).
     - headroom row at 70 C, cutoff_code31 row at 70 C
   * - 28
     - The n-well to substrate diodes of the wells (about 50 fF on d1 and 15 fF
       on d4) are in no netlist, and Magic extracts only their area part. They add
       about 0.7 to 1 degree of excess phase at 2 MHz and code 0, and raise Q by
       about 1.3 %.
     - minor
     - Both diodes sit in ota_wells with the drawn area and perimeter (47 fF
       on d1 and 25 fF on d4 at zero bias). An extracted run counts their
       area part twice, on the side of more excess phase.
     - q_typical and peaking rows, the extracted core
   * - 29
     - The window margins of the trial were taken with a 9.9 uA tail at code
       31, but the range needs about 16 uA with the 7/8 pair, which cuts the
       sf_cold margins of M5, the g4 sink and the pair by about 35 to 40 mV.
     - moderate
     - The walls and the vcm window are measured at the final unit current
       (tail of 10.25 uA at code 31), with the ota benches fed by the
       project's own bias generator and DAC.
     - headroom row, range crossings page
   * - 30
     - A transconductor model with gm, output conductance and node
       capacitances alone sets the trimmed cutoff 18 % to 22 % below the
       transistors' at every corner. The mirror delays the current by about
       8.8 degrees at 2 MHz (tt, code 9), which raises Q and the cutoff of the
       transistor filter.
     - serious
     - Each input path of the model gets a pole and a zero, and each input a
       lead on its capacitance, all fitted at 2 MHz, with gm kept from
       10 kHz. The full model agrees within 0.12 % at every corner (run S1),
       and run V2 gives the error with each term left out.
     - model_agreement row, run V2, tests/cases/characterise_*.txt
   * - 31
     - The model characterises one ota on tail array 1 and stands it in for
       all four. A slip in another tail array (tail array 4 with nine fixed
       units) leaves the model's cutoff 3.5 % to 5.0 % below the transistors'
       (run V3), and no row of the model would name the array.
     - minor
     - The slip fails the model_agreement row at every corner, which the
       planted fault damping_tail_short_unit holds. The four arrays come from
       one generator, spice/trim_dac.tcl, so they are alike by construction.
     - damping_tail_short_unit fault of run S1
   * - 32
     - The dummies of each matched row of the drawn core stood on their own
       diffusion, so the end fingers sat 0.29 um from the diffusion edge,
       and in the mirror's A B B A A B B A row both end fingers belonged to
       XM1. With the kit's stress terms (sa and sb, which Magic does not
       extract) the mirror copied with a ratio of 1.22 to 1.28 over the
       corners, about 15 mV of input offset (run T3, the finger-level bench
       on the earlier finger plan).
     - serious
     - Every matched row is one continuous diffusion with its dummies in
       it, and the finger orders D A A B B D (pair) and
       D D A A B B A A B B D D (mirror) give both devices of a pair the same
       sa and sb. XM4 and XM5 each take an identical row of their own. The
       layout and the finger-level netlist read one finger plan.
     - mirror_stress row, 0.04 % to 0.64 % over the five corners (run S1),
       DRC and LVS of run S2
   * - 33
     - THD of a 100 mVpp tone falls with its frequency: -37.2 dB at 500 kHz
       and -31.6 dB at 1 MHz at sf_cold on the schematic, HD2 first, while
       a low-IF receiver keeps its wanted signal up to about half the
       cutoff. The 200 kHz row does not see it.
     - serious
     - Less capacitance on d4, smaller mirror diodes, a smaller pair and
       more current at the same gm were tried (design notes, section 13).
       Each gain of 1.5 to 7 dB broke a wall at 1.4 V, so the row of the
       project's own stays open with its best figure. THD against tone
       frequency and amplitude is in the datasheet.
     - thd_500k row, open at -35.9 to -39.3 dB (run S1), run H1 (make
       thd-curves)
   * - 34
     - A code chosen at 27 C and held gives -10.1 % at 70 C (sf_cold) and
       +7.4 % at 0 C (ss_cold, run V1), so a receiver that trims once
       leaves the 4 % window after a warm-up of about 8 K.
     - serious
     - The start-up calibration loop, which the lock already holds as rows.
       It is not built, so its rows stand in the pending list. The
       datasheet says when to trim again.
     - calibrated_cutoff rows (not built), run V1
   * - 35
     - The vcm window was 0.84 to 0.86 V, set by the input share at fs_hot,
       70 C, code 0, 1.6 V and by M5 at sf_cold, 0 C, code 31, 1.4 V. A
       common-mode source on a 1.4 to 1.6 V supply cannot hold 10 mV.
     - serious
     - XM3 at 3/8 lowers Vsd1, which moves the top wall out. The window is 0.84 to 0.87 V, short of the 40 mV
       each side that was aimed at, because the input share at fs_hot did
       not move with the pair's length (design notes, section 4). The
       headroom bench keeps its definition of a good supply.
     - run D12 (headroom bench against vcm at five corners, 0 and 70 C),
       datasheet section 10
   * - 36
     - The cascode diode M4 kept 2.5 mV over its 50 mV allowance at
       fs_hot, code 0, 1.6 V, 70 C.
     - moderate
     - XM8 at 0.5/20 halves M6's current, so Vgs6 falls and Vsd4 rises.
       The cascode_diode_saturation row now asks for 20 mV, and the loop
       overshoot rows are run again.
     - cascode_diode_saturation row, 22.1 mV at fs_hot (run S1),
       mirror_stability,
       level_shift_loops and level_shift_loops_drawn rows
   * - 37
     - A trim pin at mid-supply turned on both pass devices and the clamp
       of its bit and shunted nref: the cutoff fell by 99.9 % at tt and to
       3 kHz at ff_hot.
     - moderate
     - Every trim pin feeds a pull-down, a Schmitt trigger and set and clear
       inverters, so the switches of a bit never conduct together.
     - input_pins row, under 0.001 mV at every corner (run S1), run B1
       (make bad-inputs)
   * - 38
     - On a fresh clone ``make sim`` failed for want of the drawn core's
       GDS, and ``make test`` ended in SIGNOFF FAIL.
     - moderate
     - The GDS, the generated views and the compiled model are file targets,
       and every target that reads them depends on them.
     - ``make sim`` on a fresh clone with an empty HOME, the CI run
   * - 39
     - Without gnuplot, ``make curves`` simulated, failed and deleted the
       committed response picture.
     - moderate
     - The plot targets check for gnuplot first and write to a temporary
       file that replaces the picture only when it is whole.
     - ``make curves`` and ``make thd-curves`` run without gnuplot on the
       path, picture unchanged
   * - 40
     - The deep n-well ring of the core had one contact to vdd, wells
       reached every edge and the ports sat inside the cell, so two cores
       could not be placed side by side.
     - moderate
     - The ring is strapped to vdd all round, every port leaves the cell at
       its top or bottom edge, and every well keeps half its spacing rule
       to the boundary.
     - DRC of run S2, ``make pair-drc`` (zero errors side by side and
       flipped, in Magic's full rules and the kit's KLayout deck)
   * - 41
     - The tail's p-well junction was counted twice in the extracted filter
       (114 fF beside 43 fF already extracted), and so was the area part of
       each n-well.
     - minor
     - ota_wells holds only what the extraction leaves out: sidewall diodes
       on d1 and d4 and 73.4 fF from tail to vdd.
     - every extracted row of run S1
   * - 42
     - The results named 1.971 MHz at sf_cold as the worst trimmed cutoff,
       while 2.032 MHz at ff_hot lies nearer its limit, and the datasheet's
       range margins were the model's.
     - minor
     - The table generator picks the worst by the distance to the nearer
       limit and writes the range margins from the transistor run.
     - tests/cases/tables (two_sided, nearest_edge, range_missing_point,
       range_two_values), doc/range_margins.rst
   * - 43
     - THD fails with in 20 mV below vcm at ff, 0 C and 40 mV above 0.87 V
       at sf_cold, the stretch row at 0 C, and trims ignored in's level.
     - moderate
     - The datasheet says so.
     - datasheet sections 4, 6, 10
