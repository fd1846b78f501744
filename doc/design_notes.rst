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

The values that set the filter are listed below. Device sizes are given in
the netlists.

=============================  ===================  ==============================
Quantity                       Value                Set by
=============================  ===================  ==============================
C1 (node int)                  3.54 pF, 27 units    cutoff range, section 3
C2 (node lp)                   1.18 pF, 9 units     magnitude Q at tt, section 6
MIM unit                       7.95 x 7.95 um       0.131 pF
Unit current Iu                0.25 uA              iref / 40 reference units
Fixed units K                  10                   range margins, section 3
Tail current, code 0 / 31      2.5 / 10.25 uA       Iu (K + code)
Follower sink current          31 nA                divider, 1/31 of 1.0 uA
vcm                            0.85 V               window of section 4
Output buffer sink             14 uA                56 units
=============================  ===================  ==============================

The finger plan below sets the junction areas of every device. Each
diffusion strip is 0.29 um long, as the kit's Magic generator draws it, and
inner strips are shared between fingers. The sources of the mirror pfets
take the inner strips, so the forward-biased junction is the smaller one.

=========  ===============  ===========  ===  ==============================
Device     Model            W/L (um)     nf   Source and drain strips
=========  ===============  ===========  ===  ==============================
XM9, XM10  nfet_01v8_lvt    7/8          2    drain inner, source outer two
XM1, XM2   pfet_01v8        32/1         4    source inner two, drain three
XM4, XM5   pfet_01v8        8/0.18       2    source inner, drain outer two
XM3        nfet_01v8        4.2/8        1    one each
XM6        nfet_01v8        100/0.15     10   source (g4) inner five
XM7, XM8   nfet_01v8        0.5/8        1    one each
=========  ===============  ===========  ===  ==============================

1.1 Parasitics in the schematic
-------------------------------

The transconductor netlist carries the junctions and wire loads below, in
blocks apart from the core. The n-well diodes use the kit's parasitic pd2nw
cell, whose parameters are those of the n-well to substrate junction. The
kit's diode cells have a series resistance of 900e-12 ohm divided by the
area in um^2, which is harmless with the anode on vss but voids the
operating point with the anode on a signal node (section 8). The two p-well
to deep n-well junctions are therefore held as their capacitance at the
reverse bias of normal operation.

===============================  ================  ==================  ========================
Element                          Nodes             Geometry            Capacitance
===============================  ================  ==================  ========================
d1 well to substrate (XDW1)      vss to d1         180 um^2, 56 um     49 fF at 0 V
d4 well to substrate (XDW4)      vss to d4         32 um^2, 23 um      16 fF at 0 V
Pair p-well to deep n-well       tail to vdd       228 um^2, 62 um     76 fF, fixed (1.3 V)
Buffer p-well to deep n-well     out to vdd        64 um^2, 32 um      27 fF, fixed (1.05 V)
Wire-load estimates              d1, d4, d2, tail                      3 fF each
Wire-load estimates              g1, g4, out                           2, 2 and 4 fF
===============================  ================  ==================  ========================

2. Runs
=======

Every figure in these notes comes from a schematic simulation with the kit's
models. Nothing has been drawn or extracted yet. The runs are named in the
following table and cited by their names below. Each command ran once per
corner named, and a row's own temperatures (0 and 70 C for the headroom and
range rows) were run with the corner's.

=====  ==================================================================================  ==========================
Run    Command                                                                             Corners
=====  ==================================================================================  ==========================
R1     ``signoff sim signoff/duntra.toml headroom --corner C``                             all five
R2     ``signoff sim signoff/duntra.toml range --corner C``                                all five
R3     ``signoff sim signoff/duntra.toml ac --corner C``                                   all five, 10 samples at tt
R4     ``signoff sim signoff/duntra.toml thd --corner C --samples 0``                      all five
R5     ``signoff sim signoff/duntra.toml supply --corner tt``, same for noise              tt
R6     ``signoff sim signoff/duntra.toml device_table --corner C --at temp=0,70``          all five
R7     ``signoff sim signoff/duntra.toml headroom --corner C``
       ``--at vcm=0.80,0.82,0.83,0.84,0.85,0.86,0.87,0.88 --at temp=0,70``                 all five
R8     ``signoff sim signoff/duntra.toml thd --corner C --samples 0``
       ``--at vcm_level=0.75,0.8,0.85,0.9,0.95``, and 0.8,0.85,0.9                         tt, sf_cold,
       on sf_cold and fs_hot                                                               fs_hot
R9     ``signoff sim signoff/duntra.toml ac --corner fs_hot --samples 0``
       ``--at vdd=1.4 --at temp=0 --at vcm_level=0.8,0.85,0.9``, and the same
       on sf_cold with ``--at vdd=1.6 --at temp=70``                                       fs, sf
R10    ``signoff sim signoff/duntra.toml code_sweep --corner tt --at temp=0,27,70``        tt
R11    ``signoff sim signoff/duntra.toml startup --corner C``                              all five
R12    R1 on sizing 1 of section 5.5                                                       all five
R13    ``signoff sim signoff/duntra.toml thd --corner tt``, same for offset                tt, samples
R14    ``signoff sim signoff/duntra.toml ac --corner C --samples 0``                       all five
       ``--at vcm_level=0.75,0.8,0.85,0.9,0.95``                                         
R15    ``signoff sim signoff/duntra.toml stability --corner tt``                           tt
=====  ==================================================================================  ==========================

3. Trim range
=============

3.1 Cutoff against code
-----------------------

The cutoff at tt against code is given in the following table (run R10). The
trim search of the ac bench picks code 9 at tt, 27 C (2.010 MHz, run R3).

======  ========  =========  =========  ======  ========  =========  =========
Code    0 C, MHz  27 C, MHz  70 C, MHz  Code    0 C, MHz  27 C, MHz  70 C, MHz
======  ========  =========  =========  ======  ========  =========  =========
0       1.436     1.354      1.248      16      2.557     2.392      2.183
1       1.530     1.442      1.328      17      2.610     2.440      2.225
2       1.618     1.524      1.403      18      2.662     2.488      2.267
3       1.703     1.603      1.474      19      2.712     2.534      2.309
4       1.783     1.678      1.542      20      2.763     2.579      2.348
5       1.861     1.750      1.607      21      2.810     2.625      2.388
6       1.935     1.819      1.670      22      2.858     2.668      2.426
7       2.007     1.885      1.729      23      2.905     2.710      2.464
8       2.076     1.948      1.786      24      2.950     2.754      2.502
9       2.143     2.010      1.842      25      2.995     2.793      2.537
10      2.207     2.070      1.895      26      3.040     2.834      2.572
11      2.270     2.127      1.946      27      3.082     2.874      2.608
12      2.330     2.184      1.997      28      3.125     2.913      2.642
13      2.390     2.237      2.045      29      3.168     2.951      2.675
14      2.446     2.291      2.093      30      3.209     2.989      2.709
15      2.503     2.341      2.137      31      3.249     3.027      2.742
======  ========  =========  =========  ======  ========  =========  =========

At 27 C the step is 6.5 % at code 0, 3.0 % at code 9 and 1.3 % at code 31.
The cutoff rises about as the tail current to the power 0.57, because the
pair is in moderate inversion at code 0 (Vdsat 0.10 V) and in strong
inversion at code 31 (Vdsat 0.17 to 0.22 V, run R6).

3.2 Choice of K, Iu and the capacitor level
--------------------------------------------

K = 10 gives a code-31 to code-0 ratio of about 2.2 at every corner. Iu and
the capacitor level were then set so that code 0 at ff_hot, 0 C and code 31
at ss_cold, 70 C keep about the same margin. The range rows at every corner
are given below (run R2).

=========  ================  =================  =================  =================
Corner     Code 0, 0 C       Code 0, 70 C       Code 31, 0 C       Code 31, 70 C
=========  ================  =================  =================  =================
tt         1.436 MHz         1.248 MHz          3.249 MHz          2.742 MHz
ss_cold    1.228 MHz         1.069 MHz          2.778 MHz          2.346 MHz
ff_hot     1.694 MHz         1.471 MHz          3.831 MHz          3.229 MHz
sf_cold    1.427 MHz         1.242 MHz          3.201 MHz          2.718 MHz
fs_hot     1.441 MHz         1.249 MHz          3.257 MHz          2.748 MHz
=========  ================  =================  =================  =================

Code 0 stays 5.9 % under the 1.8 MHz limit at ff_hot, 0 C, and code 31
stays 6.6 % over the 2.2 MHz limit at ss_cold, 70 C. An Iu of 0.333 uA was
tried first (section 5.5) and left the tail DAC out of saturation at code
31, so Iu went back to 0.25 uA and the capacitors were made smaller to keep
the range.

3.3 Trimmed response
--------------------

The trimmed response at every corner is given below (run R3). The q column
is the ac bench's reading where lp lags 90 degrees, which excess phase
biases upward (section 6).

=========  ====  =========  ========  ==========  ===========  =====
Corner     Code  fc (MHz)   Gain      Peaking     At 8 MHz     q
=========  ====  =========  ========  ==========  ===========  =====
tt         9     2.010      -0.29 dB  0.0011 dB   25.5 dB      0.811
ss_cold    12    1.994      -0.29 dB  0.0019 dB   24.8 dB      0.790
ff_hot     6     1.968      -0.30 dB  0.0002 dB   26.9 dB      0.837
sf_cold    7     1.994      -0.31 dB  0.0009 dB   25.9 dB      0.816
fs_hot     12    2.000      -0.29 dB  0.0014 dB   25.3 dB      0.807
=========  ====  =========  ========  ==========  ===========  =====

Over the 10 mismatch samples at tt the passband gain stays within -0.53 to
0.00 dB and the trimmed cutoff within 1.982 to 2.030 MHz (run R3). THD over
the same samples is -46.1 to -49.1 dB, and the output offset sigma over 30
samples is 3.76 mV (run R13). THD at
the trimmed code is -48.0, -48.2, -47.6, -46.2 and -50.6 dB at tt, ss_cold,
ff_hot, sf_cold and fs_hot (run R4). At tt the output noise is 141 uVrms and
the supply current 44.9 uA at code 9 (run R5). The filter settles within
18 to 36 us of the supply ramp at every corner (run R11).

4. Common-mode level
====================

vcm is 0.85 V. Its window is set by two walls that the headroom bench holds
at their own corners. At fs_hot, 70 C, code 0 and 1.6 V the diode-side
drain d4 sits 0.5 V above the held output, and the pair's output
conductance then moves the input share of the tail toward the 2 % limit. At
sf_cold, 0 C, code 31 and 1.4 V the output cascode M5 runs out of drain
voltage as vcm rises. The lowest good supply of the headroom bench against
vcm is given below (run R7). Every entry is the worse of 0 and 70 C, and the
headroom row asks for at most 1.4 V.

=========  ======  ======  ======  ======  ======  ======  ======  ======
Corner     0.80 V  0.82 V  0.83 V  0.84 V  0.85 V  0.86 V  0.87 V  0.88 V
=========  ======  ======  ======  ======  ======  ======  ======  ======
tt         1.30    1.32    1.33    1.34    1.35    1.35    1.36    1.37
ss_cold    1.30    1.32    1.33    1.34    1.35    1.36    1.36    1.37
ff_hot     1.30    1.32    1.33    1.34    1.35    1.35    1.36    1.37
sf_cold    1.34    1.36    1.37    1.38    1.39    1.40    1.41    1.42
fs_hot     1.61    1.61    1.61    1.29    1.30    1.31    1.32    1.33
=========  ======  ======  ======  ======  ======  ======  ======  ======

The window is 0.84 to 0.86 V at the locked corners, so vcm = 0.85 V has
10 mV of room on either side. Since the bench sweeps the supply itself, the
fs_hot entries at 0 C and the sf_cold entries at 70 C also cover the process
crossings fs, 1.4 V, 0 C and sf, 1.6 V, 70 C.

The filter's own rows are far less sensitive to vcm. From 0.75 to 0.95 V
the trim search settles at every corner with a cutoff of 1.964 to
2.034 MHz and a passband gain of -0.29 to -0.41 dB, the lowest gain being
sf_cold at 0.95 V (run R14). At the crossings it settles for vcm from 0.8
to 0.9 V (run R9). At fs, 1.4 V, 0 C the cutoff is 2.012 to 2.018 MHz at
code 7, and at sf, 1.6 V, 70 C it is 1.989 to 1.994 MHz at code 12, with
gain within -0.29 to -0.30 dB and no peaking over 0.0015 dB.

THD against vcm is given below (run R8). It moves by about 1 dB over the
levels measured, and at sf_cold it is lowest at 0.85 V.

=========  =========  =========  =========  =========  =========
Corner     0.75 V     0.80 V     0.85 V     0.90 V     0.95 V
=========  =========  =========  =========  =========  =========
tt         -47.1 dB   -47.8 dB   -48.0 dB   -48.1 dB   -48.2 dB
sf_cold               -45.9 dB   -46.2 dB   -45.1 dB
fs_hot                -50.0 dB   -50.6 dB   -50.9 dB
=========  =========  =========  =========  =========  =========

5. Headroom of the level-shifted load
=====================================

5.1 Walls
---------

The input side of each transconductor drops Vsd1 + Vsd4, where
Vsd1 = Vsg1 - Vgs3 and Vsd4 = Vsg4 - Vgs6. The walls of the stack and where
each binds on the adopted sizing are listed below (run R1).

=======================================  ==============================  =============
Wall                                     Tightest case                   Worst figure
=======================================  ==============================  =============
M1 and M2 saturated                      fs_hot, 70 C, code 0, 1.6 V     33 mV (M1)
M4 and M5 saturated                      fs_hot, 70 C, code 0, 1.6 V     7 mV (M4)
Output cascode M5 saturated              sf_cold, 0 C, code 31, 1.4 V    18 mV
Pair saturated                           sf_cold, 0 C, code 31, 1.4 V    69 mV
Sink under g4 saturated                  sf_cold, 0 C, code 31, 1.4 V    68 mV
Tail DAC saturated                       fs_hot, 0 C, code 31, 1.4 V     68 mV
Input share within 2 %                   fs_hot, 70 C, code 0, 1.6 V     1.94 % high
Copy within 2 %                          fs_hot, 70 C, code 0, 1.6 V     0.52 % high
=======================================  ==============================  =============

Saturation figures are margins, Vds - Vdsat - 50 mV. Between fs_hot, 70 C and sf_cold, 0 C at
code 31 the diode drop Vsd1 moves from 0.222 to 0.420 V and Vsd4 from 0.212
to 0.461 V (run R6).

5.2 Device table
----------------

The operating point of gm3 in the filter at code 31 and each corner's own
supply is given below (run R6). Voltages are in volts and margins in
millivolts, and Vsg and Vsd are magnitudes. The follower columns give
Vth - Vgs, which is positive in subthreshold.

=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========
Corner     Temp  Vsg1   Vsd1   Vsg4   Vsd4   XM3 below   XM6 below   Vgs9   Pair margin  M5 margin
=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========
tt         0     0.968  0.352  0.763  0.367  62          404         0.651  406          226
tt         70    0.868  0.291  0.631  0.307  53          453         0.636  472          267
ss_cold    0     0.975  0.365  0.792  0.386  62          391         0.671  293          117
ss_cold    70    0.876  0.305  0.661  0.327  53          441         0.657  357          159
ff_hot     0     0.961  0.339  0.728  0.356  62          424         0.630  512          333
ff_hot     70    0.861  0.278  0.597  0.291  53          464         0.615  582          373
sf_cold    0     0.984  0.420  0.789  0.461  62          409         0.625  119          73
sf_cold    70    0.885  0.360  0.658  0.401  53          459         0.610  183          113
fs_hot     0     0.951  0.283  0.731  0.272  62          399         0.676  697          380
fs_hot     70    0.850  0.222  0.600  0.212  53          447         0.662  763          421
=========  ====  =====  =====  =====  =====  ==========  ==========  =====  ===========  =========

The pair and M5 margins here are Vds - Vdsat without the 50 mV. XM3 sits 53
to 63 mV and XM6 385 to 464 mV under its threshold at every corner, code
and temperature of run R6. M1 and M4 sit within 10 mV of their thresholds
at code 31 and further under at code 0.

The junction currents of M1, M2, M4 and M5 ([ibs] and [ibd]) stay small
because each forward-biased source is an inner strip. The largest is 1.1 nA
(M5 source, sf_cold, 70 C, code 31), 0.022 % of its 5.0 uA drain current.
At 0 C no junction carries more than 0.03 nA (run R6). The copy at sf,
1.4 V, 70 C, code 31 is within 0.09 % and the share within 0.7 % in the
headroom bench (run R1).

5.3 Vertical PNP
----------------

Each forward-biased p+ source also forms a vertical PNP with its n-well as
base and the substrate as collector, which the MOS model does not hold. Its
collector current is estimated from the kit's vertical PNP cells, whose
saturation current scales with emitter perimeter at about 5.3e-19 A/um
near 27 C (1.5e-18 A for the 0.68 um cell and 7.1e-18 A for the 3.4 um
cell). The source of M1 has 33 um of perimeter, so Is is about 1.8e-17 A
at 27 C and about 4e-15 A at 70 C (band gap 1.125 eV). With Vsd1 = 0.36 V
at sf_cold, 70 C, code 31 the collector current is about
4e-15 A x exp(0.36 / 0.0296) = 0.8 nA. The source of M4 has 8.6 um and
Vsd4 = 0.40 V, which gives about 0.8 nA as well. At 1.6 V the stack is
about 35 mV taller and both rise to about 3 nA. Against the 5 uA drain
current this is under 0.1 %, so the PNP is left out of the netlist.

5.4 Headroom bench
------------------

The headroom bench biases one transconductor from the project's own
bias_gen and trim_dac (10 uA reference, trim pins through 1 kOhm) and sweeps
the supply from 1.2 to 1.6 V at codes 0 and 31, with the inputs and output
held at vcm. The figures per corner are given below (run R1). Each is the
worse of 0 and 70 C, and the margins are the least over 1.4 to 1.6 V and
both codes.

=========  ==========  ==============  ============  ==================  ================
Corner     vdd_min_v   pfet_margin_mv  m4_margin_mv  follower_margin_mv  Stacked rival
=========  ==========  ==============  ============  ==================  ================
tt         1.35        64.9            95.2          52.9                no good supply
ss_cold    1.35        64.4            99.6          52.6                no good supply
ff_hot     1.35        65.0            89.8          53.2                no good supply
sf_cold    1.39        17.6            181.9         53.1                no good supply
fs_hot     1.30        6.6             6.6           52.7                no good supply
=========  ==========  ==============  ============  ==================  ================

The project's rows on these margins are judged at each corner's own
temperature, where tt reads 81.4 mV of pfet margin and 58.6 mV of follower
margin. The stacked-diode rival, with the same pair and pfet sizes, finds no
good supply up to 1.6 V at any corner.

5.5 Sizings tried
-----------------

Every sizing tried on this load is listed below with vdd_min_v at tt,
ss_cold, ff_hot, sf_cold and fs_hot in that order, the worse of 0 and 70 C.
All share the finger plan of section 1 and the 7/8 pair. Sizing 1 was run
as R1 on its own netlist (run R12). The capacitors do not enter the
headroom bench, so sizings 2 to 2b are the columns of run R7 at their vcm,
and sizing 3 is run R1.

=====  ==========================================  ========================  ======================================
No.    Sizing                                      vdd_min_v (V)             Outcome
=====  ==========================================  ========================  ======================================
1      Iu 0.333 uA (30 reference units), K 10,     1.32 1.61 1.32 1.36 1.61  tail DAC 10 to 20 mV under saturation
       vcm 0.80                                                              at code 31, 1.4 V (ss_cold, fs_hot)
2      Iu 0.25 uA (40 units), K 10, vcm 0.80       1.30 1.30 1.30 1.34 1.61  share 1.020 at fs_hot, 70 C, code 0,
                                                                             1.6 V
2a     as 2 with vcm 0.83                          1.33 1.33 1.33 1.37 1.61  the same share wall
2b     as 2 with vcm 0.86                          1.35 1.36 1.35 1.40 1.31  met, 8 mV of M5 margin at sf_cold
3      as 2 with vcm 0.85, adopted                 1.35 1.35 1.35 1.39 1.30  met at every corner (section 5.4)
=====  ==========================================  ========================  ======================================

Sizing 1 also missed the range with the first cut's capacitors (code 31 at
ss_cold, 70 C, 1.933 MHz). The capacitor level and ratio were then trimmed
in four steps against ff_hot and ss_cold (range bench) and a magnitude fit
at tt (section 6) before sizing 3.

6. Pole quality factor
======================

C1/C2 = 27/9 was set from a least-squares fit of ``|H(lp)|^2`` to a
second-order magnitude over 0.1 to 1.5 times the -3 dB frequency, at tt and
codes 7 to 9. The fit reads Q = 0.703 there (f0 1.97 MHz at code 8). At the
trimmed code of each other corner it reads 0.687 (ss_cold), 0.723
(ff_hot), 0.707 (sf_cold) and 0.700 (fs_hot). It returns 0.707, 0.8 and 0.6
exactly on ideal biquads of those Q. The fit is a design script outside the
sign-off benches. The q figure of the ac bench, which reads Q where lp lags
90 degrees, gives 0.81 at tt on the same circuit (run R3). The ratio sits
above the ideal 2 because the transconductors' excess phase raises Q. The
stability bench, with its own tail currents of 2.8 and 9.9 uA, reads an
excess phase at 2 MHz of -11 degrees at the low current and -4.5 degrees
at the high one (run R15).

7. Bias generator and output buffer
===================================

The bias generator is unchanged. Its 40 reference units set Iu = 0.25 uA,
and four units feed the series-parallel divider that gives the follower
sinks 31 nA. The buffer's 56 sink units carry 14 uA.

8. Design failures
==================

Each failure met so far is listed with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the kit's pw2dn cell on the pair's tail, the operating point put
       the tail 60 mV above vdd with the pair off and 16 uA flowing from
       nowhere into the held output.
     - The kit's diode cells have a series resistance of 900e-12 ohm
       divided by the area in um^2, a few picohm at these areas. A node on the anode then
       carries floating-point errors of tens of microamps, and a dc sweep of
       the cell alone reads its current in steps of 7.6 uA.
     - The two p-well to deep n-well junctions, whose anodes are signal
       nodes, are held as capacitors at their reverse bias. The n-well
       diodes keep the kit cell, because their anodes are on vss.
   * - The buffer's pw2dn diode, left out of the first cut, was said to
       break current balance at out by up to 1 uA.
     - Either the cause above, or anode and cathode swapped. Swapped, the
       diode conducts 1.1 uA at 1.5 V and 0 C and 0.16 mA at 70 C. The
       first cut's netlist line was not kept, so which one it was is not
       known.
     - The junction is held as 27 fF from out to vdd.
   * - ngspice stopped with "unknown subckt" on the n-well diodes.
     - The kit's combined models, which the sign-off loads, have no ps2nw
       cell. The same junction is the parasitic pd2nw cell there, and the
       cells take area and perim, not pj.
     - The wells use the pd2nw cell with area and perim.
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
   * - Passband gain spread and THD over mismatch with 8/0.25 mirror pfets.
     - The copy error unbalances the pair.
     - Mirror pfets 32/1 with a bypass capacitor.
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
   * - Trim search settled on a code whose cutoff had collapsed.
     - The search checked only that the cutoff rises from code 0 to code 31.
     - none yet in the search. The cutoff rows fail such a code.
