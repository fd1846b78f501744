=================
Duntra datasheet
=================

Trimmable 2 MHz second-order Butterworth gm-C low-pass filter, SKY130
======================================================================

1. Description
==============

Duntra is a second-order Butterworth low-pass gm-C filter for the baseband
channel of a low-IF receiver. Its cutoff is 2 MHz, held within 4 % after a
5-bit trim of the bias that is chosen at the operating corner. It runs from
1.4 to 1.6 V over 0 to 70 C on SKY130 and drives the 2 pF sampling
capacitor of the next stage. Four identical transconductors and two MIM
capacitors form a two-integrator loop, and a source follower buffers the
second integrator's node to the output.

Each transconductor is an NMOS differential pair loaded by a level-shifted
cascode PMOS mirror. Source followers held in subthreshold drive the gates
of the diode and cascode pfets, so the input side of the mirror drops two
saturation voltages instead of two gate voltages. This keeps every pfet
saturated at 1.4 V, where a stacked-diode cascode mirror runs out of supply
at the slow and cold corner.

The blocks and their topologies are listed in the following table.

==========  =====================================================  ==================================
Block       Topology                                               Function
==========  =====================================================  ==================================
ota         nfet_01v8_lvt differential pair (7/8 um, deep n-well,  transconductor, four in the loop
            body on the tail) with a level-shifted cascode
            pfet_01v8 mirror load. Its nfet_01v8 level shifters
            keep their bulk on the substrate, so body effect sets
            the shift.
bias_gen    reference diode of 40 units and a series-parallel      unit current Iu = iref/40 and the
            pfet current divider (1/31 of a 1 uA feed)             31 nA follower-sink bias
trim_dac    binary-weighted current DAC, 10 fixed units and        tail current Iu (10 + code) of
            1, 2, 4, 8 and 16 switched units per tail, every       each transconductor
            trim pin through a Schmitt trigger with a pull-down
out_buffer  nfet_01v8_lvt source follower in deep n-well, body     drives the 2 pF load from lp
            tied to its source, 14 uA sink
==========  =====================================================  ==================================

The signal path and the bias are shown below. C1 holds 28 and C2 holds 9
units of cap_mim_m3_1 of 7.95 x 7.95 um.

::

                   +-----+  int         +-----+  lp
   in  ----------->|+ gm1|----+-------->|+ gm3|----+------+----[out_buffer]---> out
   vcm ----------->|-    |    |   vcm ->|-    |    |      |                      2 pF
                   +-----+    |         +-----+    |      |
                   +-----+    |         +-----+    |      |
   lp  ----------->|- gm2|----+   lp -->|- gm4|----+      |
   vcm ----------->|+    |    |   vcm ->|+    |           |
                   +-----+    C1        +-----+           C2
                              3.67 pF                     1.18 pF

   iref --->[bias_gen]--- nref ---->[trim_dac]--- tail1..tail4 ---> gm1..gm4
                      \-- nbs  ---> follower sinks of gm1..gm4
   trim0..trim4 ------------------->[trim_dac]

Every figure of this datasheet names the run that made it. The runs are
listed in section 2 of the Duntra design notes. "Extracted" means that the
four transconductors are the netlist that Magic extracts from the drawn core
(capacitance only), with their well junctions beside them, while the bias
generator, DAC and buffer are schematics. "Model" means the Verilog-A
transconductor in each transconductor's place, with parameters
characterised on the extracted core at the same corner.

2. Pins
=======

The pins of the top subcircuit ``duntra`` (``spice/duntra.sp``) are listed
in the following table. Levels are those of run L1 (``signoff sim
benches/design.toml pin_levels --corner C``, extracted) at the five corners
of section 6.

==========  =========  ===========================================================
Pin         Type       Level and drive
==========  =========  ===========================================================
vdd         supply     1.4 to 1.6 V, 45.4 to 46.4 uA at code 10 with iref
vss         ground     0 V, substrate and every nfet bulk
in          input      vcm plus the signal, 100 mVpp single-ended for the thd row,
                       gate input, driven through 1 kOhm in every bench. The thd
                       row holds with the DC level at vcm, and section 10 gives
                       where it fails from 20 mV below to 40 mV above vcm
vcm         input      0.85 V, 0.84 to 0.87 V, gate input of all four
                       transconductors, driven through 1 kOhm
out         output     DC 0.32 (ss_cold) to 0.43 V (ff_hot), 0.37 V at tt, the
                       follower's level below lp, with a 2 pF load
iref        input      10 uA sunk into the pin from a source at vdd, with the pin
                       at 0.50 (ff_hot) to 0.59 V (ss_cold), 0.55 V at tt
trim0       input      trim bit 0 (LSB), 0 V or vdd through up to 1 kOhm, Schmitt
                       trigger input with a pull-down, so an open pin reads 0
trim1..3    input      trim bits 1 to 3, as trim0
trim4       input      trim bit 4 (MSB), as trim0
==========  =========  ===========================================================

3. Absolute maximum ratings
===========================

Every device of the filter is a 1.8 V device of the kit, so the ratings
below are those of the kit's 1.8 V devices. The filter was not simulated
beyond its operating conditions, so these are stress limits only.

=========================================  =====================  ==============================
Quantity                                   Limit                  Basis
=========================================  =====================  ==============================
Supply vdd to vss                          1.95 V                 highest supply of the kit's
                                                                  1.8 V cell corners
                                                                  (ff_n40C_1v95)
Any pin                                    vss - 0.3 V to         forward bias of the pin's
                                           vdd + 0.3 V            junctions
=========================================  =====================  ==============================

4. Recommended operating conditions
===================================

The filter meets every binding row of section 7 under the conditions in
the following table, as run at the five corners of section 6.

======================  ===================  =====================================================
Quantity                Range                Note
======================  ===================  =====================================================
Supply vdd              1.4 to 1.6 V
Temperature             0 to 70 C            the trim must be repeated as section 9.1 says
iref                    10 uA                from a source at vdd, errors in section 11
vcm                     0.84 to 0.87 V       section 10
Trim pins               0 V or vdd           an open pin reads 0, thresholds in section 5
Signal at in            100 mVpp             single-ended, DC level at vcm. From 20 mV
                                             below to 40 mV above vcm the thd row fails
                                             at some corners (section 10)
Source impedance        1 kOhm               at in, vcm and each trim pin
Load at out             2 pF                 MIM capacitor of the next stage
======================  ===================  =====================================================

5. Trim code
============

The 5-bit code scales every tail current together, from 10 Iu at code 0 to
41 Iu at code 31, with Iu = iref/40 = 0.25 uA. The cutoff rises with every
code at every corner and temperature (run V1). The trim pins are listed in
the following table.

=====  ======  ===================  ===================
Pin    Bit     Tail units when set  Tail current added
=====  ======  ===================  ===================
trim0  0, LSB  1                    0.25 uA
trim1  1       2                    0.5 uA
trim2  2       4                    1.0 uA
trim3  3       8                    2.0 uA
trim4  4, MSB  16                   4.0 uA
=====  ======  ===================  ===================

At tt and 27 C the filter trims at code 9. The codes chosen at the other
corners and temperatures are those of section 9.

Each trim pin feeds a Schmitt trigger with a pull-down, and the trigger
drives the set and clear lines of its bit at full rail. The input levels
are given in the following table (run I1, ``signoff sim
benches/design.toml input_levels --corner C --samples 0``, schematic).

=======================================  ======================================
Quantity                                 Value over the five corners
=======================================  ======================================
Rising threshold                         0.877 V (sf_cold) to 1.138 V (fs_hot)
Falling threshold                        0.443 V (sf_cold) to 0.692 V (fs_hot)
Hysteresis                               433 to 448 mV
Pull-down current with the pin high      1.61 uA (ss_cold) to 2.66 uA (ff_hot),
                                         from the pin's driver
Pin capacitance                          28.6 fF low, 2.9 fF high at most
=======================================  ======================================

vdd/2 lies inside the hysteresis at every corner, so a pin at mid-supply
keeps the state that it had. A pin held at mid-supply from power-up reads
0. A pin at mid-supply draws up to 10.9 uA from vdd through its trigger
(ff_hot, run B1).

6. Electrical characteristics
=============================

The five corners of the sign-off are listed in the following table. The
range rows and the headroom row also run at 0 and 70 C at every corner.

=========  =======  ======  ======  ===================================
Corner     Process  Supply  Temp    Passives
=========  =======  ======  ======  ===================================
tt         tt       1.5 V   27 C    typical
ss_cold    ss       1.4 V   0 C     resistors and capacitors high
ff_hot     ff       1.6 V   70 C    resistors and capacitors low
sf_cold    sf       1.4 V   0 C     typical
fs_hot     fs       1.6 V   70 C    typical
=========  =======  ======  ======  ===================================

.. include:: characteristics.rst

7. Results against the specification
====================================

.. include:: results.rst

The drawn transconductor core (pair, mirror, followers, follower sinks and
bypass capacitors) has an area of 3128 um^2 with zero DRC errors and an LVS
match (run S2, ``signoff run signoff/ota.toml``). The level_shift_loops_drawn
row of that run reads 0 % overshoot at every corner on the extracted core.
Every matched row of the core is one diffusion with its dummies in it, and
the finger orders give both devices of a pair the same distances to the
diffusion edges, so the kit's stress terms leave the mirror's copy within
0.64 % at every corner (row mirror_stress, run S1, finger-level schematic).
Two cores abutted side by side, or flipped edge to like edge, pass Magic's
full rules and the kit's KLayout deck (run L2, ``make pair-drc``).

The planted faults are each caught by the sign-off. The circuit fault
sink_divider_one_unit (the follower-sink divider with one unit in its
series branch) fails the headroom row, and damping_tail_short_unit (nine of
the ten fixed units in the DAC's tail array 4) fails the model_agreement
row (run S1). The layout fault bypass_plate_on_d2 fails LVS (run S2).

8. Typical curves
=================

The trimmed response at the five corners is shown below (run P1, ``make
curves``, extracted). Each corner runs at the code that its own trim search
picks.

.. image:: response.png
   :width: 640

The model's cutoff against code at the five corners and at 0, 27 and 70 C
is shown below (run V1, ``make sweep``, model). The grey lines mark the
4 % window around 2 MHz and the range limits of 1.8 and 2.2 MHz.

.. image:: sweep.png
   :width: 640

THD against tone frequency at 100 mVpp and against amplitude at 200 kHz,
at tt and sf_cold, is shown below (run H1, ``make thd-curves``, extracted).
The dashed line marks the -40 dB limit of the thd row. At 100 mVpp THD
passes -40 dB near 350 kHz at both corners, and at 200 kHz it passes
-40 dB near 150 mVpp at sf_cold. HD2 leads, because the core is driven
single-ended.

.. image:: thd.png
   :width: 640

.. include:: thd.rst

The drawn transconductor core is shown below (``make png`` from the GDS of
``make layout``).

.. image:: ota_layout.png
   :width: 480

9. Trim procedure and error budget
==================================

9.1 Procedure
-------------

The code is chosen at the operating corner, with iref, vcm, the DC level
of in and the supply at their operating levels. A tone at 2 MHz and one at
100 kHz are applied at in, and the cutoff lies above 2 MHz when the gain at
2 MHz is within 3 dB of the gain at 100 kHz. The code is found bit by bit
from the MSB. A bit is kept when the cutoff is still below 2 MHz with it
set, which takes five measurements. A sixth compares the result with the code above it, and
the code nearer 2 MHz in gain is kept. The benches' own search
(``benches/measure/trim.ctl``) does the same with AC runs, measures codes 0
and 31 first to check the range, and measures both neighbours of the result
to check that they bracket 2 MHz, so it needs up to ten runs.

The trim must be repeated when the die temperature moves. A code chosen at
27 C and held at 0 or 70 C leaves the cutoff 4 % to 10 % off 2 MHz (run
V1), 0.16 % to 0.27 % per kelvin. With the trimmed error below, the
code holds the 4 % limit within about 8 K of the temperature at which it
was chosen.

9.2 Error budget
----------------

The cutoff of the model after trim, at every corner and temperature, is
given below (run V1, ``make sweep``). Section 12 of the Duntra design notes
describes the run.

.. include:: sweep.rst

The terms of the error budget are given in the following table.

======================================  ==========================  =======================
Term                                    Bound                       Source
======================================  ==========================  =======================
Trim resolution, half the step at the   2.5 % (ff_hot, 0 C, code    run V1, model
trimmed code                            3)
Trimmed error, worst of 15 corner and   1.87 % (ff_hot, 27 C)       run V1, model
temperature points
Trimmed error of the transistors at     1.985 to 2.029 MHz,         run S1, extracted
the five corners                        -0.8 % to +1.4 %
Model against transistors, trimmed      0.12 % (sf_cold)            run S1, model against
code                                                                extracted
Model against transistors, every code   1.25 % (code 31, 0 C)       run V1, model against
at tt, 0 to 70 C                                                    extracted
Frequency reference of the trim         2.0 % allowed, the 4 %      arithmetic on the
                                        less the worst trimmed      rows above
                                        error and the model error
Temperature after trim                  0.16 % to 0.27 % per        run V1, model
                                        kelvin, 8 K allowed
======================================  ==========================  =======================

A steady error of iref moves every tail current together, and the trim
absorbs it while the code range still brackets 2 MHz. The range margins of
the transistors below bound the iref error that the trim can take. Section
11 gives the codes that the trim reaches with iref 10 % low and high on the
transistors.

.. include:: range_margins.rst

10. Common-mode window
======================

vcm must stay within 0.84 to 0.87 V, so a source that sets it at 0.85 V may
err by 10 mV down and 20 mV up. The window is set by the headroom of the
transconductor's load, not by the filter response. At 0.83 V and below no
supply up to 1.6 V is good at fs_hot, because at 70 C, code 0 and 1.6 V the
input share of the tail leaves its 2 % limit. At 0.88 V the lowest good
supply at sf_cold is 1.41 V, because at 0 C, code 31 and 1.4 V the output
cascode runs out of drain voltage. The lowest good supply against vcm at
every corner is given in section 4 of the Duntra design notes (run D12,
extracted). THD moves by less than 1 dB from 0.80 to 0.90 V except at
sf_cold and 0.90 V (run D5, extracted).

The filter passes DC, so int and lp follow the DC level of in, and the
pairs of the damping transconductors see its difference from vcm. The thd
row holds with the DC level of in at vcm. It fails with that level 20 mV
below vcm at 0 C on ff transistors, at 1.4 and at 1.6 V, where the trimmed
code is low and the pairs run in weak inversion, and with it 40 mV above a
vcm of 0.87 V at sf_cold, where the output cascode M5 of gm1 leaves
saturation on the signal's peaks (Duntra design review, finding 43). Run D13
(extracted) ran each corner at its own supply and temperature with vcm at
0.85 V only. There the thd row holds from 20 mV below to 40 mV above vcm,
and at 30 and 40 mV below vcm THD reaches -38.7 and -37.5 dB at sf_cold.
An AC-coupled source should therefore be biased from vcm itself.

The cutoff moves with the DC level of in, so the code is chosen again when
that level changes (section 9.1).

11. Behaviour with bad inputs
=============================

The filter was run with each of its inputs wired wrongly, one at a time.
A missing reference leaves every node clear of the rails, and a reference
10 % off is absorbed by trimming again. A trim pin left open reads 0, and
one at mid-supply reads 0 or 1 through its Schmitt trigger, so nref holds
and the cutoff moves only by the step of that bit.

.. include:: bad_inputs.rst

12. Open items
==============

Every row of the specification is built and measured. The items below
stand open in the sign-off's pending list.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Item
     - Best figure
     - Reason
   * - thd_500k, a row of the project's own
     - -35.9 dB at sf_cold against at most -40 dB, -39.3 dB at fs_hot, the
       best corner (run S1, extracted).
     - HD2 of the single-ended core, which grows with the tone frequency.
       Three recorded attempts each broke a wall at 1.4 V (section 13 of
       the Duntra design notes).
   * - thd_stretch
     - -45.4 dB at sf_cold against at most -46 dB (run S1, extracted). The
       other four corners reach -46.4 dB or better. THD is worse at 0 C on
       ff, tt and fs transistors than at the five corners, and the row is
       missed there as well (Duntra design review, finding 43).
     - A stretch row, which gates nothing.
   * - The start-up calibration loop and its rows (calibrated_cutoff,
       calibrated_cutoff_mismatch, logic_bench, logic_reset, logic_routing,
       logic_slack_slow, logic_slack_fast)
     - Not built.
     - Until it is, the code is chosen at the operating temperature as
       section 9.1 says.
