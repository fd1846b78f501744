.. ----------------------------------------------------------------------------
.. design_notes.rst  Measured tables and design failures of Duntra
.. ----------------------------------------------------------------------------

=====================
Duntra design notes
=====================

1. Runs
=======

Every figure in these notes comes from a schematic simulation with the kit's
models. Nothing has been drawn or extracted yet, and the Verilog-A model does
not exist yet. The runs are named in the following table and cited by their
names below. All were made on 2026-12-25 with the circuit as committed.
Figures from earlier sizings (sections 4, 5.4, 6 and 7) come from schematic
runs of the headroom, ac, stability and offset benches in earlier sessions,
whose logs were not kept, and are marked as such where they appear.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Run
     - Command
     - Scope
   * - S1
     - ``signoff run signoff/duntra.toml``
     - every row at every corner, mismatch samples at tt
   * - S2
     - ``signoff sim signoff/duntra.toml code_sweep --corner tt --at temp=0,27,70``
     - cutoff at all 32 codes
   * - S3
     - ``signoff sim signoff/duntra.toml code_sweep --corner sf_cold``, and
       the same with ``--at vcm_level=0.65,0.7,0.75,0.8``
     - cutoff at all 32 codes at sf_cold
   * - S4
     - ``signoff sim signoff/duntra.toml device_table --corner C`` for each
       of the five corners
     - operating point of gm3 in the filter at codes 0, 11 and 31
   * - S5
     - ``signoff sim signoff/duntra.toml ac --corner C --at vcm_level=0.7,0.75,0.8,0.85,0.9,0.95,1.0``
       for each corner
     - trimmed response against vcm
   * - S6
     - ``signoff sim signoff/duntra.toml code_sweep --corner C --at vcm_level=0.65,0.7,0.75``
       for tt, ss_cold, ff_hot and fs_hot
     - cutoff range against vcm

2. Design values
================

The values that set the filter are listed below. Device sizes and the reason
for each are given beside the devices in the netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Quantity
     - Value
     - Set by
   * - C1 (node int)
     - 4.8 pF, 8 MIM units
     - cutoff at code 11 at tt
   * - C2 (node lp)
     - 1.8 pF, 3 MIM units
     - Q at tt (section 6)
   * - Unit current Iu
     - 0.25 uA
     - iref / 40 reference units
   * - Fixed units K
     - 12
     - range margins (section 3)
   * - Tail current, code 0 / 11 / 31
     - 3.0 / 5.75 / 10.75 uA
     - Iu (K + code)
   * - Follower sink current
     - 31 nA
     - bias_gen divider, 1/31 of 1.0 uA
   * - vcm
     - 0.85 V
     - section 4
   * - Output buffer sink
     - 14 uA
     - 56 units

The tail currents measured in run S4 at tt (sum of the pair's drain currents
in gm3) are 2.97, 5.66 and 10.52 uA at codes 0, 11 and 31.

3. Trim range
=============

3.1 Cutoff against code
-----------------------

The cutoff at tt against code is given in the following table (run S2). The
trim search of the ac bench picks code 11 at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 10 18 18 18

   * - Code
     - 0 C (MHz)
     - 27 C (MHz)
     - 70 C (MHz)
     - Code
     - 0 C (MHz)
     - 27 C (MHz)
     - 70 C (MHz)
   * - 0
     - 1.342
     - 1.276
     - 1.184
     - 16
     - 2.394
     - 2.266
     - 2.099
   * - 1
     - 1.424
     - 1.353
     - 1.256
     - 17
     - 2.446
     - 2.315
     - 2.143
   * - 2
     - 1.503
     - 1.428
     - 1.325
     - 18
     - 2.498
     - 2.363
     - 2.188
   * - 3
     - 1.579
     - 1.500
     - 1.392
     - 19
     - 2.548
     - 2.411
     - 2.230
   * - 4
     - 1.653
     - 1.570
     - 1.456
     - 20
     - 2.597
     - 2.456
     - 2.273
   * - 5
     - 1.724
     - 1.637
     - 1.519
     - 21
     - 2.646
     - 2.502
     - 2.314
   * - 6
     - 1.793
     - 1.702
     - 1.579
     - 22
     - 2.693
     - 2.546
     - 2.354
   * - 7
     - 1.860
     - 1.765
     - 1.638
     - 23
     - 2.740
     - 2.589
     - 2.394
   * - 8
     - 1.926
     - 1.828
     - 1.694
     - 24
     - 2.786
     - 2.633
     - 2.432
   * - 9
     - 1.990
     - 1.887
     - 1.750
     - 25
     - 2.830
     - 2.674
     - 2.470
   * - 10
     - 2.052
     - 1.945
     - 1.804
     - 26
     - 2.875
     - 2.715
     - 2.509
   * - 11
     - 2.112
     - 2.003
     - 1.856
     - 27
     - 2.918
     - 2.756
     - 2.544
   * - 12
     - 2.172
     - 2.057
     - 1.907
     - 28
     - 2.960
     - 2.795
     - 2.580
   * - 13
     - 2.229
     - 2.111
     - 1.956
     - 29
     - 3.003
     - 2.834
     - 2.616
   * - 14
     - 2.286
     - 2.164
     - 2.005
     - 30
     - 3.044
     - 2.873
     - 2.651
   * - 15
     - 2.340
     - 2.216
     - 2.052
     - 31
     - 3.083
     - 2.910
     - 2.684

At 27 C the step is 6.0 % at code 0, 2.7 % at code 11 and 1.3 % at code 31,
so the trimmed cutoff at tt lands within about 1.4 % of 2 MHz. The cutoff
rises about as the tail current to the power 0.65, since the pair works in
moderate inversion.

3.2 Choice of K and Iu
----------------------

K and Iu were chosen so that tt trims near code 10 and both range rows keep
margin at 0 and 70 C. The range rows at every corner are given below (run S1).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Code 0, 0 C (MHz)
     - Code 0, 70 C (MHz)
     - Code 31, 0 C (MHz)
     - Code 31, 70 C (MHz)
   * - tt
     - 1.342
     - 1.184
     - 3.083
     - 2.684
   * - ss_cold
     - 1.169
     - 1.032
     - 2.664
     - 2.331
   * - ff_hot
     - 1.555
     - 1.371
     - 3.582
     - 3.114
   * - sf_cold
     - 1.277
     - 1.183
     - 0.411
     - 2.483
   * - fs_hot
     - 1.336
     - 1.127
     - 3.082
     - 2.672

Code 0 stays 14 % under the 1.8 MHz limit at ff_hot, 0 C. Code 31 reaches
2.331 MHz at ss_cold, 70 C, 6 % over the 2.2 MHz limit. Iu was raised from
0.233 uA (43 reference units) to 0.25 uA (40 units) because that point had
only 2 % of margin in an earlier session's schematic run. K = 12 keeps the
code-0 margin and puts tt at code 11. The collapse at sf_cold, 0 C is the
headroom wall of section 5, not a range shortfall.

4. Common-mode level
====================

vcm is 0.85 V. The trimmed response at tt, ss_cold, ff_hot and fs_hot stays
within every ac limit from vcm = 0.7 to 1.0 V (run S5), with the trimmed code
moving by at most two steps. At sf_cold the trim search stops with an error
from 0.7 to 0.95 V, and at 1.0 V it settles on a code whose cutoff is
0.14 MHz, because the pair is in triode (section 5).

Lowering vcm relieves the pair at sf_cold but not the g4 wall. In run S3 the
sf_cold cutoff peaks at 1.45 MHz at code 5 with vcm = 0.85 V, and at
2.52 MHz at code 26 with vcm = 0.65 V, after which g4 falls under its sink.
Run S6 shows the price. At vcm = 0.65 V code 31 at ss_cold, 0 C reaches only
2.17 MHz and at fs_hot 2.29 MHz. The level 0.85 V was kept, which is the centre
of the ss_cold window of 0.775 to 0.92 V that the headroom bench measured on
an earlier sizing of section 5.4 (earlier session, schematic, log not kept). That window was not measured again on the
adopted sizing, and THD was not measured against vcm.

5. Headroom of the level-shifted load
=====================================

5.1 Walls
---------

The input side of each transconductor drops Vsd1 + Vsd4, where
Vsd1 = Vsg1 - Vgs3 and Vsd4 = Vsg4 - Vgs6. Four conditions bound the stack:

- M1 and M2 saturated, Vsd1 >= Vdsat1 + 50 mV (tightest at fs_hot, 1.6 V,
  code 0).
- M4 and M5 saturated, Vsd4 >= Vdsat4 + 50 mV (tightest at fs_hot, 1.6 V,
  code 0).
- The cascode gate g4 = vdd - Vsd1 - Vsg4 above its sink's saturation
  (tightest at sf_cold, 1.4 V, code 31).
- The pair saturated, which needs the diode-side drain
  vdd - Vsd1 - Vsd4 above vcm - Vgs9 + Vdsat9 (tightest at sf_cold, 1.4 V).

Both Vsd1 and Vsd4 are a pfet gate drive less an nfet gate drive. Between
fs_hot and sf_cold the pfet threshold moves by about 0.19 V and the follower's
Vgs by about 0.12 V the other way, so each drop swings by about 0.3 V. Vsd1 runs from
0.13 V at fs_hot to 0.46 V at sf_cold at code 11 (table of section 5.2),
and the stack as a whole from 0.29 to 1.0 V. The followers' body effect also
raises Vgs3 by about 40 mV as the supply goes from 1.4 to 1.6 V (ff_hot, run
S1), which erodes the fs_hot wall at the top of the supply.

5.2 Device table
----------------

The operating point of gm3 in the filter at code 11, vcm = 0.85 V and each
corner's own supply is given below (run S4). Voltages are in volts, and
Vsg and Vsd are magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 8 8 8 8 8 8

   * - Corner
     - vdd
     - Vth1
     - Vsg1
     - Vgs3
     - Vsd1
     - Vth4
     - Vsg4
     - Vgs6
     - Vsd4
     - Vgs9
     - Vds9
   * - tt
     - 1.5
     - 1.034
     - 1.003
     - 0.697
     - 0.306
     - 0.848
     - 0.751
     - 0.394
     - 0.358
     - 0.554
     - 0.541
   * - ss_cold
     - 1.4
     - 1.088
     - 1.063
     - 0.709
     - 0.353
     - 0.937
     - 0.852
     - 0.424
     - 0.428
     - 0.589
     - 0.358
   * - ff_hot
     - 1.6
     - 0.956
     - 0.915
     - 0.680
     - 0.236
     - 0.727
     - 0.610
     - 0.340
     - 0.270
     - 0.513
     - 0.757
   * - sf_cold
     - 1.4
     - 1.118
     - 1.089
     - 0.633
     - 0.456
     - 0.965
     - 0.871
     - 0.330
     - 0.540
     - 0.543
     - 0.097
   * - fs_hot
     - 1.6
     - 0.925
     - 0.887
     - 0.756
     - 0.131
     - 0.703
     - 0.595
     - 0.436
     - 0.159
     - 0.562
     - 1.021

M1 and M4 sit just under their thresholds, in weak to moderate inversion.
The saturation margins Vds - Vdsat of the same run at codes 0 and 31 are given
below, in millivolts. M8 is the sink under g4 and M9 the diode-side pair
device.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Code
     - M1
     - M2
     - M4
     - M5
     - M8
     - M9
   * - tt
     - 0 / 31
     - 204 / 268
     - 208 / 263
     - 252 / 339
     - 328 / 239
     - 445 / 283
     - 513 / 359
   * - ss_cold
     - 0 / 31
     - 258 / 318
     - 252 / 305
     - 327 / 416
     - 196 / 110
     - 195 / 44
     - 336 / 185
   * - ff_hot
     - 0 / 31
     - 123 / 194
     - 150 / 205
     - 156 / 244
     - 468 / 377
     - 756 / 579
     - 721 / 559
   * - sf_cold
     - 0 / 31
     - 364 / 415
     - 344 / 402
     - 443 / 536
     - 111 / 291
     - 72 / -51
     - 67 / -58
   * - fs_hot
     - 0 / 31
     - 20 / 88
     - 50 / 107
     - 43 / 135
     - 559 / 470
     - 868 / 695
     - 985 / 820

At sf_cold, code 31 the sink M8 and the pair are out of saturation and the
follower current falls from 29 to 13 nA, so g4 no longer tracks d4. At
fs_hot, code 0 M1 and M4 keep less than the 50 mV that the headroom row asks
for.

5.3 Headroom bench
------------------

The headroom bench holds one transconductor under bench bias with the output
held at vcm and sweeps the supply from 1.2 to 1.6 V. The lowest good supply
per code (run S1) is given below, together with the condition that fails. A
value of 1.61 V means that no supply up to 1.6 V is good.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Corner
     - Code 0 (V)
     - Code 31 (V)
     - Limiting condition
   * - tt
     - 1.25
     - 1.33
     - met, share 1.016 at code 0, 1.6 V
   * - ss_cold
     - 1.32
     - 1.40
     - met, g4 margin 52 mV at code 31, 1.4 V
   * - ff_hot
     - 1.61
     - 1.30
     - share 1.023 at code 0, 1.6 V
   * - sf_cold
     - 1.49
     - 1.56
     - code 31, 1.4 V: g4 margin -52 mV, pair margin -107 mV, share 0.803.
       Code 0, 1.4 V: share 0.964
   * - fs_hot
     - 1.61
     - 1.22
     - code 0, 1.6 V: M1 margin -30 mV, M4 margin -12 mV, share 1.035

The bench also prints the least margin of M1, M2, M4 and M5, and of M4
alone, over 1.4 to 1.6 V at both codes, which the project's rows
pfet_saturation and cascode_diode_saturation judge. The values (run S1) are
given below, in millivolts.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - pfet_margin_mv
     - m4_margin_mv
     - Least device
   * - tt
     - 81.1
     - 184.9
     - M5, code 31
   * - ss_cold
     - 61.5
     - 236.2
     - M5, code 31, 1.4 V
   * - ff_hot
     - 72.7
     - 101.5
     - M1, code 0, 1.6 V
   * - sf_cold
     - -12.5
     - 356.5
     - M5, code 31, 1.4 V
   * - fs_hot
     - -30.1
     - -11.8
     - M1, code 0, 1.6 V

At sf_cold the output-side cascode M5 loses saturation too, because its drain
is held at vcm while its source sits 0.48 V under the 1.4 V supply at
code 31.

The share is the diode-side current over half the tail. It follows the
difference between the diode-side drain d4 and the held output, through the
pair's output conductance, at about 6 % per volt. d4 sits high at fs and ff
and low at sf, so the share rule fails at three corners for the same reason
as the saturation walls.

5.4 Sizings tried
-----------------

Every sizing tried is listed below with the headroom figure at tt, ss_cold,
ff_hot, sf_cold and fs_hot in that order. Attempts 1 to 4 were run in
earlier sessions whose logs were not kept, and attempt 5 was run on
2026-12-25 in a scratch copy. All are schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 8 42 22 28

   * - No.
     - Sizing
     - vdd_min_v (V)
     - Outcome
   * - 1
     - M1 4/0.25, M4 8/0.18, M3 0.42/2, M6 20/0.15
     - 1.32 1.42 1.61 1.57 1.61
     - first cut
   * - 2
     - M1 16/0.25, M4 24/0.18, M3 5/0.5, M6 40/0.15
     - 1.30 1.38 1.61 1.52 1.61
     - Vsd1 spreads from 0.05 to 0.47 V against a window of 0.13 to 0.44 V
   * - 3
     - M1 8/0.25, M4 16/0.18, M3 1.5/0.5, M6 40/0.15
     - 1.30 1.39 1.61 1.54 1.61
     - as attempt 2
   * - 4
     - M1 32/1, M4 16/0.18, M3 0.42/8, M6 40/0.15, XC1 0.72 pF
     - 1.33 1.40 1.61 1.56 1.61
     - adopted, mirror copy sigma 2.2 % (section 7)
   * - 4a
     - attempt 4 with M4 48/0.18, M3 0.42/16, M6 2/0.5
     - not recorded
     - THD -34.5 dB at fs_hot, M4 in triode
   * - 4b
     - attempt 4 with M4 48/0.18, M6 8/0.15, XC2 13.7 x 13.7
     - tt fails, share 1.024 at code 0, 1.6 V
     - sf_cold trims (code 31 at 2.45 MHz) but THD -35.5 dB there
   * - 4c
     - attempt 4 with the pair 5.25/3
     - share unchanged
     - transconductance peaking 4.9 dB, rejected
   * - 5
     - attempt 4 with the pair 7/4 and C2 retuned to 1.64 pF
     - 1.33 1.40 1.30 1.52 1.61
     - ff_hot met and offset sigma 3.6 mV, but mirror_stability reads 13.2
       to 19.3 dB at every corner, rejected. The source of the peak was not
       isolated.

No sizing closes the window between the fs_hot and sf_cold walls, because a
shift that saves M1 and M4 at fs_hot puts the stack above 1.4 V at sf_cold.
The headroom row and the sf_cold rows stay open with the figures of run S1.
A follower whose shift tracks the pfet threshold would remove the spread, but
the nfet followers are part of the plan.

6. Pole quality factor
======================

With C1/C2 = 2 the first AC run at tt gave Q = 0.82 (ac and stability
benches in an earlier session, schematic, logs not kept). The transconductors'
excess phase at 2 MHz is -6.4 degrees at code 0 and -2.2 degrees at code 31,
and their transconductance falls by 3 dB at 13 and 40 MHz, which the mirror
sets. C1/C2 was raised to 8/3, which gives Q = 0.703 at tt (run S1).

7. Design failures
==================

Each failure met so far is listed with its cause and fix. The before and
after figures of the first three rows come from earlier sessions' schematic
runs, whose logs were not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Passband gain spread of about 1.5 dB and THD down to -30 dB over
       mismatch
     - The 8/0.25 mirror pfets copied with 9.9 % sigma. The error unbalances
       the pair, so Gm is about gm (1 + e/2), and the offset raises the second
       harmonic.
     - Mirror pfets 32/1 with a 0.72 pF bypass, copy sigma 2.2 %. The gain
       sigma fell from 0.61 to 0.17 dB.
   * - Q of 0.82 at tt
     - excess phase of the transconductors (section 6)
     - C1/C2 = 8/3
   * - Code 31 at ss_cold, 70 C with 2 % of range margin
     - Iu of 0.233 uA
     - 40 reference units in place of 43, Iu = 0.25 uA
   * - False operating point of the output buffer
     - The kit's pw2dn diode on the buffer's output breaks the current
       balance at that node in ngspice's operating point, by up to 1 uA.
     - The diode was removed from the netlist, and its 25 fF is left out.
   * - Trim search and range bench lost their vectors between codes
     - Each new analysis makes a new current plot, so vectors of the previous
       plot were out of reach.
     - The vectors kept across runs live in the const plot, and the deck
       returns with ``setplot $curplot``.
   * - Supply bench printed extra figures
     - ``meas`` printed intermediate results under names that the sign-off
       judged.
     - The mean current is a time-weighted mean on a linearized grid.
   * - Measurement script could not be included with ``source``
     - ``source`` of a control script loads a new circuit.
     - The measurements are included as ``.control`` blocks.
   * - Device-table bench stopped with "no such device or model name"
     - ngspice does not expand a variable inside an @ vector name, so a loop
       over devices built the path ``@m.xdut.xgm3.``.
     - The path is built as a string with ``set`` and then read through the
       variable.
   * - Trim search at sf_cold with vcm = 1.0 V settles on code 29, whose
       cutoff is 0.14 MHz (run S5)
     - The cutoff collapses at both ends of the code range, so it rises from
       code 0 to code 31 and the search's rise check passes.
     - none yet. The rows fail that cutoff, so nothing is passed by it.
   * - Sink under g4 and the pair out of saturation at sf_cold, code 31
     - the headroom wall of section 5
     - none found, the row is open
   * - M1 and M4 margins under 50 mV at fs_hot, code 0, 1.6 V
     - the headroom wall of section 5
     - none found, the row is open
