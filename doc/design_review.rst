.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings on the Duntra plan
.. ----------------------------------------------------------------------------

=====================
Duntra design review
=====================

1. Findings
===========

The findings below were made on the plan before design work, by reading it
against the requirements, the kit's models and the reference article. Each is a
concrete failing case worked by hand, with its severity, the fix that the
project took, and the row, bench or test that covers it. Nothing was simulated
when the findings were made. Where a case has since been simulated, the
outcome is given in the design notes.

Findings 1 to 10 come from the first reading of the plan and findings 11 and
12 from a second reading. They are listed in the following table.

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
     - headroom row at sf_cold and fs_hot for codes 0 and 31. The run at the
       crossings of the ranges is not built yet and is listed as open.
   * - 3
     - With tt trimmed at mid-range, code 31 at ss, 70 C with high capacitance
       reaches only 1.91 to 2.01 MHz against the 2.2 MHz that the code-31 row
       asks for. Code 0 at ff, 0 C has margin.
     - serious
     - K = 12 fixed units and Iu = 0.25 uA, chosen from the cutoff measured
       against code at tt, 0 C and 70 C. tt trims at code 11, and code 31 at
       ss_cold, 70 C reaches 2.33 MHz (run S1 of the design notes,
       schematic).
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
     - headroom row, the planted follower-bulk fault, the vdd_min tests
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
     - The mirror pfets are 32 um2 each (32/1), which holds the copy error to
       about 2.2 % sigma (earlier session, schematic). The offset sigma is 4.78 mV over 30 samples (run S1 of
       the design notes, schematic).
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
     - headroom row, which now fails at fs_hot on the M1 and M4 margins, and
       the project's own row pfet_saturation, which judges the least pfet
       margin on its own and is open at fs_hot and sf_cold
   * - 12
     - The wall table left out the saturation of the cascode diode M4, which
       needs Vsg4 - Vgs6 >= Vdsat4. With M6 sized like M3, Vsd4 is about
       0.2 V below Vsd1, so M4 is in triode at fs_hot wherever M1 is barely
       saturated. Raising Vsd1 to save M4 pushes the sf_cold stack above
       1.4 V.
     - serious
     - The M4 margin is a wall of its own in the headroom bench. M6 is sized
       apart from M3 (40/0.15 against 0.42/8), which lowers Vgs6 by about
       0.3 V and lifts Vsd4 above Vsd1 at every corner (run S4 of the design
       notes, schematic).
     - headroom row, the project's own row cascode_diode_saturation, the
       device table in the design notes. The wall still fails at fs_hot,
       code 0, 1.6 V by 12 mV (run S1, schematic) and is listed as open.
