=================
FURL primitives
=================

The primitives are drawn by the project's own generators in furl/layout from the
kit's SG13_dev PCells, with device sizes read from the cell netlists in cells/.
Each has an xschem schematic and symbol, and a test case in tests/cases that is a
fixed parameter set, drawn by ``make layout`` and signed off by
``signoff run signoff/furl.toml``. The figures below come from that run on the
commit that carries this file, unless a row names another command.


1. Substrate guard ring
=======================

1.1 Design
----------

furl_guard_ring draws a closed tap ring around a given region. A p+ ring
(Activ under pSD, outside NWell) ties the p-well and substrate, and an n+ ring
(Activ in NWell) ties an n-well, whose NWell covers the whole ringed region. The
ring is drawn from plain layers rather than from the kit's ptap1 and ntap1,
because those carry the Substrate marker and nBuLay, which would turn each piece
into a device of its own. Without nBuLay the NBL.a width of 1 um does not apply.
Its geometry is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Ring width (Activ and Metal1)
     - 0.36 um
     - Cnt.a + 2 Cnt.c = 0.30 um, with margin
   * - pSD enclosure of the p+ ring
     - 0.03 um
     - pSD.c1
   * - NWell enclosure of the n+ ring
     - 0.31 um
     - NW.c
   * - Contacts
     - 0.16 um at 0.36 um pitch, trimmed at the corners
     - Cnt.a, Cnt.b1

1.2 Test case
-------------

The test case rings one sg13_lv_nmos (W = 1 um, L = 0.13 um) with 0.6 um of
clearance, so that LVS has a device to compare. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - d
     - drain
   * - g
     - gate, contacted above the diffusion
   * - s
     - source
   * - sub
     - ring, substrate and NMOS bulk

The cell is 2.79 um by 3.96 um (11.05 um2), has no DRC marker on the kit's
full deck (LU.b included), and matches its schematic in LVS with one device and
four ports.


2. CMOS switch
==============

2.1 Design
----------

furl_switch is a transmission gate with its own inverter for the complementary
gate. The NMOS pass device and the inverter NMOS lie in a p+ substrate ring
(vss), the PMOS pass device and the inverter PMOS in an n+ well ring (vdd). The
channel strips of the two pass devices are joined on Metal2 across the gap
between the rings, and strips of the same net on Metal3. The ports and device
sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - a, b
     - switched terminals
   * - en
     - enable, active high
   * - vdd, vss
     - supply, tied to the well ring and the substrate ring

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Fingers
   * - MN
     - pass NMOS
     - 5 / 0.13 um
     - 2
   * - MP
     - pass PMOS
     - 10 / 0.13 um
     - 2
   * - MNI
     - inverter NMOS
     - 0.5 / 0.13 um
     - 1
   * - MPI
     - inverter PMOS
     - 1 / 0.13 um
     - 1

The cell is 6.97 um by 14.95 um (104.2 um2), has no DRC marker on the kit's
full deck, and matches its schematic in LVS with four devices and five ports.
Extraction keeps wire resistance on this cell (31 resistors, 10.6 fF).

2.2 On-resistance
-----------------

The switch_ron bench holds 1 mV across the enabled switch at common levels of
0.4, 0.6 and 0.8 V and divides by the current. Each level is a stretch row of
the project's own with a limit of 5 kOhm, because 5 kOhm on a 250 fF unit
capacitor is a time constant of 1.25 ns and settles to 0.01 % within the 20 ns
of the phase budget left for non-overlap and switch delay. The extracted
figures at the five locked corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.6 V
     - 0.8 V
   * - tt
     - 399 Ohm
     - 927 Ohm
     - 513 Ohm
   * - ss_cold
     - 534 Ohm
     - 3811 Ohm
     - 714 Ohm
   * - ss_hot
     - 486 Ohm
     - 1348 Ohm
     - 664 Ohm
   * - ff_cold
     - 338 Ohm
     - 673 Ohm
     - 390 Ohm
   * - ff_hot
     - 327 Ohm
     - 463 Ohm
     - 378 Ohm

The mid level is the worst at every corner, because both pass devices are then
near threshold. The first drawn sizes (2 and 4 um, one finger) gave
10.1 kOhm at ss_cold in the same sign-off bench, so the pass devices were
widened to 5 and 10 um in two fingers, which gives 3.8 kOhm there.

2.3 Hand calculation
--------------------

``python3 -m furl.studies.switch_ron`` runs the bench deck on the schematic
netlist at tt and 27 C, and an operating point with both ends at 0.6 V, where
the on-resistance is 1 / (gds_n + gds_p). The comparison is listed below, and
tests/test_switch_ron.py holds the two within 10 %.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gds of MN
     - 566.0 uS
   * - gds of MP
     - 529.0 uS
   * - 1 / (gds_n + gds_p)
     - 913.3 Ohm
   * - Bench, schematic netlist
     - 913.2 Ohm
   * - Bench, extracted netlist
     - 927.4 Ohm

The extracted figure is 1.5 % higher because of the wire resistance. The same
test runs the bench on a 2 kOhm resistor in place of the switch and requires
2 kOhm back, so a scale or sign error of the bench arithmetic fails.


3. Cascode current mirror
=========================

3.1 Design
----------

furl_mirror_cascode is a low-voltage (wide-swing) cascode mirror of ratio 1:N.
The source devices sit in one row as single-finger units, with the input units
spread among the output units (B A B for 1:2) and a dummy unit at each end. The
cascodes sit in a second row, unit above unit, so every column is one stack of
source and cascode joined by a straight Metal2 strap. The input cascode's drain
is the mirror input and drives the gate line of the sources, so both source
devices see the Vds that vcas sets. The cascode gate is a pin, because the bias
generator drives it in the OTA. The generator draws NMOS mirrors in a p+ ring and
PMOS mirrors in an n+ ring, takes the ratio from the test case and every size
from the netlist. It refuses a ratio below 1, a ratio that the netlist does not
hold, a finger below the kit's minimum size and a dummy count that cannot be
split over both row ends. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - iin
     - input current, into the drain of the input cascode
   * - iout
     - output current, N times iin
   * - vcas
     - cascode gate bias
   * - vss
     - source rail, tied to the ring and the bulk

The test case is an NMOS 1:2 mirror of 5/2 um units, the size class of the OTA's
cascodes. Its devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Units
   * - MI
     - input source
     - 5 / 2 um
     - 1
   * - MO
     - output source
     - 10 / 2 um
     - 2
   * - MCI
     - input cascode
     - 5 / 2 um
     - 1
   * - MCO
     - output cascode
     - 10 / 2 um
     - 2
   * - MDS, MDC
     - dummies of the source and cascode rows, all terminals on vss
     - 10 / 2 um each
     - 2 each

The cell is 17.78 um by 16.18 um (287.8 um2), has no DRC marker on the kit's
full deck, and matches its schematic in LVS with six devices after parallel
units are merged and four ports. Extraction gives 16.9 fF of wiring
capacitance.

A second test case, furl_mirror_cascode_p, draws the same 1:2 mirror of 5/2 um
PMOS units with vdd as its rail, in an n+ ring. The pSD of each PMOS row is
drawn as one box over all units, because the units' own implants would leave
slots narrower than the pSD spacing rule. The cell is 307.1 um2 and clean in
DRC and LVS. Its bench, benches/mirror_p.sp, is the PMOS image of the mirror
bench with the output 0.3 V and 0.6 V below vdd. No row holds it, because the
test case is no size of the OTA, so sign-off skips it.
``signoff sim signoff/furl.toml mirror_p`` on the extracted netlist gives
-3.5 to -9.1 % of output current error at 0.3 V of headroom (worst at ss_hot),
-0.10 to +0.03 % at 0.6 V, and 2.61 to 4.73 MOhm. Units of 5/2 um at 7.7 uA
therefore do not fit the 0.3 V that the swing budget gives two stacked PMOS
devices. The OTA's PMOS stacks are sized by the sizing code, and their rows
come with them.

3.2 Output current and resistance
---------------------------------

The mirror bench drives 7.7 uA into iin and holds iout at 0.3 V and 0.6 V. The
cascode gate comes from a replica source unit at 7.7 uA plus 0.2 V, so that the
source devices keep their Vds at every corner (178 to 182 mV at the five
corners, from ``python3 -m furl.studies.mirror_rout --corner C --temp T``). The error is the output
current against twice the input, and the output resistance comes from a 1 Hz
small-signal run at 0.6 V. The three figures are stretch rows of the project's
own. Each error row allows 2 %, because the OTA's bias currents pass through two
or three such copies and the stage keeps only about 5 uA of margin at ff_hot.
The resistance row asks for 1.2 MOhm, which is what the OTA's 66 dB target at
the weakest corner needs from the unboosted NMOS cascode at this bench's
current. The extracted figures of ``signoff run signoff/furl.toml`` are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.3 V
     - Error at 0.6 V
     - Rout at 0.6 V
   * - tt
     - -0.27 %
     - +0.53 %
     - 3.87 MOhm
   * - ss_cold
     - -0.25 %
     - +0.31 %
     - 4.41 MOhm
   * - ss_hot
     - -0.98 %
     - +0.82 %
     - 2.35 MOhm
   * - ff_cold
     - -0.08 %
     - +0.46 %
     - 4.57 MOhm
   * - ff_hot
     - +0.30 %
     - +1.93 %
     - 2.60 MOhm

Every row is met. The error at 0.6 V is positive because the output cascode
sees a larger Vds than the input cascode, and it is largest at ff_hot, where
the output resistance is low. Below 0.3 V the stack leaves saturation, so
the error at 0.3 V is the first figure to move if vcas is set lower.

3.3 Hand calculation
--------------------

``python3 -m furl.studies.mirror_rout`` runs the bench deck on the schematic
netlist at tt and 27 C and reads the operating point of the output stack under
the same bias. The output resistance of a cascode over a source is
r_c + r_s + (gm_c + gmb_c) r_c r_s, with r = 1 / gds. The comparison is listed
below, and tests/test_mirror_rout.py holds the two within 10 %.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - gm of MCO
     - 193.9 uS
   * - gmb of MCO
     - 22.6 uS
   * - gds of MCO
     - 6.02 uS
   * - gds of MO
     - 9.98 uS
   * - Vds of MO
     - 180 mV
   * - Hand calculation
     - 3.870 MOhm
   * - Bench, schematic netlist
     - 3.870 MOhm
   * - Bench, extracted netlist
     - 3.870 MOhm

The source device, at 0.18 V of Vds, has the lower self gain of the two and sets
most of the figure. Leaving gmb out of the formula gives 3.22 MOhm, 17 % low.
The same test runs the bench on an ideal stand-in of 2 MOhm with an output
current 1 % above and 1 % below the ratio, and requires both errors back with
their sign.


4. Differential pair
====================

4.1 Design
----------

furl_diffpair is the NMOS input pair of the OTA. Each half is drawn as
single-finger units, each with its own PCell and diffusion, in two rows that
cross: the lower row holds A B B A and the upper row B A A B. Every row holds
half the units of each device, and the upper row is the lower one with A and B
exchanged, so both halves share their gate-area centroid for any even finger
count. A dummy unit of the same size closes both ends of every row. Its gate,
source and drain are tied on Metal1 beside the row and strapped to the p+ guard
ring (vss) that surrounds both rows.

The wiring is point-symmetric about the centre of the array with A and B
exchanged, so a turn of 180 degrees maps every dp wire onto a dn wire and every
inp wire onto an inn wire. The drains leave their strips on Metal2 into the
channel between the rows and land on two Metal3 buses there (dp and dn). The
sources run outward on Metal2 to a tail bus below the lower row and one above
the upper row, and a Metal2 strap in the centre gap joins the two. Each gate
net has one Metal1 line in the channel and one outside a row, joined by a
Metal2 strap in a gap next to the centre. tests/test_diffpair.py holds the
metal and via shapes of every net to this symmetry.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - inp, inn
     - gates of the two halves
   * - dp, dn
     - drains of the two halves, to the folding nodes
   * - tail
     - common source, to the tail current source
   * - vss
     - ring, substrate, bulk and dummies

The devices are listed below. Sizes come from the netlist, and the test case
names the devices only.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Units
   * - MA
     - half on inp
     - 20 / 0.5 um
     - 4 of 5 / 0.5 um
   * - MB
     - half on inn
     - 20 / 0.5 um
     - 4 of 5 / 0.5 um
   * - MD
     - dummies, one at each end of each row
     - 20 / 0.5 um
     - 4 of 5 / 0.5 um

The generator refuses an odd or unequal finger count of the two halves, unit
sizes that differ between MA, MB and MD, a dummy count that is not a multiple
of four, and sizes below the kit's minimum. It also refuses a gap between units
below 0.54 um (a Metal2 strap between two strip wires), a channel below 1.78 um
(two gate lines) and a ring clearance below 0.21 um.

4.2 Test case
-------------

The test case places the units 0.6 um apart with a channel of 2.0 um, 0.6 um of
clearance and a ring width of 0.36 um. The cell is 12.06 um by 16.79 um
(202.5 um2), has no DRC marker on the kit's full deck, and matches its
schematic in LVS with three devices and six ports, because the four units of
each half merge into one device. Extraction keeps wire resistance on this cell
(108 resistors, 22.5 fF), so that an unequal drain or source path would show as
offset. The wiring capacitance is equal on the two halves: 6.08 fF on inp and
on inn, and 6.45 fF on dp and on dn.

4.3 Offset
----------

The pair_offset bench holds both drains at 0.97 V (the folding node level of
the OTA), sets the input common mode to 0.6 V and sinks 15.5 uA from tail. It
sweeps the differential input from -30 mV to +30 mV in steps of 0.1 mV, and
offset_mv is V(inp) - V(inn) at which the two drain currents are equal. The
project's stretch row pair_offset_sigma limits the sigma over 40 mismatch
samples to 4 mV. An offset of the x2 stage's OTA reaches the residue multiplied
by 1/beta (about 4.3), and the RSD redundancy of R/4 = 100 mV less 45 mV for
the comparators at 3 sigma leaves 55 mV, which is 4.3 mV of pair offset sigma.
The figures at tt are listed below. The samples use mos_tt_mismatch with the
fixed seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Command
   * - Offset, no mismatch
     - 0.0000 mV
     - -0.0030 mV
     - ``signoff sim signoff/furl.toml pair_offset --samples 0`` (with
       ``--schematic`` for the schematic)
   * - Mean of 40 samples
     - -0.39 mV
     - 0.23 mV
     - ``signoff sim signoff/furl.toml pair_offset --samples 40`` (with
       ``--schematic`` for the schematic)
   * - Sigma of 40 samples
     - 1.34 mV
     - 1.70 mV
     - the same, and ``signoff run signoff/furl.toml`` for the extracted row

The extracted sigma of 1.70 mV meets the 4 mV row. The schematic draws one
threshold shift for each half, while the extracted netlist draws one for each
of the four units, so the same seeds give other samples, and the two sigmas
differ by about two standard errors of a 40-sample sigma (11 %).

4.4 Hand calculation
--------------------

``python3 -m furl.studies.pair_offset`` reads A_VT from the kit
(sg13g2_lv_nmos_delvto_mm in sg13g2_moslv_mismatch.lib) and the device sizes
from cells/furl_diffpair.spice, and computes the Pelgrom sigma of the offset,
sqrt(2) A_VT / sqrt(W L) with W the whole width of each half. It then runs the
bench deck on the schematic netlist at tt with mos_tt_mismatch, one ngspice run
for each seed in its own folder. The seed is set with ``.option seed`` in each
deck, because agauss in this ngspice does not follow the rndseed variable. The
comparison is listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Ratio to Pelgrom
   * - A_VT
     - 3.9 mV um
     -
   * - Pelgrom sigma at W L = 10 um2
     - 1.744 mV
     - 1
   * - Study, seeds 1 to 40
     - 1.336 mV
     - 0.766
   * - Study, seeds 1001 to 1400 (``--samples 400 --first-seed 1001``)
     - 1.715 mV
     - 0.983
   * - Sign-off, extracted, seeds 1 to 40
     - 1.700 mV
     - 0.975

The 400-sample run agrees with Pelgrom's law within 2 %, so the low 40-sample
figure of the schematic is a property of those seeds. tests/test_pair_offset.py
holds the 40-sample sigma within 35 % of the Pelgrom figure, which a factor of
two fails. It also runs the bench on two stand-in pairs built from ideal
sources (tests/cases/ideal_pair_plus.spice and ideal_pair_minus.spice), whose
offsets of +3 mV and -3 mV must come back with their sign.


5. Capacitor array
==================

5.1 Design
----------

furl_cap_array holds every capacitor of the stage: C1 to C4 of the x2 stage and
the sample-and-hold capacitor C_SH, on side a and on side b. Each capacitor is
two half units of the kit's cmim PCell in parallel, and its two halves sit at
positions that are images of each other under a turn of 180 degrees about the
array centre, so every capacitor has its centroid on the centre. A full ring of
dummy units of the same size surrounds the active units, and both plates of
every dummy are on vss. A p+ tap ring on vss surrounds the whole array.

Every unit has the same two straps. The top plate (TopMetal1) leaves to the
left on a 1.64 um TopMetal1 strap that drops through a TopVia1 to Metal5, and
the bottom plate (Metal5) leaves to the right on a Metal5 strap. Each
5.0 um channel between two columns holds, from left to right, one Metal4
track for the bottom plate of every active row, a vss shield track, and one
track for the top plate of every active row. Bottom-plate tracks rise to Metal3
buses above the array and top-plate tracks fall to buses below it. Every track
crosses its whole bus region and every bus spans the array, so a capacitor's
wiring does not depend on where its halves sit. The buses are drawn in four
sets (C1 to C4 of side a, C1 to C4 of side b, C_SH of side a and C_SH of side
b), with a vss bus before each set. The stage joins the top plates of the x2
stage of one side at one summing node, so coupling inside that set does not
move charge between capacitors. The flip-around sample-and-hold has a summing
node of its own on each side, which holds only the top plate of its own
capacitor, so each C_SH is a set of its own. Each bus carries its pin at its
left end.

The generator reads the unit size and the nets from the netlist and the groups
from the test case, in the order in which they take positions. It takes the
positions of the lower half of the active grid in reading order, gives them to
the groups in turn, and gives each position's image the same group. It refuses
a group with an odd count of half units, a group name used twice, a device
listed twice (in two groups or in one), a grid that cannot hold the groups, a
unit side below the kit's 1.14 um, units of unequal size, a dummy count in the
netlist that differs from the drawn ring, a row gap that brings two top plates
closer than the TopMetal1 space (1.64 um), a channel too narrow for its tracks,
and a missing or garbled test case. Each refusal names the problem, and
tests/test_layout.py holds one bad case for each. tests/test_cap_array.py
builds the cases just inside the limits: a 2 x 2 grid that the groups fill
exactly, a capacitor of four half units, the narrowest channel and the
smallest row gap.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - c1a_top ... c4b_top
     - top plates of the x2 stage capacitors, to the OTA inputs
   * - c1a_bot ... c4b_bot
     - bottom plates of the x2 stage capacitors, to the switches
   * - sha_top, shb_top
     - top plates of the sample-and-hold capacitors, to the hold OTA inputs
   * - sha_bot, shb_bot
     - bottom plates of the sample-and-hold capacitors, to the sampling and
       feedback switches
   * - vss
     - dummies, shield tracks and buses, guard ring

The top plates face the summing nodes because their only wiring to the
substrate is the bus below the array, and the bottom plate (Metal5) lies
closer to the substrate.

5.2 Floor plan
--------------

The active grid is 5 columns by 4 rows, 7 by 6 with the dummy ring, so each
channel still holds 2 x 4 + 1 tracks. The own wiring of a capacitor, between
its two plates, depends on the channel slots of its tracks and so on the row
class of its halves. Halves in the outer active rows (rows 2 and 5 below) give
2.07 fF and halves in the inner rows (rows 3 and 4) 1.88 fF. Each side's five
capacitors therefore sit in one row class, side a in the outer rows and side b
in the inner rows, and every x2 stage ratio is formed from capacitors of equal
own wiring. C_SH takes the middle column, which is its own image, so its two
halves share a column. The other capacitors have their halves in two rows and
two columns, and each of C1 to C4 has exactly one neighbour of its own summing
node in its row.

The floor plan of the test case is listed below, with rows counted from the
bottom and columns from the left as the structure check counts them, and D for
a dummy.

.. list-table::
   :header-rows: 1

   * - Row
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 6
     - D
     - D
     - D
     - D
     - D
     - D
     - D
   * - 5
     - D
     - c4a
     - c3a
     - sha
     - c2a
     - c1a
     - D
   * - 4
     - D
     - c4b
     - c3b
     - shb
     - c2b
     - c1b
     - D
   * - 3
     - D
     - c1b
     - c2b
     - shb
     - c3b
     - c4b
     - D
   * - 2
     - D
     - c1a
     - c2a
     - sha
     - c3a
     - c4a
     - D
   * - 1
     - D
     - D
     - D
     - D
     - D
     - D
     - D

Two orders were drawn and extracted with ``make ratio``, and the one with the
smaller worst x2 stage ratio error was kept. The interleaved order puts C1, C3
and C_SH of side a and C2 and C4 of side b in the outer rows, with C_SH in the
middle column as before. Both are compared below.

.. list-table::
   :header-rows: 1

   * - Order
     - Row 2
     - Row 3
     - Own wiring, x2 stage
     - Worst x2 ratio, study
     - Worst x2 ratio, bench at tt
   * - Each side in one row class (kept)
     - c1a c2a sha c3a c4a
     - c1b c2b shb c3b c4b
     - 2.070 fF on side a, 1.876 fF on side b
     - +0.0045 % (c3b / c4b)
     - -0.0049 %
   * - Interleaved
     - c1a c2b sha c3a c4b
     - c1b c2a shb c3b c4a
     - 2.070 and 1.876 fF on each side
     - +0.0371 % (c3b / c4b)
     - -0.0376 %

In the interleaved order the own wiring differs by 0.19 fF inside each side,
which gives C3 / C4 of side b +0.0371 % and C3 / C4 of side a -0.0292 %. Each
worst figure is a near tie between C3 / C4 and (C2 + C4) / C1 of one side, which
lie within 0.0004 % of each other, so the bench and the study name ratios of
opposite sign.

5.3 Test case
-------------

The unit is a 9.075 um square of MIM (82.36 um2), 125.0 fF by the kit's model
(1.5 fF/um2 of area and 0.04 fF/um of perimeter), so each capacitor is
250.0 fF before wiring. The Metal5 plates are 10.275 um square, 5.0 um apart
across a channel and 1.0 um apart between rows, and the ring width is
0.36 um. The cell is 114.70 um by 87.33 um (10,017 um2, from the build's
printout and the figure furl_cap_array.area_um2 of ``signoff run
signoff/furl.toml --only drc,lvs,pex``). It has no DRC marker on the kit's
full deck, and LVS matches ten capacitors and 21 ports, because the two half
units of each capacitor merge into one device and the 22 shorted dummies are
dropped. Extraction gives 879.5 fF of wiring capacitance in all.

5.4 Capacitor values
--------------------

``make ratio`` extracts the array (``signoff extract signoff/furl.toml
furl_cap_array``, which writes build/extracted/furl_cap_array.spice) and runs
``python3 -m furl.studies.cap_ratio``. The study sums, for each capacitor, its
cap_cmim devices, the wiring between its own two plates, and the wiring from
its bottom plate to the other top plates of its summing node. That sum is the
charge the capacitor moves onto its summing node per volt on its bottom plate.
The summing node of C_SH holds no other top plate, so its node term is zero.
The study also prints each plate's wiring to vss, which loads the summing node
but does not enter a ratio. Every capacitor has 249.97 fF of cap_cmim devices
(area and perimeter). The other parts at cap_typ are listed below, in fF.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Own wiring
     - Node wiring
     - Value
     - Top plate to vss
     - Bottom plate to vss
   * - c1a
     - 2.070
     - 0.380
     - 252.42
     - 28.45
     - 29.59
   * - c2a
     - 2.070
     - 0.371
     - 252.41
     - 11.69
     - 13.08
   * - c3a
     - 2.070
     - 0.380
     - 252.42
     - 11.65
     - 13.04
   * - c4a
     - 2.070
     - 0.371
     - 252.41
     - 28.38
     - 29.53
   * - sha
     - 2.405
     - 0
     - 252.38
     - 44.00
     - 45.37
   * - c1b
     - 1.876
     - 0.200
     - 252.05
     - 20.60
     - 21.62
   * - c2b
     - 1.876
     - 0.188
     - 252.04
     - 3.85
     - 5.11
   * - c3b
     - 1.876
     - 0.200
     - 252.05
     - 3.84
     - 5.10
   * - c4b
     - 1.876
     - 0.188
     - 252.04
     - 20.59
     - 21.61
   * - shb
     - 2.030
     - 0
     - 252.00
     - 23.58
     - 24.84

The wiring to vss follows the bus order and the channel slots. A bus next to
a vss bus adds about 17 fF, so C1 and C4 of each side, whose buses end their
set, carry more than C2 and C3. The outer rows put one track of each half next
to the vss shield track, which adds about 8 fF on side a. sha, whose one bus
lies between two vss buses, carries the most. shb is the last set and has a
vss bus on one side only, so the hold's summing node sees 44.00 fF to vss on
side a and 23.58 fF on side b. The function
``cap_ratio.values()`` returns the ten values by name (c1a to shb) in farads
for the behavioural RSD loop.

The stage's gain depends on two kinds of ratio only: the x2 stage gain
(C_i + C_j) / C_k of the three rotations and its reference term C3 / C_k, on
each side. The flip-around sample-and-hold has a gain of 1 whatever C_SH is,
so no sample-and-hold ratio enters the gain. C_SH sets only the hold's
feedback factor and its kT/C noise. The study prints the same statement under
its ratio table. The x2 stage ratios are listed below, with the ideal value 2
for a gain ratio and 1 for a reference ratio.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Side a
     - Side b
   * - (C1 + C2) / C4, cycle 1
     - +0.0018 %
     - +0.0023 %
   * - (C2 + C4) / C1, cycle 2
     - -0.0035 %
     - -0.0045 %
   * - (C4 + C1) / C2, cycle 0
     - +0.0018 %
     - +0.0023 %
   * - C3 / C4
     - +0.0035 %
     - +0.0045 %
   * - C3 / C1
     - +0.0000 %
     - +0.0000 %
   * - C3 / C2
     - +0.0035 %
     - +0.0045 %

The worst x2 stage ratio is C3 / C4 of side b at +0.0045 %. The remaining
errors come from the node wiring, which is 0.009 to 0.012 fF larger for C1 and
C3 than for C2 and C4. Side a is 0.15 % larger than side b in every capacitor,
because of its longer own wiring, and that difference enters no ratio of the
gain.

5.5 Ratio bench and mismatch
----------------------------

The cap_ratio bench holds the top plates of each summing node on one 0 V
source, steps every bottom plate by 0.4 V in a 20 ns slot of its own, and
divides the charge that the node's source takes in that slot by the step. It
prints each capacitor in fF, the cycle 1 gain error of each side, and
worst_error_pct, the signed error of the x2 stage ratio (gain or reference,
three cycles, two sides) that lies furthest from its ideal. The project's
stretch row cap_ratio_sigma limits the sigma of worst_error_pct over 40
mismatch samples to 0.1 %. The 9-bit DNL allows a stage gain error of about
0.3 %, and this keeps the worst ratio inside it at 3 sigma. The figures are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command
   * - C1a, tt
     - 252.42 fF
     - ``signoff sim signoff/furl.toml cap_ratio --samples 0``
   * - C1a, ss_cold and ss_hot (cap wcs)
     - 277.06 and 277.18 fF
     - the same
   * - C1a, ff_cold and ff_hot (cap bcs)
     - 227.66 and 227.76 fF
     - the same
   * - worst_error_pct, five corners
     - -0.0046 to -0.0054 %
     - the same
   * - C1a, schematic, tt
     - 249.97 fF
     - the same with ``--schematic --corner tt``
   * - sigma of one capacitor, 40 samples
     - 0.158 to 0.227 fF (0.06 to 0.09 %)
     - ``signoff sim signoff/furl.toml cap_ratio --samples 40``
   * - sigma of the cycle 1 gain error, 40 samples
     - 0.100 % (side a), 0.095 % (side b)
     - the same
   * - worst_error_pct, 40 samples
     - -0.354 to +0.297 %, sigma 0.190 %
     - the same

The row is not met. The kit draws one area factor for each cap_cmim with a
sigma of 1 % divided by the square root of its area in um2, which is 0.110 %
for a half unit and 0.078 % for a capacitor. A gain ratio (C1 + C2) / C4 then
has a sigma of 0.078 % x sqrt(1/2 + 1) = 0.095 %, which the samples confirm,
and the largest of the twelve x2 stage ratios has a sigma near 0.19 %. The
floor plan cannot change this, because the drawn ratios are already within
0.005 % of their ideal, and only more area per capacitor lowers it, about four
times the unit for 0.1 %, which the noise and settling budget of the plan does
not allow. With 0.190 % the worst ratio stays inside 0.3 % in about 89 % of
arrays. The rotation of section 5.6 of the plan is meant to spread this error
over three cycles, and the behavioural RSD loop on these values will show
whether the 9-bit DNL holds. The row stays in signoff/pending until then. The
40 samples were run on the kept order only.

5.6 Hand calculation
--------------------

The drawn area of a capacitor is two units of 82.36 um2, so the plan's
1.5 fF/um2 gives 247.07 fF. The study's values are 1.0200 to 1.0217 times that
figure: the perimeter term of the kit's model adds 2.90 fF (1.2 %), the own
wiring 1.88 to 2.41 fF (0.8 to 1.0 %) and the node wiring up to 0.38 fF.
``make ratio`` fails when a value is more than 5 % from its drawn figure. It
also runs the charge bench at tt on the same extracted netlist with ngspice and
fails when any capacitor differs from the study by more than 1 %. The largest
difference is +0.0035 % (shb), and the bench's worst ratio is -0.0049 %
((C2 + C4) / C1 of side b) against the study's +0.0045 % (C3 / C4 of side b),
the near tie of section 5.2. tests/test_cap_ratio.py repeats that comparison
on tests/cases/cap_array_extracted.spice, the extracted netlist of this array
in which one half unit of C1a has 2 % more area and one of C4b 2 % less, and
holds the study to an exact sum of its devices and wires, with no node term
for sha and shb.

Two faults of ``signoff/furl.toml`` edit the generator, and ``signoff run
signoff/furl.toml --only faults`` catches both. cap_spacing_cut draws the rows
0.5 um apart, below the kit's 0.6 um MIM space, and DRC fails with 35 MIM.b
markers on this array. array_dummy_removed leaves out the unit in column 4 of
the bottom edge, and the structure check reports it.


6. Structure check
==================

``make check`` draws every test case and runs ``python3 -m furl.checks.structure``
on each built GDS. The check extracts the transistors, the MIM units and their
nets from the layout with KLayout (diffusion, poly, contacts, Metal1 to
TopMetal1, MIM with Vmim, and the pin labels) and holds every cell to the
structure section of its test case. It prints one line for each miss, names the
cell and the reason, and exits non-zero on any miss or on an input that it
cannot read. Its rules are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Meaning
   * - Guard ring
     - The whole diffusion of every NMOS lies inside the opening of a closed
       p+ tap ring (Activ under pSD, outside NWell), and that of every PMOS
       inside a closed n+ tap ring (Activ in NWell, without pSD). A ring with
       a gap of any width has no opening, so it encloses nothing.
   * - Dummies
     - The devices whose gate is on a net of a matched group are grouped into
       rows by their gate extent in y. In every row the nearest device beyond
       each end must be a dummy, whose gate, source and drain are one net, of
       the same W and L (within 1 %) as the row.
   * - Centroid
     - The gate-area centroids of the devices on the two gate nets of a group
       must lie less than one grid step (5 nm) apart, and their gate areas must
       agree within 1 %.

The capacitor array (furl_cap_array) has an array entry in its structure section
instead, which names the dummy net and the kind of the guard ring. Every MIM
shape is a unit. Its top plate is on the net of the MIM itself, which reaches
TopMetal1 through Vmim, and its bottom plate on the net of the Metal5 under its
centre. A unit with both plates on the dummy net is a dummy, and the other units
form one group for each pair of plate nets. The units must be of one size to the
nanometre, and their centres must fall on a lattice of evenly spaced columns and
rows. Every position of the first and last row and column, corners included,
must hold a dummy, and every position inside them a unit. A miss on the outer
ring is named by its edge and its place counted from the left or the bottom
(column 3 of the bottom edge). The unit centres of each group must average to
the centre of the lattice to less than one grid step (5 nm), and every MIM shape
must lie inside the opening of a closed tap ring of the named kind.

The array rules do not compare the groups with the netlist or the test case, so
a group drawn on the wrong nets is left to LVS. The plates are probed at the
unit centre only, the ring rule holds the MIM shape rather than its Metal5
plate, and the strap and track capacitance, which differs between positions, is
not weighed. A whole edge of missing dummies moves the edge of the lattice
inward, and it is then reported as active units on the new edge.

Note that a dummy which shares its diffusion with an active device is not
recognised, because one of its terminals is then on a signal net. None of the
generators draws one. The ring rule looks at the tap diffusion only, so a ring
without contacts would pass, and the net of the ring is left to LVS.
tests/test_structure.py runs the check on copies of the built cells with a gap
of one grid step cut into each side of a ring, with the left or right dummy
removed from either mirror row, with one half of the pair moved by one grid
step either way, with a dummy removed from each edge and from two corners of
the array, with two neighbouring units of the array plan swapped, and on
missing, garbled and mismatched inputs.
Three planted faults of ``signoff/furl.toml`` (guard_ring_removed on the
mirror, pair_dummy_removed on the pair and array_dummy_removed on the array)
edit the generators, and sign-off requires the check to catch each.
