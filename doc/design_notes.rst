.. ----------------------------------------------------------------------------
.. design_notes.rst  Measured tables and design failures of Duntra
.. ----------------------------------------------------------------------------

=====================
Duntra design notes
=====================

1. Design
=========

Each transconductor is a 7/8 nfet_01v8_lvt pair loaded by a level-shifted
cascode pfet mirror. The diode pair M1 and M2 sits in one n-well tied to its
diode node d1, and the cascode pair M4 and M5 in one n-well tied to d4. Each
well forward-biases the sources of its pair by that stage's Vsd, so the pfet
threshold falls where Vsd is largest (slow pfet, cold) and the spread of the
stack between the skewed corners is compressed. The copies M2 and M5 share
the wells of their diodes, so the copy keeps the diodes' body bias. The
followers XM3 and XM6 stay in subthreshold at every corner with their bulks
on vss, and their sinks take a fixed 31 nA from the bias generator's
divider.

The core of the transconductor (pair, mirror, followers, sinks and bypass
capacitors) is drawn, and every filter row is judged with the four
transconductors extracted from that layout. The bias generator, the trim DAC
and the buffer are simulated from their schematics.

The values that set the filter are listed below. Device sizes are given in
the netlists.

=============================  ===================  ==============================
Quantity                       Value                Set by
=============================  ===================  ==============================
C1 (node int)                  3.67 pF, 28 units    magnitude Q at tt, section 6
C2 (node lp)                   1.18 pF, 9 units     cutoff range, section 3
MIM unit                       7.95 x 7.95 um       0.131 pF
Unit current Iu                0.25 uA              iref / 40 reference units
Fixed units K                  10                   range margins, section 3
Tail current, code 0 / 31      2.5 / 10.25 uA       Iu (K + code)
Follower sink current          31 nA                divider, 1/31 of 1.0 uA
vcm                            0.85 V               window of section 4
Output buffer sink             14 uA                56 units
=============================  ===================  ==============================

The drawn finger plan below, kept in ``layout/finger_plan.tcl``, sets the
order of the fingers and the junction areas of every device. Each matched
pair mirrors about the centre of its row with its two devices exchanged, so
both devices have the same distances from their gates to the diffusion
edges (BSIM4 sa and sb, which Magic does not extract). Dummies stand in the
row's own diffusion, with their stripes on the net of the row's end stripe
and their gates on the well. XM4 and XM5 share no net, so each has a row of
its own and the two rows are drawn alike. In the table, A is the first
device of a pair, B the second and D a dummy.

=========  ===============  ===========  ===  ============================================
Device     Model            W/L (um)     nf   Order and stripes
=========  ===============  ===========  ===  ============================================
XM9, XM10  nfet_01v8_lvt    7/8          2    D A A B B D, tail at the row ends
XM1, XM2   pfet_01v8        32/1         4    D D A A B B A A B B D D, vdd at the row ends
XD1        pfet_01v8        32/1         4    the mirror's dummies, gates on d1
XM4        pfet_01v8        8/0.18       2    A A, a row of its own, d4 at the ends
XM5        pfet_01v8        8/0.18       2    B B, a row of its own, out at the ends
XM3        nfet_01v8        3/8          1
XM6        nfet_01v8        100/0.15     10   vdd on the even stripes
XM7        nfet_01v8        0.5/8        1
XM8        nfet_01v8        0.5/20       1
=========  ===============  ===========  ===  ============================================

With four fingers a device, a mirror row that treats XM1 and XM2 alike must
end on the shared source, so vdd holds 20.9 um^2 of diffusion in the d1
well against 9.3 um^2 in the previous row order, all of it forward-biased
by Vsd1. The drains take 4.64 um^2 each, and each pair drain and each
cascode source a single inner stripe. ``benches/ota_fingers.sp`` lists every
drawn finger with its sa, sb and stripe shares for the mirror_stress row.

1.1 Junctions beside the transconductor
---------------------------------------

Magic extracts the area part of each well as a fixed capacitance of
120 aF/um^2. The rest of each junction sits in ``spice/ota_wells.sp``, one
instance beside every ota, and the ota has d1 and d4 as ports for that
reason. Areas and perimeters are those of the drawn wells (``make wells``).
The n-well diodes use the kit's parasitic pd2nw cell, whose parameters are
those of the n-well to substrate junction, with the perimeter only. The
kit's diode cells carry a series resistance of 900e-12 ohm divided by the
area in um^2, so the diodes take a token area of 0.001 um^2, since ngspice
leaves a junction of zero area open. The same resistance gives a false
operating point with the anode on a signal node (section 15), so the p-well
to deep n-well junctions are held as their capacitance at the reverse bias
of normal operation.

The junctions and the part of each that the extraction holds are given in
the following table.

===============================  ===========  ====================  ===============  ==================================
Element                          Nodes        Geometry              Extracted        Beside the ota
===============================  ===========  ====================  ===============  ==================================
d1 well to substrate (XDW1)      vss to d1    174.8 um^2, 54.7 um   20.97 fF         sidewall diode, 31.8 fF at 0 V
d4 well to substrate (XDW4)      vss to d4    29.3 um^2, 21.8 um    3.51 fF          sidewall diode, 12.7 fF at 0 V
Pair p-well to deep n-well       tail to vdd  299.9 um^2, 114.9 um  35.99 fF         73.4 fF, fixed
Buffer p-well to deep n-well     out to vdd   64 um^2, 32 um        not drawn        27 fF, fixed (1.05 V), out_buffer
===============================  ===========  ====================  ===============  ==================================

The extracted column is read from the well nodes of
``signoff extract signoff/ota.toml ota``. The other capacitances are hand
values from the kit's junction parameters at tt. The pair's junction is
109.4 fF at 1.3 V in all. Magic's 120 aF/um^2 is more than the kit's n-well
area junction at any bias (90 aF/um^2 at 0 V and 54 aF/um^2 at 1.1 V), so at
their bias an extracted run carries about 11 fF more on d1 and 2 fF more on
d4 than the kit's junctions, without their voltage dependence. A schematic run
(``--schematic``) holds none of the extracted parts, so it lacks 21.0 fF on
d1, 3.5 fF on d4 and 36.0 fF from tail to vdd, besides all wiring.

The extraction overstates some junctions. Where a dummy's source and drain
share a net, Magic's netlist puts that net's whole diffusion on one of the
dummy's terminals and still gives every other device on the net its own
share, so the extracted junction areas run 1.5 to 1.7 times the drawn ones
(35.96 um^2 of vdd diffusion in the d1 well against 20.88 um^2 drawn). The
error adds capacitance and leakage, so the extracted rows err on the safe
side.

2. Runs
=======

The runs behind the figures of these notes are named in the following
table. All were made on 2026-12-25 with the circuit as committed, except
the R runs of section 5.5, which were made on the schematic before the core
was drawn, runs D6 and D8, which were made on the core before XM3 went to
3/8, XM8 to 0.5/20 and its rows were redrawn, and the T runs, which were
made on edited copies as sections 8.1 and 13 say. Runs S1 and B1 were made
again on 2026-12-26 on the same circuit, with every figure unchanged.
"Extracted" means the four transconductors extracted from the layout with
their well junctions beside them, and the other blocks from their
schematics.

=====  ===================================================================================  ==========================
Run    Command                                                                              Netlist
=====  ===================================================================================  ==========================
S1     ``signoff run signoff/duntra.toml``                                                  extracted
S2     ``signoff run signoff/ota.toml``                                                     drawn core alone
D1     ``signoff sim signoff/duntra.toml code_sweep --corner tt --at temp=0,27,70``         extracted
D2     ``signoff sim signoff/duntra.toml device_table --corner C --at temp=0,70``           schematic (``--schematic``)
       for each of the five corners
D3     ``make loop-margins``                                                                extracted
D5     ``signoff sim signoff/duntra.toml thd --corner tt,sf_cold,fs_hot --samples 0``       extracted
       ``--at vcm_level=0.80,0.85,0.90``
D6     ``signoff sim signoff/duntra.toml ac --corner tt --samples 0`` and ``range``         extracted
       ``--corner ss_cold`` with C1 of 27, 28 and 29 units
D7     ``signoff sim benches/design.toml replica_check --corner C --schematic``             schematic
       for tt, fs_hot and sf_cold
D8     ``signoff sim signoff/duntra.toml headroom --corner C --at temp=0,70``, with and     both
       without ``--schematic``, for each corner
D9     ``make crossings``                                                                   extracted
D10    ``signoff sim signoff/duntra.toml ac --corner C --samples 0 --schematic``            schematic
       for tt and sf_cold
D11    ``signoff sim signoff/duntra.toml headroom --corner fs_hot --samples 0``             extracted
       ``--at temp=0,70`` on a copy with ``tests/faults/sink_divider_one_unit.patch``
       applied, and on a clean copy
P1     ``make curves``                                                                      extracted
V1     ``make sweep``                                                                       model, parameters from
                                                                                            the extracted ota
V2     ``signoff sim benches/design.toml model_terms --corner C`` for each corner           extracted and model
V3     ``signoff sim signoff/duntra.toml model --corner C`` for each corner on a copy       extracted and model
       with ``tests/faults/damping_tail_short_unit.patch`` applied
L1     ``signoff sim benches/design.toml pin_levels --corner C`` for each corner            extracted
B1     ``make bad-inputs``                                                                  extracted
D12    ``signoff sim signoff/duntra.toml headroom --corner C --samples 0``                  extracted
       ``--at vcm=0.80,...,0.90 --at temp=0,70`` for each corner
D13    ``signoff sim signoff/duntra.toml thd --corner C --samples 0``                       extracted
       ``--at in_offset=-0.04,...,0.04`` for each corner
H1     ``make thd-curves``                                                                  extracted
I1     ``signoff sim benches/design.toml input_levels --corner C --samples 0``              schematic
       for each corner
I2     ``signoff sim signoff/duntra.toml input_pins --corner C --samples 0``                schematic (bias_gen and
       for each corner                                                                      trim_dac)
L2     ``make pair-drc``                                                                    drawn core, two copies
T1     ``signoff sim signoff/duntra.toml thd_500k`` (or ``headroom``, ``stability``)        schematic, edited copies
       ``--corner C --samples 0 --schematic`` on copies of the netlists edited as
       section 13 lists
T2     ``signoff sim signoff/duntra.toml headroom --corner fs_hot --samples 0``             schematic
       ``--schematic --at temp=70 --at vcm=0.78,...,0.84``, as committed and with an
       8.75/10 pair, and an operating point of its deck at code 0, 1.6 V, vcm 0.82 V
T3     ``signoff sim signoff/duntra.toml mirror_stress --corner C --samples 0`` on a        finger-level schematic
       copy whose finger plan is the earlier A B B A A B B A drawing
=====  ===================================================================================  ==========================

3. Trim range
=============

3.1 Cutoff against code
-----------------------

The cutoff at tt against code is given in the following table (run D1). The
trim search of the ac bench picks code 9 at tt, 27 C.

======  ========  =========  =========  ======  ========  =========  =========
Code    0 C, MHz  27 C, MHz  70 C, MHz  Code    0 C, MHz  27 C, MHz  70 C, MHz
======  ========  =========  =========  ======  ========  =========  =========
0       1.427     1.347      1.241      16      2.515     2.354      2.146
1       1.518     1.432      1.319      17      2.565     2.402      2.189
2       1.604     1.513      1.392      18      2.616     2.447      2.229
3       1.686     1.589      1.461      19      2.665     2.492      2.269
4       1.765     1.662      1.527      20      2.713     2.536      2.308
5       1.840     1.732      1.591      21      2.760     2.579      2.345
6       1.913     1.798      1.651      22      2.805     2.622      2.383
7       1.982     1.862      1.708      23      2.851     2.663      2.419
8       2.048     1.925      1.764      24      2.896     2.703      2.454
9       2.113     1.985      1.819      25      2.938     2.744      2.489
10      2.176     2.042      1.869      26      2.981     2.782      2.524
11      2.236     2.098      1.920      27      3.024     2.820      2.557
12      2.296     2.152      1.967      28      3.064     2.859      2.590
13      2.352     2.205      2.014      29      3.105     2.896      2.623
14      2.408     2.256      2.060      30      3.146     2.932      2.655
15      2.461     2.306      2.104      31      3.185     2.968      2.686
======  ========  =========  =========  ======  ========  =========  =========

At 27 C the step is 6.3 % at code 0, 3.1 % at code 8 and 1.2 % at code 30.
The cutoff rises about as the tail current to the power 0.56, because the
pair is in moderate inversion at code 0 (Vdsat 0.10 V) and in strong
inversion at code 31 (Vdsat 0.17 V at tt, run D2).

3.2 Choice of K, Iu and the capacitor level
--------------------------------------------

K = 10 gives a code-31 to code-0 ratio of about 2.2 at every corner. Iu and
the capacitor level were then set so that code 0 at ff_hot, 0 C and code 31
at ss_cold, 70 C keep about the same margin. The range rows at every corner
are given below (run S1).

=========  ================  =================  =================  =================
Corner     Code 0, 0 C       Code 0, 70 C       Code 31, 0 C       Code 31, 70 C
=========  ================  =================  =================  =================
tt         1.427 MHz         1.241 MHz          3.185 MHz          2.686 MHz
ss_cold    1.216 MHz         1.058 MHz          2.716 MHz          2.293 MHz
ff_hot     1.688 MHz         1.468 MHz          3.760 MHz          3.173 MHz
sf_cold    1.415 MHz         1.227 MHz          3.118 MHz          2.633 MHz
fs_hot     1.431 MHz         1.240 MHz          3.192 MHz          2.693 MHz
=========  ================  =================  =================  =================

Code 0 stays 6.2 % under the 1.8 MHz limit at ff_hot, 0 C, and code 31
stays 4.2 % over the 2.2 MHz limit at ss_cold, 70 C. An Iu of 0.333 uA was
tried first (section 5.5) and left the tail DAC out of saturation at code
31, so Iu went back to 0.25 uA and the capacitors were made smaller to keep
the range.

3.3 Trimmed response
--------------------

The trimmed response at every corner is given below (run S1). The q column
is the least-squares fit of the lp magnitude over 0.1 to 1.5 fc, which the
q_typical row judges at tt only.

=========  ====  =========  ========  ==========  ===========  =====
Corner     Code  fc (MHz)   Gain      Peaking     At 8 MHz     q
=========  ====  =========  ========  ==========  ===========  =====
tt         9     1.985      -0.29 dB  0.0006 dB   26.9 dB      0.715
ss_cold    13    2.007      -0.29 dB  0.0015 dB   25.4 dB      0.692
ff_hot     7     2.020      -0.30 dB  0.0093 dB   27.9 dB      0.744
sf_cold    8     2.029      -0.31 dB  0.0002 dB   26.7 dB      0.718
fs_hot     13    2.017      -0.30 dB  0.0008 dB   26.1 dB      0.710
=========  ====  =========  ========  ==========  ===========  =====

Over the 10 mismatch samples at tt the passband gain stays within -0.45 to
-0.21 dB and THD within -47.3 to -44.4 dB, and the output offset sigma over
30 samples is 3.44 mV (run S1). THD at the trimmed code is -46.4, -47.4,
-46.6, -45.4 and -49.5 dB at tt, ss_cold, ff_hot, sf_cold and fs_hot (run
S1), so of the five corners the -46 dB stretch row is missed at sf_cold
only. THD is worse at 0 C on ff, tt and fs transistors than at the five
corners, and the stretch row is missed there as well (Duntra design review,
finding 43). At tt the output noise is 143.6 uVrms and the supply current
44.8 uA at code 9. The filter settles within 39.7 us of the supply ramp at
every corner, the slowest node being at ss_cold (run S1).

4. Common-mode level
====================

vcm is 0.85 V. Its window is set by two walls that the headroom bench holds
at their own corners. At fs_hot, 70 C, code 0 and 1.6 V the diode-side
drain d4 sits about 0.35 V above the held output, and the pair's output
conductance then moves the input share of the tail toward the 2 % limit. At
sf_cold, 0 C, code 31 and 1.4 V the output cascode M5 runs out of drain
voltage as vcm rises. The lowest good supply of the headroom bench against
vcm is given below (run D12, ``signoff sim signoff/duntra.toml headroom
--corner C --samples 0 --at vcm=0.80,...,0.90 --at temp=0,70`` at the five
corners, extracted). Every entry is the worse of 0 and 70 C, and the
headroom row asks for at most 1.4 V. A value of 1.61 V means that no supply
up to 1.6 V is good. At sf_cold, 70 C and vcm of 0.88 V and above the
replica check of the bench fails, so those entries have no value (shown as
a dash).

=========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Corner     0.80  0.81  0.82  0.83  0.84  0.85  0.86  0.87  0.88  0.89  0.90
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
tt         1.29  1.30  1.31  1.32  1.33  1.34  1.35  1.35  1.36  1.37  1.38
ss_cold    1.29  1.30  1.31  1.32  1.33  1.34  1.35  1.35  1.36  1.37  1.38
ff_hot     1.29  1.30  1.31  1.32  1.33  1.34  1.35  1.35  1.36  1.37  1.38
sf_cold    1.34  1.35  1.35  1.36  1.37  1.38  1.39  1.40  -     -     -
fs_hot     1.61  1.61  1.61  1.61  1.28  1.29  1.30  1.31  1.32  1.33  1.34
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

The window is 0.84 to 0.87 V, against 0.84 to 0.86 V before XM3 went to 3/8
and XM8 to 0.5/20. At 0 C the sf_cold entry at 0.88 V is 1.41 V (M5 short
by 2 mV), so the top of the window is 0.87 V. Since the bench sweeps the
supply itself, the fs_hot entries at 0 C and the sf_cold entries at 70 C
also cover the process crossings fs, 1.4 V, 0 C and sf, 1.6 V, 70 C, and no
passive sits in the bench's DC path, so the five corners hold every
crossing of the specified ranges.

The top of the window moved with Vsd1, which XM3 sets. The bottom is the
pair's own output conductance. At fs_hot, 70 C, code 0, 1.6 V and vcm of
0.82 V, XM9 carries 1.259 uA and XM10 1.209 uA, and the 50 nA between them
is its gds of 98 nS times the 0.505 V between d4 and out (run T2, an
operating point of the headroom deck on the schematic). The stack drops only
0.27 V there, so d4 sits high. The gds did not fall with the pair's length:
an 8.75/10 pair (run T2, the same deck with the pair edited) still failed
the share at 0.82 V, as the output conductance of the kit's halo-implanted
lvt device comes mostly from the drain's pull on its threshold rather than
from its length. The input share at code 0 and 1.6 V falls only when the pair
runs at a lower gm/Id (1.4 % with a 5/8 pair and Iu 1.4 times, attempt 3c
of section 13), which the tail DAC cannot carry at code 31. The window of
about 15 mV each side of 0.855 V is therefore what the core holds, short of
the 40 mV each side that a receiver's common-mode source would like.

The filter's own rows are far less sensitive to vcm. On the schematic
before the core was drawn (run R14, ``signoff sim signoff/duntra.toml ac
--corner C --samples 0 --at vcm_level=0.75,...,0.95``), the trim search settled
at every corner from 0.75 to 0.95 V with a cutoff of 1.964 to 2.034 MHz and
a passband gain of -0.29 to -0.41 dB. THD against vcm on the extracted
transconductors is given below (run D5, ``signoff sim signoff/duntra.toml
thd --corner tt,sf_cold,fs_hot --samples 0 --at vcm_level=0.80,0.85,0.90``).
It moves by less than 1 dB over the levels measured, except at sf_cold and
0.90 V, where M5 leaves saturation on the signal's peaks.

=========  =========  =========  =========
Corner     0.80 V     0.85 V     0.90 V
=========  =========  =========  =========
tt         -46.2 dB   -46.4 dB   -46.5 dB
sf_cold    -45.2 dB   -45.4 dB   -43.3 dB
fs_hot     -48.8 dB   -49.5 dB   -49.8 dB
=========  =========  =========  =========

The DC level of in against vcm matters far more, because the filter passes
DC, so int and lp follow in while the pairs of gm2 and gm4 see the
difference. THD of the 200 kHz tone against that difference is given below
(run D13, ``signoff sim signoff/duntra.toml thd --corner C --samples 0
--at in_offset=-0.04,...,0.04`` at the five corners, extracted). Each
corner ran at its own supply and temperature with vcm at 0.85 V only, and
there the thd row holds from 20 mV below to 40 mV above vcm, with sf_cold
within 0.2 dB of the limit at both ends. Across the vcm window and the
supply and temperature ranges the thd row holds with the DC level of in at
vcm. It fails with that level 20 mV below vcm at 0 C on ff transistors, at
1.4 and at 1.6 V, and 40 mV above a vcm of 0.87 V at sf_cold, where M5 of
gm1 leaves saturation on the signal's peaks (Duntra design review, finding
43).

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Corner     -40 mV  -30 mV  -20 mV  -10 mV  0       +10 mV  +20 mV  +30 mV  +40 mV
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt         -39.0   -40.7   -42.0   -44.3   -46.4   -49.8   -52.6   -51.3   -47.8
ss_cold    -39.6   -40.8   -42.8   -44.6   -47.4   -50.7   -53.2   -51.6   -48.1
ff_hot     -39.6   -40.5   -41.7   -43.9   -46.6   -49.1   -52.1   -51.2   -48.8
sf_cold    -37.5   -38.7   -40.2   -42.7   -45.4   -47.0   -46.2   -43.2   -40.0
fs_hot     -41.9   -43.5   -44.8   -46.9   -49.5   -52.2   -55.4   -56.1   -52.7
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

A static difference unbalances the pairs of gm1 and gm3 one way and those of
gm2 and gm4 the other, and the even-order product of that imbalance adds to
the core's own HD2 on one side and cancels it on the other. At 0 C on ff
transistors the trimmed code is low and the pairs run in weak inversion,
where the imbalance adds most. The cancellation is not used, because it
depends on the corner and on each pair's offset (3.4 mV sigma at out). The
cutoff also moves with the DC level of in, so the trim code is chosen with
in at its operating level.

5. Headroom of the level-shifted load
=====================================

5.1 Walls
---------

The input side of each transconductor drops Vsd1 + Vsd4, where
Vsd1 = Vsg1 - Vgs3 and Vsd4 = Vsg4 - Vgs6. The walls of the stack and where
each binds are listed below, from the headroom bench at 1.4 and 1.6 V,
codes 0 and 31, 0 and 70 C (run S1). Saturation figures are margins,
Vds - Vdsat - 50 mV, and g4 is its level above vss less 80 mV.

=======================================  ==============================  =============
Wall                                     Tightest case                   Worst figure
=======================================  ==============================  =============
M1 and M2 saturated                      fs_hot, 70 C, code 0, 1.6 V     19 mV (M1)
M4 and M5 saturated                      fs_hot, 70 C, code 0, 1.6 V     22 mV (M4)
Output cascode M5 saturated              sf_cold, 0 C, code 31, 1.4 V    27 mV
Pair saturated                           sf_cold, 0 C, code 31, 1.4 V    59 mV
Sink under g4 saturated                  sf_cold, 0 C, code 31, 1.4 V    81 mV
Cascode gate g4 above its sink           sf_cold, 0 C, code 31, 1.4 V    126 mV
Tail DAC saturated                       fs_hot, 0 C, code 31, 1.4 V     68 mV
Input share within 2 %                   fs_hot, 70 C, code 0, 1.6 V     1.93 % high
Copy within 2 %                          sf_cold, 70 C, code 31, 1.4 V   1.20 % off
=======================================  ==============================  =============

Between fs_hot, 70 C and sf_cold, 0 C at code 31 the diode drop Vsd1 moves
from 0.209 to 0.410 V and Vsd4 from 0.232 to 0.475 V (run D2). The copy is
worst hot at sf_cold, because the mirror row ends on vdd and its
forward-biased diffusion in the d1 well is larger than before (section 1).

5.2 Device table
----------------

The operating point of gm3 in the filter at code 31 and each corner's own
supply is given below (run D2, schematic, since an extracted netlist
renumbers its devices). Voltages are in volts and margins in millivolts,
and Vsg and Vsd are magnitudes. The follower columns give Vth - Vgs, which
is positive in subthreshold.

=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========
Corner     Temp  Vsg1   Vsd1   Vsg4   Vsd4   XM3 below   XM6 below   Vgs9   Pair margin  M5 margin
=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========
tt         0     0.972  0.342  0.756  0.382  51          428         0.651  401          236
tt         70    0.872  0.279  0.622  0.327  40          483         0.636  464          279
ss_cold    0     0.979  0.355  0.786  0.400  50          414         0.671  290          128
ss_cold    70    0.880  0.292  0.652  0.347  39          473         0.657  350          172
ff_hot     0     0.964  0.330  0.722  0.371  52          447         0.630  505          343
ff_hot     70    0.864  0.266  0.589  0.309  41          492         0.615  575          385
sf_cold    0     0.988  0.410  0.782  0.475  51          433         0.626  114          82
sf_cold    70    0.889  0.348  0.648  0.419  39          490         0.610  176          126
fs_hot     0     0.954  0.273  0.726  0.287  51          422         0.676  692          391
fs_hot     70    0.854  0.209  0.593  0.232  40          476         0.662  755          434
=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========

The pair and M5 margins here are Vds - Vdsat without the 50 mV. XM3 sits 39
to 52 mV and XM6 408 to 492 mV under its threshold at every corner, code
and temperature of run D2, so both followers are in subthreshold. At tt, M1 and M4
sit within 5 mV of their thresholds at code 31 and further under at code 0.

The junction currents of M1, M2, M4 and M5 ([ibs] and [ibd]) stay small.
The largest is 1.66 nA (M5 source, sf_cold, 70 C, code 31), 0.033 % of its
5.0 uA drain current (run D2). The mirror's dummies XD1, whose stripes on
vdd sit in the d1 well, are not in the table. The copy row of the headroom
bench holds their effect (section 5.1).

5.3 Vertical PNP
----------------

Each forward-biased p+ source also forms a vertical PNP with its n-well as
base and the substrate as collector, which the MOS model does not hold. Its
collector current is estimated by hand from the kit's vertical PNP cells,
whose saturation current scales with emitter perimeter at about
5.3e-19 A/um near 27 C (1.5e-18 A for the 0.68 um cell and 7.1e-18 A for
the 3.4 um cell). The sources of M1 have 33 um of perimeter, so Is is about
1.8e-17 A at 27 C and about 4e-15 A at 70 C (band gap 1.125 eV). With
Vsd1 = 0.36 V at sf_cold, 70 C, code 31 the collector current is about
4e-15 A x exp(0.36 / 0.0296) = 0.8 nA. The sources of M4 have about 17 um
and Vsd4 = 0.40 V, which gives about 1.5 nA. At 1.6 V the stack is about
35 mV taller and both rise by about a factor of 3. Against the 5 uA drain
current this is under 0.2 %, so the PNP is left out of the netlist.

5.4 Headroom bench
------------------

The headroom bench biases one transconductor from the project's own
bias_gen and trim_dac (10 uA reference, trim pins through 1 kOhm) and sweeps
the supply from 1.2 to 1.6 V at codes 0 and 31, with the inputs and output
held at vcm. The extracted ota has no device names to probe, so every
device is read through a replica, a kit device of the same size whose four
terminals are driven by voltage-controlled copies of the ota's node
voltages. The replica sits at the device's bias without loading it.

The kit's corner models shift the threshold by an amount computed from the
instance's whole W, so a replica written with nf = 2 and one extracted
finger differ at every corner but tt (4.1 % in the M4 current at fs_hot,
70 C). The bench therefore carries two replica sets, one as the schematic
writes each device and one of single fingers, compares each set's tail and
output currents with the currents sensed at the ota's tail and output, and
reads the closer set. It stops with an error when the closer set is more
than 1 % off (``benches/measure/replica_choice.ctl``, tested by the
replica_choice cases). Away from tt the extracted runs choose the finger set
and the schematic runs the schematic set. At tt the kit shifts nothing, so
the two sets read alike. On the schematic, where the ota's own devices can
still be probed, the replicas agree with them to within 3e-12 mV and
4e-12 % over Vds, Vdsat, Vgs, Vth and Id of all ten devices at 1.4 and
1.6 V, codes 0 and 31, at tt, fs_hot and sf_cold (run D7).

The figures per corner are given below (run S1, extracted). The margins are
the least over 1.4 to 1.6 V and both codes, at the corner's own
temperature, and vdd_min_v is the worse of 0 and 70 C.

=========  ==========  ==============  ============  ==================  ================
Corner     vdd_min_v   pfet_margin_mv  m4_margin_mv  follower_margin_mv  Stacked rival
=========  ==========  ==============  ============  ==================  ================
tt         1.34        92.5            166.3         46.3                no good supply
ss_cold    1.34        74.8            199.7         50.1                no good supply
ff_hot     1.34        78.1            108.8         39.7                no good supply
sf_cold    1.38        26.6            287.8         50.7                no good supply
fs_hot     1.29        19.5            22.1          39.0                no good supply
=========  ==========  ==============  ============  ==================  ================

The stacked-diode rival, with the same pair and pfet sizes, finds no good
supply up to 1.6 V at any corner. The extracted and schematic figures of
the same bench differ by up to 4 mV away from tt (M4 margin at fs_hot,
70 C, 22.1 mV extracted against 26.2 mV on the schematic), because the per-W
threshold shift of the kit's models tells single fingers from whole devices
(run D8 on the earlier core, and run T1 for the 26.2 mV).

5.5 Sizings tried
-----------------

Every sizing tried on this load is listed below with vdd_min_v at tt,
ss_cold, ff_hot, sf_cold and fs_hot in that order, the worse of 0 and 70 C.
All share the finger plan of section 1 and the 7/8 pair. Sizings 1 to 3
were run on the schematic before the core was drawn, with junction areas
from the planned fingers and C1 = 27 units. Sizing 1 is run R12 (its own
netlist), sizings 2 to 2b are the columns of run R7 at their vcm, and
sizing 3 is run R1, all with ``signoff sim signoff/duntra.toml headroom
--corner C`` and, for R7, ``--at vcm=0.80,...,0.88``. Sizing 4 is the
drawn design.

=====  ==========================================  ========================  ======================================
No.    Sizing                                      vdd_min_v (V)             Outcome
=====  ==========================================  ========================  ======================================
1      Iu 0.333 uA (30 reference units), K 10,     1.32 1.61 1.32 1.36 1.61  tail DAC 10 to 20 mV under saturation
       vcm 0.80                                                              at code 31, 1.4 V (ss_cold, fs_hot)
2      Iu 0.25 uA (40 units), K 10, vcm 0.80       1.30 1.30 1.30 1.34 1.61  share 1.020 at fs_hot, 70 C, code 0,
                                                                             1.6 V
2a     as 2 with vcm 0.83                          1.33 1.33 1.33 1.37 1.61  the same share wall
2b     as 2 with vcm 0.86                          1.35 1.36 1.35 1.40 1.31  met, 8 mV of M5 margin at sf_cold
3      as 2 with vcm 0.85                          1.35 1.35 1.35 1.39 1.30  met at every corner
4      as 3, drawn, extracted, C1 = 28 units       1.35 1.35 1.35 1.39 1.30  met at every corner (earlier core)
5      as 4, XM3 3/8, XM8 0.5/20, redrawn rows     1.34 1.34 1.34 1.38 1.29  met at every corner (run S1)
=====  ==========================================  ========================  ======================================

Sizing 1 also missed the range with the first cut's capacitors (code 31 at
ss_cold, 70 C, 1.933 MHz). The capacitor level and ratio were then trimmed
in steps against ff_hot and ss_cold (range bench) and a magnitude fit at tt
before sizing 3.

6. Pole quality factor
======================

C1/C2 is set from the q figure of the ac bench, a least-squares fit of
``|H(lp)|^2`` to a second-order magnitude over 0.1 to 1.5 times the -3 dB
frequency. The extracted parasitics raise Q by about 4 % over the
schematic (0.715 against 0.684 at tt, and 0.718 against 0.688 at sf_cold,
runs S1 and D10), so the ratio was set on the extracted transconductors.
The trials are given below (run D6).

==========  ==========  ===========  ==========================
C1 units    tt code     q at tt      Code 31, ss_cold, 70 C
==========  ==========  ===========  ==========================
27          8           0.736        not run
28          9           0.716        2.299 MHz
29          11          0.697        2.209 MHz
==========  ==========  ===========  ==========================

28 units keep q_typical 0.026 under its upper limit and the code-31 row
4.5 % over its limit, where 29 units would leave it 0.4 % over. The ratio
sits above the ideal 2 because the transconductors' excess phase and gate
capacitance raise Q.

7. Level-shifter loops
======================

Each follower closes a loop through its diode (d1 to g1 through XM3, d4 to
g4 through XM6). Phase margins by double injection at the pfet gates are
given below, with the low-frequency loop gain and the unity-gain frequency
(run D3, extracted). The probed ota is written at run time from the netlist
that signoff hands over, so it follows any sizing and the extracted
parasitics.

=========  ====  ======================  ======================
Corner     Code  d1-g1 loop              d4-g4 loop
=========  ====  ======================  ======================
tt         0     7.6 dB, 3.6 MHz, 125    5.9 dB, 4.6 MHz, 141
tt         31    7.3 dB, 11.6 MHz, 125   5.6 dB, 15.2 MHz, 144
ss_cold    0     7.3 dB, 3.7 MHz, 125    5.5 dB, 4.5 MHz, 141
ss_cold    31    7.0 dB, 11.8 MHz, 125   5.0 dB, 14.3 MHz, 146
ff_hot     0     7.8 dB, 3.5 MHz, 126    6.3 dB, 4.6 MHz, 140
ff_hot     31    7.5 dB, 11.0 MHz, 126   6.1 dB, 15.5 MHz, 144
sf_cold    0     6.7 dB, 3.4 MHz, 129    4.5 dB, 3.8 MHz, 147
sf_cold    31    6.2 dB, 10.5 MHz, 130   3.9 dB, 10.3 MHz, 153
fs_hot     0     7.9 dB, 3.6 MHz, 125    6.4 dB, 4.5 MHz, 138
fs_hot     31    7.9 dB, 11.5 MHz, 123   6.5 dB, 15.9 MHz, 140
=========  ====  ======================  ======================

Each entry gives the loop gain, the unity-gain frequency and the phase
margin in degrees. The level_shift_loops row steps 0.3 nA with a 10 ns edge
into g1 and into g4 at codes 0 and 31. A step into a follower's source node
first jumps through the bypass capacitor and then settles with no ringing,
so the textbook overshoot (peak over final value) reads over 100 % on a
well-damped loop. The bench therefore reads the swing back past the final
value after the largest excursion, as a share of that excursion, which
equals the usual overshoot on a second-order step. It reads 0 % at every
corner (run S1), and the transconductance peaks by at most 0.016 dB up to
20 MHz.

8. Drawn core
=============

The core is drawn by ``layout/ota.tcl``, a Magic script that calls the
kit's device generators. The pair sits in deep n-well with its p-well ring
on tail, the mirror pair and the cascode pair each in one n-well with a
tap ring on d1 and d4, and every matched row holds its dummies in its own
diffusion (section 1). Ports and the nets d1, g1, d4, g4 and d2 are
labelled on metal, so benches probe them in the extracted netlist. Every
port leaves the cell at its top or bottom edge, the deep n-well ring is
strapped to vdd all round, and every well keeps half its spacing rule to
the boundary, so cores can abut. The drawn core alone gives the figures
below (run S2, and run L2 for the abutment).

====================================  ==============================
Check                                 Result
====================================  ==============================
DRC, KLayout deck and Magic full      zero errors
LVS against ``spice/ota.sp``          match
Area                                  3128 um^2 (68.6 x 45.6 um)
Extracted capacitance, every C        326.6 fF
element of the netlist
Two cores abutted, three ways         zero errors, Magic full rules
                                      and KLayout deck
level_shift_loops_drawn               0 % at every corner
Planted fault bypass_plate_on_d2      fails LVS
====================================  ==============================

The extracted transconductors raise the cutoff at a fixed code by about
2.6 % against the schematic (code 10 at tt, 2.042 against 1.990 MHz, runs
D1 and D10) and Q by about 4.5 % (0.715 against 0.684), so tt trims at code
9 extracted and at code 10 on the schematic. The picture of
the core is ``doc/ota_layout.png``, written by ``make png``.

8.1 Stress in the matched rows
------------------------------

The kit's models carry the BSIM4 stress terms sa and sb, the distances from
a gate to the two diffusion edges, which Magic does not extract. The
mirror_stress row therefore runs a finger-level schematic of the core,
``benches/ota_fingers.sp``, written from the schematic and the finger plan
that the layout also reads, with every drawn finger at its drawn sa, sb
and junction shares. The copy error at codes 0 and 31 is given below, the
worse of the two codes, for the drawing as committed (run S1) and for the
earlier drawing with its dummies on their own diffusion (run T3).

=========  ===============  ================  ==============================
Corner     As drawn (S1)    Earlier drawing   Earlier drawing without the
                                              stress terms
=========  ===============  ================  ==============================
tt         0.06 %           20.4 %            0.05 %
ss_cold    0.04 %           21.9 %            0.05 %
ff_hot     0.22 %           18.8 %            0.20 %
sf_cold    0.07 %           21.8 %            0.08 %
fs_hot     0.64 %           18.2 %            0.53 %
=========  ===============  ================  ==============================

The rest of the copy error, about the same with and without the stress
terms, comes from the forward-biased junctions and the devices' own drain
voltages. The pair's offset from stress is under 0.012 mV as drawn, against
1.02 to 1.04 mV for the earlier A B B A pair (run T3).

9. Range crossings
==================

The shortest bench of each block was run once at the crossings of the
specified ranges, outside CI (run D9): slow and cold, fast and hot at
1.4 V, ss with low passives, ff with high passives at 1.6 V and 70 C, sf at
1.6 V and 70 C and fs at 1.4 V and 0 C. The range bench (filter top with
bias generator, DAC and buffer) and the headroom bench (ota) met every row
at every crossing. The table is the Duntra range crossings page, written by
``make crossings``.

10. Bias generator and output buffer
====================================

The bias generator is unchanged from the first cut. Its 40 reference units
set Iu = 0.25 uA, and four units feed the series-parallel divider that
gives the follower sinks 31 nA. The buffer's 56 sink units carry 14 uA.
The planted circuit fault sink_divider_one_unit ties the source of the
second unit of the divider's series pair to the split node, so the sinks
get 1/16 of the feed instead of 1/31. The follower current nearly doubles,
M1 leaves saturation at fs_hot, 70 C, code 0, 1.6 V, and the headroom row
fails there. The faults check of run S1 catches it. The patched copy reads
1.61 V at fs_hot, 70 C with a pfet margin of -2.9 mV and an M4 margin of
3.8 mV, against 1.25 V clean (run D11).

11. Verilog-A model
===================

The model of the transconductor (``model/ota.va``, compiled by OpenVAF with
``make model``) is a small-signal three-terminal block. Each input reaches
the output through a first-order section of its own, so that
Iout = gm (Hp(s) V(inp) - Hn(s) V(inn)) with H(s) = (1 + s tau_zero) /
(1 + s tau_pole). The output holds gout and Cout, and each input holds
Cin (1 + s tau_lead). ``model/ota_model.sp`` places it in the ota's
subcircuit, so the model filter is ``spice/duntra.sp`` with the same
capacitors, wire loads, bias generator, DAC and buffer, and the same 2 pF
load.

The parameters come from ``benches/model_characterise.sp``. One ota is
biased by the bias generator and the DAC at the code in question, as in the
stability bench, and each of inp, inn and out is held at vcm by a source of
its own. One AC run per pin gives a column of the admittance matrix at
10 kHz and 2 MHz. gm is the mean of the two inputs' 10 kHz
transconductances, and the rest is fitted at 2 MHz by
``benches/measure/characterise.tcl``, whose test cases are
``tests/cases/characterise_*.txt``. In the filter one input of every ota
sits at vcm, so the coupling between the two inputs through the tail
(0.15 pF at tt) acts as a capacitance to ground there and is measured as
one.

The excess phase was needed. At 2 MHz the mirror delays the current by
about 8.8 degrees at tt, code 9 (on the earlier core), and a model without
it sets the cutoff 18 % to 22 % low. The split into two input paths and the input lead are
smaller terms. The errors of the model filter against the transistors at
the trimmed code are listed below with terms left out (run V2).

=========  ====  ==========  ===========  ================  ===============
Corner     Code  Full model  Without the  One input path's  Without excess
                             input lead   pole and zero     phase or lead
=========  ====  ==========  ===========  ================  ===============
tt         9     +0.05 %     -1.07 %      -0.60 %           -20.0 %
ss_cold    13    +0.06 %     -0.93 %      -0.35 %           -18.0 %
ff_hot     7     +0.03 %     -1.17 %      -0.68 %           -21.8 %
sf_cold    8     +0.12 %     -0.83 %      +0.25 %           -19.8 %
fs_hot     13    +0.00 %     -1.22 %      -0.80 %           -19.5 %
=========  ====  ==========  ===========  ================  ===============

The model bench (``benches/model.tcl``, a command bench of the sign-off)
runs the ac bench's own deck on the transistors at the corner, with its
trim search, characterises the ota at the code that the search picks, and
runs the model filter at that code. Its figure fc_error_pct feeds the
model_agreement row. The corner's figures are those of run S1.

The planted fault damping_tail_short_unit leaves tail array 4 with nine of
its ten fixed units, so gm4 falls about 5 % short of the other three at
every code. The model characterises one ota on tail array 1 and uses it
for all four, so it misses the slip. In run V3 the model's cutoff lies
3.5 % (fs_hot) to 5.0 % (ff_hot) below the transistors' at the trimmed
code, and the model_agreement row fails at every corner.

12. Code sweep on the model
===========================

``make sweep`` (run V1) characterises the ota at all 32 codes at each of
the five corners at 0, 27 and 70 C, runs the model filter at every code,
and runs the transistors' code sweep at tt at the same three temperatures
beside it. It writes
``doc/sweep.csv``, ``doc/sweep.png`` and ``doc/sweep.rst``, which holds the
trimmed error, the largest step and the range margins at every corner and
temperature. The Duntra datasheet gives the error budget and the trim
procedure from them.

Over the 15 points the trimmed error of the model is at most 1.87 %
(ff_hot, 27 C), the step at a trimmed code at most 5.02 % (ff_hot, 0 C,
code 3), and the cutoff rises with every code. The range margins are
smallest at ss_cold, 70 C for code 31 (4.8 % above 2.2 MHz) and at ff_hot,
0 C for code 0 (6.7 % below 1.8 MHz). A code chosen at 27 C and held at 0
or 70 C leaves the cutoff up to 10.1 % off 2 MHz (sf_cold, 70 C), so the
code must be chosen at the operating temperature. Beside it, the
transistors' code sweep at tt agrees with the model within 1.25 % at every
code and temperature, worst at code 31 and 0 C (run V1).

The first sweep stopped at fs_hot, 0 C. There the inp path's transconductance
at 2 MHz is 0.01 % above its 10 kHz value with 4.9 degrees of lag, which a
pole and zero fit only with a negative pole. The fit now holds such a pole
at zero and gives the phase to the zero alone, when the magnitude that this
leaves is within 0.1 % (test case characterise_slight_rise).

13. Distortion inside the passband
==================================

A low-IF receiver keeps its wanted signal up to about half the cutoff, so
THD of a 100 mVpp tone is also judged at 500 kHz (row thd_500k of the
project's own, at most -40 dB). HD2 leads at every corner and grows about
in proportion to the tone frequency. In each transconductor the tone
current of the driven device reaches the tail through its gate to source
capacitance, and the pair splits that current by a ratio that the tone
itself modulates. The level-shifted stack adds a delay that follows its
current, because M1 and M4 run near weak inversion. Both products grow
with the signal share of the tail current (about 29 % at 100 mVpp) and
with the tone frequency.

The attempts are listed below. Each was run on the schematic with
``signoff sim signoff/duntra.toml thd_500k --corner C --samples 0
--schematic`` and the headroom bench at fs_hot and sf_cold on copies of the
netlists edited as shown (run T1). The starting point reads -38.5 dB at tt
and -37.2 dB at sf_cold on the schematic.

=====  ========================================  =======  =======  ==========================================
No.    Change against the drawn core             tt       sf_cold  Walls
=====  ========================================  =======  =======  ==========================================
1a     M6 100 to 50 um                           -39.8             M4 margin falls by about 22 mV
1b     1a, M4 and M5 8 to 4 um, XM8 at half      -40.0             M4 16 mV at fs_hot, 70 C (20 mV asked)
       current
1c     p-well junction of the tail left out      -38.6             no effect
1d     XC1 at half area                          -38.4             no effect
1e     XC2 at half area                          -38.6             no effect
2a     M1 and M2 32 to 16 um                     -40.0             M5 -34 mV at sf_cold, 0 C, code 31
2b     2a with 1b                                -41.5             as 2a
2c     pair 3.5/4 (same W/L, a quarter of the    -41.7             pair output conductance doubles, input
       gate area)                                                  share over 2 % at fs_hot
3a     2b with Iu doubled and C1, C2 at 1.5      -46.7             not run, since 2b already breaks M5
       times
3b     1b with Iu doubled and C1, C2 at 1.5      -46.1    -37.6    pfet margin -59 mV at sf_cold, no good
       times                                                       supply at fs_hot
3c     pair 5/8 with Iu 1.4 times                -43.3    -42.8    tail DAC -22 mV at fs, 1.4 V, 0 C,
                                                                   code 31, M5 3.7 mV at sf_cold
3d     3c with 8/4 DAC, reference and sink       -42.7    -42.3    tail DAC -13 mV at the same point
       units
3e     pair 5.25/6 with Iu 1.4 times             -40.6    -38.7    walls met, the trimmed code falls to 3
                                                                   to 5 and the current with it
3f     pair 6/7 with Iu 1.4 times                -39.3    -38.4    as 3e
=====  ========================================  =======  =======  ==========================================

All figures are THD in dB at 500 kHz.

Less capacitance on d4 and smaller mirror diodes give 1.5 to 3 dB, each at
the cost of a wall (M4 at fs_hot or M5 at sf_cold) that holds only 20 to
30 mV. A larger signal share of the tail current needs a lower gm/Id in
the pair, and so a larger gate drive, which the tail DAC cannot give at
code 31 and 1.4 V (attempts 3c and 3d). At a fixed gm/Id (attempts 3e and
3f) the trim search lowers the code and returns to the same current. The
row therefore stays open. The adopted core reads -36.3 dB at tt, -35.9 dB
at sf_cold, the worst corner, and -39.3 dB at fs_hot, the best (run S1,
extracted). The pseudo-differential mode of two matched filters remains
the way to cancel HD2.

The adopted core moves margin instead. XM8 at 0.5/20 halves M6's current
and raises Vsd4, which gives M4 at least 20 mV over its allowance at every
corner (cascode_diode_saturation, now a 20 mV row) and lowers d4 at fs_hot,
which helps the input share. XM3 at 3/8 lowers Vsd1 by about 9 mV, which
moves margin from M1 at fs_hot to M5 at sf_cold and raises the top of the
vcm window (section 4). On the way the 200 kHz THD at sf_cold moved from
-45.0 to -45.4 dB (run S1, extracted), still short of the -46 dB stretch row.

14. Trim pin inputs
===================

Each trim pin feeds a pull-down, a Schmitt trigger and two inverters that
drive the set and clear lines of its bit at full rail, so a pin at
mid-supply or left open can never leave the pass gates and the clamp of its
bit on together. The thresholds, the pull-down current and the pin
capacitance are given below (run I1, ``signoff sim benches/design.toml
input_levels --corner C --samples 0``, schematic).

=========================================  ==================================
Quantity                                   Value over the five corners
=========================================  ==================================
Rising threshold                           0.877 V (sf_cold) to 1.138 V
                                           (fs_hot), 1.004 V at tt
Falling threshold                          0.443 V (sf_cold) to 0.692 V
                                           (fs_hot), 0.565 V at tt
Hysteresis                                 433 to 448 mV
Pull-down current, pin high                1.61 uA (ss_cold) to 2.66 uA
                                           (ff_hot), from the pin's driver
Pin capacitance at 1 MHz                   28.2 to 28.6 fF low, 2.7 to
                                           2.9 fF high
=========================================  ==================================

vdd/2 lies inside the hysteresis at every corner. A pin held at vdd/2 from
power-up reads 0, and one that was high and falls to vdd/2 stays 1. The
input_pins row runs every pin at vdd/2 through 1 kOhm, held at vdd/2 after
starting high, and open (50 fF and a 1 POhm leak to vdd against the
pull-down), each beside a copy with every pin driven, and reads the largest
shift of nref. It reads under 0.001 mV at every corner (run I2, ``signoff
sim signoff/duntra.toml input_pins --corner C --samples 0``), where the
DAC without the buffers read 11.6 mV at tt and 334 mV at ff_hot. A pin at
mid-supply draws up to 10.9 uA from vdd through its Schmitt trigger
(ff_hot, trim4, run B1).

15. Design failures
===================

Each failure met so far is listed with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the kit's pw2dn cell on the pair's tail, the operating point
       was false. The schematic put the tail 60 mV above vdd with the pair
       off, and the filter at tt drew about twice its supply current.
     - The kit's diode cells have a series resistance of 900e-12 ohm
       divided by the area in um^2, a few picohm at these areas. A node on
       the anode then carries floating-point errors of tens of microamps.
     - The two p-well to deep n-well junctions, whose anodes are signal
       nodes, are held as capacitors at their reverse bias. The n-well
       diodes keep the kit cell, because their anodes are on vss.
   * - The buffer's pw2dn diode, left out of the first cut, was said to
       break current balance at out by up to 1 uA.
     - Either the cause above, or anode and cathode swapped. Swapped, the
       diode conducts 1.1 uA at 1.5 V and 0 C. The first cut's netlist
       line was not kept, so which one it was is not known.
     - The junction is held as 27 fF from out to vdd.
   * - ngspice stopped with "unknown subckt" on the n-well diodes.
     - The kit's combined models, which the sign-off loads, have no ps2nw
       cell. The same junction is the parasitic pd2nw cell there, and the
       cells take area and perim, not pj.
     - The wells use the pd2nw cell with area and perim.
   * - LVS of the drawn core failed with the well diodes in the ota
       schematic ("0 in the layout, 1 in the schematic").
     - Magic extracts a well only as area capacitance, never as a diode
       device, so no drawn cell can hold these junctions.
     - The junctions moved to ``ota_wells`` beside every ota, and the ota
       gained d1 and d4 as ports.
   * - The headroom bench gave no value on the extracted ota.
     - The extracted netlist renumbers its devices per finger, so the
       bench's device probes did not exist.
     - Every device is read through a replica driven by copies of the
       ota's node voltages (section 5.4).
   * - Replicas written as in the schematic gave false fails of 1.61 V at
       ss_cold, sf_cold and fs_hot on the extracted ota.
     - The kit's corner threshold shift depends on the instance's whole W,
       so one extracted finger and a whole device differ away from tt.
     - A second replica set of single fingers, chosen by the sensed tail
       and output currents.
   * - Tail DAC out of saturation at code 31 and 1.4 V (sizing 1).
     - An Iu of 0.333 uA put 13 uA into the tail at code 31, so the 7/8
       pair's Vgs left the DAC too little drain voltage.
     - Iu of 0.25 uA with smaller C1 and C2 for the same range.
   * - Input share 1.020 at fs_hot, 70 C, code 0, 1.6 V (sizing 2).
     - d4 sits 0.5 V above the held output there, and the pair's output
       conductance (gds/Id of 0.08 per volt at code 0) turns that into a
       2 % current difference.
     - vcm raised to 0.85 V, inside the window of section 4.
   * - The first cut could not trim at sf_cold, and missed the M1 and M4
       margins at fs_hot.
     - The stack spread by about 0.4 V per stage between fs_hot and
       sf_cold, mostly through the weakly inverted pfets' temperature
       coefficient.
     - Wells on d1 and d4, the 7/8 pair and a subthreshold XM3 (section 5).
   * - Q of 0.736 at tt once the transconductors ran extracted.
     - The extracted wiring and well capacitance add excess phase.
     - C1 from 27 to 28 units, set on the extracted netlist (section 6).
   * - The loop-step row read over 100 % overshoot on a loop with about
       125 degrees of margin.
     - A current step into a follower's source jumps through the bypass
       capacitor and then decays, so the peak exceeds the final value
       without any ringing.
     - Overshoot is read as the swing back past the final value (section 7).
   * - The planted follower-bulk fault no longer reached the simulation.
     - Once the ota runs extracted, an edit of its schematic changes only
       the LVS reference, not the simulated netlist.
     - The circuit fault moved to the bias generator (section 10).
   * - Passband gain spread and THD over mismatch with 8/0.25 mirror pfets.
     - The copy error unbalances the pair.
     - Mirror pfets 32/1 with a bypass capacitor.
   * - The operating point failed with "timestep too small" once the pin
       pull-down was 0.42/20.
     - The kit's nfet_01v8 model bin for L = 20 um at W = 0.42 um returns
       NaN at ss and 0 C.
     - The pull-down is 0.42/16.
   * - With trim4 at vdd/2 the operating point put the Schmitt trigger in
       state 1 (2.751 MHz at tt), while a supply ramp leaves it at 0
       (1.994 MHz). A .nodeset did not change this.
     - A Schmitt trigger at an input inside its hysteresis has two stable
       states, and the operating point picks one without a history.
     - The bad-input bench reads the bit at the end of a supply ramp and
       runs AC with it, and every pin bench starts from a ramp.
   * - With the mirror's dummies in the row's diffusion and their gates on
       vdd, the extracted filter at tt moved to code 8, q 0.743 and a THD at
       500 kHz of -34.5 dB.
     - The dummies put 32 um^2 of gate oxide from d1 to vdd.
     - The dummy gates sit on the well (d1), which is also their bulk, so
       they hold no charge against d1. LVS keeps such dummies, so the
       schematic lists them as XD1.
   * - Dummies in XM5's row, whose stripes must sit on out or d2 inside the
       d4 well, leaked about 1 uA from out into d4 at sf_cold, 0 C, code
       31, 1.2 V in the extracted ota, and the headroom bench's replica
       check failed.
     - Magic writes all but one of such dummies' sources with zero area,
       and BSIM4 then uses its default saturation current for the
       forward-biased junction (the drawn areas leak about 10 nA).
     - XM4 and XM5 each take an identical row of their own with no dummies,
       which gives both the same distances to the diffusion edges.
   * - With an odd cascode finger count, tying the ring through the outer
       stripe put the d4 well on d1, which LVS caught.
     - The row's end stripe is not always the well's net.
     - Each well is tied through its own net's metal2 bar to the ring.
   * - DRC errors (mcon.2, licon.2) where M6's ring met the sink stack, and
       metal3 minimum area (m3.6) at M6's via stacks.
     - Coincident ring sides of different heights put their contact arrays
       out of step, and the via landings were too small.
     - M6's ring sits 1 um apart, strapped to vss in metal1, and its via
       stacks get larger metal3 pads.
   * - Trim search and range bench lost their vectors between codes.
     - Each new analysis makes a new current plot, so vectors of the
       previous plot were out of reach.
     - The vectors kept across runs live in the const plot, and the deck
       returns with ``setplot $curplot``.
   * - Supply bench printed extra figures.
     - ``meas`` printed intermediate results under names that the sign-off
       judged.
     - The mean current is a time-weighted mean on a linearized grid.
   * - Measurement script could not be included with ``source``.
     - ``source`` of a control script loads a new circuit.
     - The measurements are included as ``.control`` blocks.
   * - Device-table bench stopped with "no such device or model name".
     - ngspice does not expand a variable inside an @ vector name, so a loop
       over devices built the path ``@m.xdut.xgm3.``.
     - The path is built as a string with ``set`` and then read through the
       variable.
   * - The range bench could print the previous code's cutoff after a
       failed measurement.
     - ngspice's ``let`` of a missing vector is silent, and a failed
       measurement keeps its old value.
     - The response measurement removes the cutoff before each code, and
       the range bench fails when none is left.
   * - The Verilog-A model's inn input drew the current of its own pole
       node, a capacitance equal to the pole's time constant in seconds
       read as farads (a trial at tt whose log was not kept).
     - OpenVAF's compiled model stamped the internal nodes wrongly when the
       contributions probed the inputs as ``V(inn, ref)`` against a fourth
       terminal. The same lines against ground gave the right admittance.
     - The model has three terminals and refers every voltage to ground,
       which vss is in every bench.
   * - A trial model filter held its output above vcm, which moved the
       buffer's operating point and the passband gain (log not kept).
     - The output conductance pulled toward ground, and the two input paths
       had unequal transconductances in one version of the fit.
     - gout pulls toward vq (0.85 V, the level at which the ota is
       characterised), and both paths share the 10 kHz gm.
   * - A bench option given with ``--at`` was overridden by the deck's own
       ``.param`` on the first parse but not after ``alterparam`` and
       ``reset``.
     - signoff writes the option's ``.param`` ahead of the deck's, and the
       two orders of evaluation differ.
     - No judged figure depends on such an option. The replica comparison
       is a design bench of its own.
   * - One trim pin held at vdd/2 moves the cutoff far more than its bit
       weighs. With trim4 or trim0 at mid-supply the cutoff falls from
       2.032 MHz to 3.6 and 3.0 kHz at ff_hot and from 1.984 to 0.415 MHz
       at fs_hot, and the supply current falls to 52 % and 34 % of its
       trimmed value there (run B1 before the pin buffers).
     - At mid-supply the bit's pass gate and its clamp conduct together, so
       they draw current from nref to vss through the bit's gate line, and
       every current that the reference sets falls with nref (0.503 to
       0.169 V at ff_hot).
     - Every pin feeds a pull-down, a Schmitt trigger and set and clear
       inverters, so the pass gates and the clamp of a bit never conduct
       together. The input_pins row holds nref within 5 mV with a pin at
       vdd/2 or open (section 14).
