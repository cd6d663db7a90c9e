Error amplifier layout
======================

``make layout`` runs ``layout/error_amp.tcl`` in Magic and writes ``build/gds/error_amp.gds``;
the GDS is built, never committed. The script takes the devices from the amplifier's schematic
and places each finger as one cell from the kit's own generators, in rows stacked from the
bottom in the order that the script lists: the supply feedforward's resistor and capacitor, the
stage-one unit array, the switches and bias devices, the PMOS mirrors and the input pair, and
under the Miller capacitor the output block of FF3, stage two and the C_F path. C_M, C_F and the
kickback capacitor are the kit's MIM units, the resistors kit segments of 27 um in series.

Every row has a tap strip below it: p-taps to VSS under the NMOS, resistor and capacitor rows,
n-taps to the well's own net under the PMOS rows. The input pair sits in a well at tail1, the
FF1 and FF2 pair in one at tailf, the follower copy xhfol in one at gh; FF3's pair and every
other PMOS share wells at VIN. The substrate is tapped to VSS alone. Gates leave upwards and
sources and drains downwards on metal2, each to one metal3 track for its net in the channel
between rows; n1, out, cmn and p3 take the track next to their own row and keep a free track
beside it. A net on more than one track runs on a metal4 spine over the rows, and the ports are
metal4 labels at the upper ends of their spines. Dummies have gate, source and drain tied to the
rail, so that LVS drops them.

In the patterns D is a dummy, and A, B and C stand for the devices in the order listed unless
the row names its letters.

.. list-table:: Matched arrays
   :header-rows: 1

   * - array
     - devices
     - pattern
     - reason
   * - input pair
     - xinfb, xinref, xinss, four 10/2 um units each
     - D ABCCBA ABCCBA D, in its own well
     - the offset that the trim must cover
   * - stage-one loads, n1 sinks, boosts, ramp feedforward
     - xloada, xloadb, xn1a, xn1b, xboa, xbob, xrfd, xrfm, 38 units of 2/10 um
     - 19 columns in four rows, each column with one side of a pair above the other, the second
       half of the columns with its rows swapped, D at every row end
     - the 9:1 and 8:1 ratios into n1 hold by construction, and both sides of each pair share
       their centroid
   * - FF3 pair
     - xf3fb, xf3ref, xf3ss, four 10/0.5 um units each
     - D ABCCBA ABCCBA D
     - the FF3 path's offset into N2
   * - FF3 mirrors
     - xf3da, xf3db, xf3sink, xf3copy, 4, 4, 8 and 4 units of 8/4 um
     - D CBACBASSSS SSSSABCABC D, with A xf3da, B xf3db, S xf3sink, C xf3copy
     - the 2:1 output mirrors, with the output units in the middle next to stage two
   * - n1 PMOS mirror
     - xn1d, xn1o, eight 4/8 um units each
     - D ABBA ABBA D over D BAAB BAAB D
     - the n1 mirror's balance, which the calibration trims
   * - stage-two mirror, replica mirror
     - xm3, xm4 (four 8/2 um units each), xhm3, xhm4 (two each)
     - D AABBBBAA D, D ABBA D
     - stage two's current and its half-size copy
   * - FF3 PMOS mirror
     - xf3pd, xf3src, 4 and 8 units of 4/1 um
     - D ABABBBBBBABA D
     - the 1:2 ratio of the FF3 source
   * - FF1 and FF2 pair
     - xffb, xfref, xfss, two 10/0.5 um units each
     - D ABCCBA D, in its own well
     - the push and pull into n3
   * - stage-two sinks
     - xm5, xhm5 (9/4 um units), xnsd (4/4 um units)
     - D HNHNMMMMMMMMNHNH D, with M xm5, H xhm5, N xnsd
     - the sink ratios from the long source, with the output units in the middle
   * - C_M
     - xcm1 to xcm8, 25 um units
     - two rows of four, each upper unit joined plate to plate to the one below
     - 10 pF in kit units

The output block was first drawn in the middle of the stack, and its nets ran over most of the
cell's height: extracted, out carried 170 fF, n3 97 fF and the C_F node 49 fF, against the 30 fF
and 20 fF that the schematic estimated for out and n1, and the loop's margin at 20 mA fell from
54.8 degrees on the schematic (CI run of 97fca07) to 44.6 degrees extracted at tt (CI run of
705c501, the first floorplan). Stage two, FF3 and the C_F path now share the rows under C_M,
with their output units in the middle of each array and C_F in the resistor row beside r2 and
r3. Extracted from this layout (the sign-off's extraction), out carries 96 fF, n3 34 fF, the C_F
node 23 fF, n1 41 fF, f3a 106 fF and f3b 98 fF. In loop bench runs on the extracted netlist
while drawing, adding 20 fF to one net at a time at tt and -20 C moves the 20 mA margin by 0.55
degrees on out or on the C_F node and by under 0.06 degrees on n3, n1, p2, p3, f3a and the
stage-two source. The floorplan also couples fbg to the C_F node by 2.8 fF (0.08 fF before),
which adds about 0.7 degrees at tt and -20 C: without it the margin there reads 44.7 degrees.
The matching cost of the output block is that xf3da stands further from the sink units than
before, so a linear gradient still cancels but a curved one less well.

Checks, from the project's root: ``signoff run signoff/error_amp.toml`` runs the kit's KLayout
deck on one thread and Magic's full rules, extraction and LVS, the amplifier's own offset bench
on the extracted netlist at every corner with eight samples, and the planted layout fault (two
centre units of the FF3 output sink strapped as the copy mirror's), which LVS catches. The cell
measures 73,686 um2. Antenna rules are not run. The cell is about three times as tall as it is
wide, because channels take about half of its height.

.. image:: error_amp_layout.png
