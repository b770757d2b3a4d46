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


5. Structure check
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
Two planted faults of ``signoff/furl.toml`` (guard_ring_removed on the mirror
and pair_dummy_removed on the pair) edit the generators, and sign-off requires
the check to catch both.
