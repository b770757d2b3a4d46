=================
FURL primitives
=================

The primitives are drawn by the project's own generators in furl/layout from the
kit's SG13_dev PCells, with device sizes read from the cell netlists in cells/.
Each has an xschem schematic and symbol, and a test case in tests/cases that is a
fixed parameter set, drawn by ``make layout`` and signed off by
``signoff run signoff/furl.toml``. The figures below come from that run on the
commit that carries this file, unless a row names another command.

Each generator takes options in its test case, and each option has a test case
of its own. The OTA cells place their devices only in primitives, as variants
named PRIMITIVE__LEVEL_ROLE (furl_mirror_cascode__x2_fold, for example) that the
schematic generator writes from the sizing code's sizes file together with the
case that the primitive's generator draws them from. ``make composition`` fails
when a variant is one that its generator refuses. The variants themselves are
drawn and signed off inside the OTA layouts, not as cells of their own.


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
between the rings, and strips of the same net on Metal3. The same generator
also draws a single pass device (section 2.4). The ports and device sizes are
listed below.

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

2.4 Single pass device
----------------------

The test case entry kind selects the circuit: tg (the default) is the
transmission gate above, n is a single NMOS pass device in a p+ ring and p a
single PMOS pass device in an n+ ring, both without an inverter. The gate pads
of a single device lie below its diffusion on one Metal1 line, which carries
the en pin. Its strips alternate between a and b and rise on Metal2 to a pin
above the diffusion, and the strips of one net are joined on a Metal3 bus. The
ring is tied to the bulk of the device, which is the rail port. The entries of
the test case are listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Meaning
     - Default
   * - kind
     - tg, n or p
     - tg
   * - devices
     - netlist names by role: pass_n, pass_p, inverter_n and inverter_p for
       tg, pass_n for n, pass_p for p
     - none
   * - clearance
     - devices and wiring to the ring, in um
     - none
   * - column
     - space between the pass device and the inverter (tg only), in um
     - none
   * - ring_width
     - ring width, in um
     - 0.36

The generator refuses an unknown kind, a role that the kind does not hold (an
inverter named for a single device), a missing role, a device of the wrong type
for its role, and a pass device whose bulk is on its own drain, gate or source
or on a net that is no port. A transmission gate is also refused when an
inverter's source or bulk is not on the rail of its ring. ``switch.devices()``
runs these checks without drawing, and tests/test_switch.py holds a case for
each of them. A transmission gate whose PMOS pass device is no taller than its
inverter PMOS, as in the OTA's reset switches of 0.5 um each, has its pass
device raised until its gate wire passes 0.5 um above the inverter's gate pad.
furl_switch, with its taller pass device, is drawn as before.

Two test cases draw the single devices. Their ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - a, b
     - switched terminals
   * - en
     - gate, active high for n and active low for p
   * - vss (furl_switch_n), vdd (furl_switch_p)
     - rail, tied to the ring and the bulk

Their devices are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L
     - Fingers
   * - furl_switch_n
     - MN, pass NMOS
     - 1 / 0.13 um
     - 2
   * - furl_switch_p
     - MP, pass PMOS
     - 0.5 / 0.13 um
     - 1

furl_switch_n is 3.30 um by 4.38 um (14.44 um2) and furl_switch_p 3.35 um by
4.94 um (16.53 um2), from the figures CELL.area_um2 of ``signoff run
signoff/furl.toml --only drc,lvs,pex``. Both have no DRC marker on the kit's
full deck and match their schematics in LVS with one device and four ports.
Extraction keeps wire resistance on both (8 resistors and 1.24 fF, 4 resistors
and 1.19 fF). The two fingers of furl_switch_n exercise the Metal3 bus of a,
and furl_switch_p has the size of the OTA's single pull devices.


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
split over both row ends. A test case that sets none of the options of section
3.4 draws this mirror. The ports are listed below.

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

3.4 Options
-----------

The OTAs build their tail, booster tails, booster loads, folding sources and
sinks from the same generator, each as a variant subcircuit named
furl_mirror_cascode__<owner>_<role>. The test case selects the variant with the
keys below. A key that is left out keeps the mirror of section 3.1.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Default
     - Effect
   * - cascode
     - true, false
     - true
     - false draws the source row only, and the case names no input_cascode,
       output_cascode or cascode_dummy
   * - diode
     - true, false
     - true
     - true ties the drain of the input cascode (of the input source when
       cascode is false) to the source gate line. false leaves the gate line a
       port of its own, and the input device becomes optional
   * - cascode_gates
     - shared, split
     - shared
     - split gives the input and output cascodes a gate net each. It needs a
       cascode row, an input device and diode false
   * - ratio
     - whole number of 1 or more
     - none
     - output units per input unit, held in each row. It is required with an
       input device and refused without one
   * - channel
     - length in um
     - 2.0 for stacks, the least that fits for separate rows
     - space between the source and cascode diffusions
   * - rows
     - a whole row count of 1 or more for each group, source and cascode
     - none
     - folds each group over that many rows (section 3.6)

With a diode side and equal unit counts in both rows, the generator keeps the
stacks of section 3.1. Every other variant places each row on its own, centred
over the other, with its own interdigitated order and a dummy unit at each end.
The input units are spread among the output units and each rounded toward the
row centre, so a 1:1 row with an even count per branch is mirror-symmetric
(B A A B for two units per branch) and the two branches share their centroid.
An odd count per branch leaves half a pitch between the centroids, which no
single row can avoid. The drains of the source units rise on Metal2 to Metal3
buses in the channel, and the sources of the cascode units drop to buses of
their own above them. Each inner node's two buses are joined by a Metal2 wire
past the outermost riser, on the left for the input branch and on the right
for the output, so that no riser from below crosses one from above. The
cascode drains rise to Metal3 buses above the cascode gate line. Split gates
sit on two Metal1 lines, the input branch's below the output's, and each gate
finger of the output branch passes under the lower line in poly. The lines are
as tall as the 0.32 um gate pads, so they are wide lines and stand 0.22 um
apart (M1.e) rather than at the 0.18 um of M1.b. Without a
cascode the diode-connected input drains rise straight to the source gate line.
A diode-connected input cascode in separate rows reaches the source gate line
through a Metal2 wire left of both rows. By default the channel is the least
that holds the source gate line, the inner buses and the tie bars of the
cascode dummies (4.12 um for two branches of 1/1 um sources under 2/0.5 um
cascodes), and a smaller channel key is refused.

Every port of the subcircuit gets a pin label. Gate lines carry theirs on
Metal1 and buses on Metal3, each at the left end, and the rail is labelled on
the ring. An inner node gets a pin only where it is a port. The generator
refuses the inputs listed below, each with a message that names the key,
device or net.

.. list-table::
   :header-rows: 1

   * - Input
     - Refusal
   * - ratio that the netlist does not hold in the source or the cascode row
     - names the row and both unit counts
   * - odd dummy count in a row
     - the count cannot be split over both row ends
   * - diode true with an input that is not diode-connected
     - names the device whose drain is not the source gate
   * - diode true without an input device
     - no input device named
   * - diode false with the source gate on a drain
     - names the devices
   * - split gates with diode true, without a cascode or with one branch
     - names the key that split needs
   * - cascode_gates that the netlist does not follow
     - names both cascodes and their gate nets
   * - cascode false with cascode roles named, or true with some missing
     - names the roles
   * - value of cascode, diode or cascode_gates outside its set
     - names the key and the value
   * - unknown role, dummy that is not on the rail, ratio without an input
     - names the role, the device or the key
   * - channel below the least that fits, or a port that is no net of the mirror
     - gives the least channel, or names the ports

The dummy devices stay as they are: one device per row group, holding one unit
at each row end (ng=2, W of two units) unless the rows key folds the group
(section 3.6).

Narrow fingers such as the 0.15 um units of the booster load are drawn by the
kit's PCell with dog-bone contact ends. The generator then takes the contacted
Metal1 pieces as the strips. tests/test_mirror_cascode.py checks each of the six
OTA variants with the case that the OTA uses, draws it from
tests/cases/layout/ota_mirror_variants.spice, and runs the structure check on
it. The same file holds a test for every refusal above, a build just inside
each limit (two dummy units per row end, the least channel), and builds of a
diode-connected mirror in separate rows, of a single cascoded branch and of
stacks whose inner nodes are ports.

3.5 Test cases of the options
-----------------------------

Four more test cases cover the options, each with its own schematic, netlist
and entry in ``signoff/furl.toml``. The areas, DRC and LVS results and wiring
capacitances below come from ``signoff run signoff/furl.toml``. Every cell has
no DRC marker on the kit's full deck, matches its schematic in LVS after
parallel units are merged, and passes the structure check of ``make check``.

furl_mirror_cascode_simple is the booster-load form, an NMOS 1:2 mirror without
a cascode row and with its input diode-connected. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - iin
     - input current, into the drain and gate of MI
   * - iout
     - output current, twice iin
   * - vss
     - source rail, tied to the ring and the bulk

Its devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Units
   * - MI
     - input source
     - 2 / 1 um
     - 1
   * - MO
     - output source
     - 4 / 1 um
     - 2
   * - MDS
     - dummies at both row ends, all terminals on vss
     - 4 / 1 um
     - 2

The cell is 12.78 um by 6.11 um (78.0 um2) with 3.4 fF of wiring capacitance.

furl_mirror_cascode_source is the tail form, one PMOS branch without a cascode
row and without a diode side. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - d
     - output current
   * - g
     - source gate, driven from the bias generator
   * - vdd
     - source rail, tied to the ring and the n-well

Its devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Units
   * - MO
     - output source
     - 8 / 1 um
     - 4
   * - MDS
     - dummies at both row ends, all terminals on vdd
     - 4 / 1 um
     - 2

The cell is 16.08 um by 6.66 um (107.2 um2) with 5.7 fF of wiring capacitance.

furl_mirror_cascode_fold is the folding-source form, two PMOS branches of 1:1
with one shared cascode gate, six source units and two cascode units per
branch, and the inner nodes as ports. furl_mirror_cascode_split is the sink
form, two NMOS branches of 1:1 with four source and two cascode units per
branch and a cascode gate for each branch. Their ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - da, db
     - drains of the input and output cascodes
   * - ma, mb
     - inner nodes, drains of MI and MO
   * - g
     - source gate, driven from the bias generator
   * - vcas
     - shared cascode gate (fold only)
   * - ca, cb
     - cascode gates of the input and output branch (split only)
   * - vdd, vss
     - source rail of the fold and of the split, tied to the ring and the bulk

Their devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Fold W / L
     - Split W / L
     - Units (fold, split)
   * - MI, MO
     - input and output sources
     - 6 / 1 um each
     - 4 / 2 um each
     - 6 and 4 each
   * - MCI, MCO
     - input and output cascodes
     - 8 / 0.5 um each
     - 6 / 0.5 um each
     - 2 each
   * - MDS
     - source row dummies, all terminals on the rail
     - 2 / 1 um
     - 2 / 2 um
     - 2
   * - MDC
     - cascode row dummies, all terminals on the rail
     - 8 / 0.5 um
     - 6 / 0.5 um
     - 2

The source rows are in B A B A B A A B A B A B order (fold) and B A B A A B A B
order (split), and the cascode rows in B A A B order, so the structure check
holds both halves of every row to one centroid. The fold cell is 34.20 um by
14.21 um (485.8 um2) with 29.5 fF of wiring capacitance, and the split cell
34.18 um by 13.18 um (450.7 um2) with 24.8 fF.


3.6 Folded rows
---------------

The rows key folds each group over rows of one pattern, so that the long
mirrors of the OTAs fit a block whose units all lie within reach of a tap.
Every row has its own dummy at each end, a Metal1 rail bar below it into which
the dummies are tied and the source strips strapped, its gate lines above it,
and above those a channel of Metal3 buses, one for each net that its units
drain into, three tracks apart against coupling. Metal2 joiners beyond the row
ends, three tracks apart, tie each net's gate lines and buses of all rows
together: the input branch's nets and the source gate on the left, the others
on the right. A net of the cascode rows is pinned on its joiner above the
rows, a net of the source rows alone below them, every other joiner's pin a
micron further out so that via stacks on neighbouring pins clear each other.

Each row takes the mirror order of its share of both branches. Where the two
branches have one equal odd count in a row, a dummy takes the row's middle and
the input places are the most even spread that balances about it (A B B D A A
B for three units each), so both branches still share one centroid. One unit
a branch has no such place, and keeps the plain order. A count above nine per
branch and row is not searched and is refused. The netlist must hold the
dummies that the rows need, two a row and one more for each centre dummy, and
a group whose units do not split evenly over its rows is refused.

The OTA variants take their row counts from the schematic generator, which
asks the generator's fold rule: the fewest rows whose row, at an estimate of
L + 1.28 um a place, is at most 55 um long and whose row or stack of rows
(both groups of the ring, W + 2.6 um a row) is at most 36 um, so that no unit
lies further than about 18 um from the ring's taps (rules LU.a and LU.b). The
refusals of the rows key are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Refusal
   * - rows that is no mapping of every group to a count
     - names the groups that it must give
   * - a count that is no whole number of 1 or more
     - names the group and the value
   * - a group whose units do not split evenly over its rows
     - names both unit counts and the rows
   * - a dummy count other than the rows need
     - gives both counts
   * - an odd count above nine per branch and row
     - names the count

The test case furl_mirror_cascode_folded (schematic and netlist of the same
name) is an NMOS 1:1 cascode sink with split cascode gates, six source units
per branch of 1/2 um in two rows of three about a centre dummy, and two
cascode units per branch of 3/0.5 um in one row. It is 38.19 um by 24.48 um
(934.9 um2), DRC and LVS clean in sign-off, and the structure check holds its
rows' dummies and the centroids of both halves of the sources and of the
split cascodes. tests/test_mirror_cascode.py checks the centre-dummy patterns
of three to nine units a branch, the fold rule on the OTA's groups and just
inside and past each limit, and every refusal above.


4. Differential pair
====================

4.1 Design
----------

furl_diffpair is the NMOS input pair of the OTA. The same generator draws a
PMOS pair for the gain boosters (section 4.5). Each half is drawn as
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

4.5 PMOS pair
-------------

The test case entry kind selects the device type, nmos (the default) or pmos.
A PMOS pair is drawn in sg13_lv_pmos with the same crossed rows, row-end
dummies and wiring as the NMOS pair, inside an n+ ring tied to the bulk net
(vdd), and its dummies are tied to that ring. The pSD of each row is one box
over all units, as in the PMOS mirror. The generator refuses an unknown kind
and a device whose model is not that of the kind, dummy included. The least
clearance is 0.21 um for both kinds. Inside a p+ ring it is the ring's pSD
growth of 0.03 um plus the 0.18 um pSD space to the NMOS diffusion (pSD.c1,
pSD.d), and inside an n+ ring the PMOS pSD enclosure of 0.18 um plus the
0.03 um pSD space to the n+ tap (pSD.c, pSD.d1). The gap and channel limits
are those of the NMOS pair (0.54 and 1.78 um). tests/test_diffpair.py builds
PMOS cases at each limit and with four fingers, refuses each one step below its
limit, and runs ``diffpair.devices()`` on both pairs of the OTA, the hold OTA's
NMOS input pair and the x2 OTA's PMOS booster pair.

The test case furl_diffpair_p has the size of the x2 OTA's booster pair. Its
ports are those of furl_diffpair, with vdd in place of vss, and its devices
are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - W / L
     - Units
   * - MA
     - half on inp
     - 0.7 / 1 um
     - 2 of 0.35 / 1 um
   * - MB
     - half on inn
     - 0.7 / 1 um
     - 2 of 0.35 / 1 um
   * - MD
     - dummies, one at each end of each row, all terminals on vdd
     - 1.4 / 1 um
     - 4 of 0.35 / 1 um

The units are 0.6 um apart with a channel of 2.0 um and 0.6 um of clearance.
The cell is 11.06 um by 8.05 um (89.03 um2, the figure furl_diffpair_p.area_um2
of ``signoff run signoff/furl.toml --only drc,lvs,pex``), has no DRC marker on
the kit's full deck, and matches its schematic in LVS with three devices and
six ports. Extraction keeps wire resistance on this cell as on furl_diffpair
(73 resistors, 7.58 fF).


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
the bottom plate (Metal5) leaves to the right on a Metal5 strap. Each strap
ends on a Metal4 track in the channel between two columns. Bottom-plate tracks
rise to Metal3 buses above the array and top-plate tracks fall to buses below
it. Every track crosses its whole bus region.

The active rows form row classes. A class is a pair of rows that are images of
each other about the centre (rows 0 and 3, rows 1 and 2 of a four-row grid), and
the middle row of an odd grid is a class of its own. Both halves of a capacitor
lie in one class, so a side whose capacitors all sit in one class owns every
track of that class. Each channel holds, from the left plate edge, a vss shield
and the bottom-plate tracks of each class in turn, then a shield and the
top-plate tracks of each class in turn, and a last shield. The tracks of one
class lie side by side, so every signal track has a shield and at most one
track of its own class as neighbours, and no track lies beside a track of
another class. Top-plate tracks are kept one empty slot from their shields,
because their wiring to vss loads a summing node, while bottom-plate tracks sit
at the plain track pitch. The channel of the four-row test case is listed
below, from the left plate edge.

.. list-table::
   :header-rows: 1

   * - Slots
     - Content
   * - 0
     - vss shield
   * - 1, 2
     - bottom plates of rows 0 and 3 (side a)
   * - 3
     - vss shield
   * - 4, 5
     - bottom plates of rows 1 and 2 (side b)
   * - 6, 7
     - vss shield, empty
   * - 8, 9
     - top plates of rows 0 and 3 (side a)
   * - 10, 11, 12
     - empty, vss shield, empty
   * - 13, 14
     - top plates of rows 1 and 2 (side b)
   * - 15, 16
     - empty, vss shield

The slots are 0.5 um apart, and slot 0 lies 0.4 um from the plate edge. Every
track is 0.25 um wide. A dummy's bottom strap ends on the first shield and its
top strap on the last. The last slot must keep half a track plus the Metal5
space (0.21 um) from the next plate, and the generator refuses a narrower
channel. When the test case gives no channel, the generator takes this need
rounded up to 0.05 um, which is 8.75 um for four rows.

The buses are drawn in sets (C1 to C4 of side a, C1 to C4 of side b, C_SH of
side a and C_SH of side b), with a vss bus before each set and after the last,
so both C_SH buses have a shield on each side. The stage joins the top plates of
the x2 stage of one side at one summing node, so coupling inside that set does
not move charge between capacitors. The flip-around sample-and-hold has a
summing node of its own on each side, which holds only the top plate of its own
capacitor, so each C_SH is a set of its own. The test case entry bus_room keeps
empty bus slots between a group's buses and the shield buses beside it. It
gives C_SH of each side one slot, which widens the space to the shields from
0.3 um to 0.9 um. Each bus carries its pin at its left end and ends just past
the last drop of its set. The buses of a set are therefore of equal length, and
the C_SH buses end at the middle column.

The generator reads the unit size and the nets from the netlist and the groups
from the test case, in the order in which they take positions. The grid is
given by the entries columns and rows, or chosen from the groups when the test
case gives neither (section 5.7). It takes the
positions of the lower half of the active grid in reading order, gives them to
the groups in turn, and gives each position's image the same group. It refuses
a group with an odd count of half units, a group name used twice, a device
listed twice (in two groups or in one), a grid that cannot hold the groups, a
unit side below the kit's 1.14 um, units of unequal size, a dummy count in the
netlist that differs from the drawn ring, a row gap that brings two top plates
closer than the TopMetal1 space (1.64 um), a channel too narrow for its tracks,
a bus_room entry that names no group or gives no whole number of slots, and a
missing or garbled test case. Each refusal names the problem, and
tests/test_layout.py holds one bad case for each. tests/test_cap_array.py
builds the cases just inside the limits: a 2 x 2 grid that the groups fill
exactly, a capacitor of four half units, a grid of three rows, the narrowest
channel (4.735 um for two rows), the smallest row gap and a bus room of one
slot. It also checks the channel of one to seven rows, the bus order and the
buses of the test case.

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
channel holds eight signal tracks and five shields. The own wiring of a
capacitor, between its two plates, depends on the channel slots of its tracks
and so on the row class of its halves. A capacitor in the outer active rows
(rows 2 and 5 below) has 1.845 fF and one in the inner rows (rows 3 and 4)
1.861 fF. Each side's five capacitors therefore sit in one row class, side a in
the outer rows and side b in the inner rows. Every x2 stage ratio is then formed
from capacitors of equal own wiring, and every capacitor of a side sees the same
surroundings. A placement that gives each side columns of its own instead
(c1a sha c1b shb c2a in row 2 and c3a c2b c3b c4b c4a in row 3) keeps the sides
apart in the channel without shields. It was drawn on the earlier channel
described below and extracted with ``make ratio``, and gave systematic ratio
errors up to 0.32 % (c3b / c4b), because its capacitors see different
surroundings. C_SH takes the middle column, which is its own image, so its two
halves share a column and its two tracks share a channel. The other capacitors
have their halves in two rows and two columns, and each of C1 to C4 has exactly
one neighbour of its own summing node in its row.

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

Two orders were drawn and extracted with ``make ratio`` on the earlier channel
(5.0 um, which held the bottom-plate tracks of all rows, one shield and the
top-plate tracks of all rows), and the one with the smaller worst x2 stage ratio
error was kept. The interleaved order puts C1, C3 and C_SH of side a and C2 and
C4 of side b in the outer rows, with C_SH in the middle column as before. Both
are compared below with the figures of that channel. The interleaved order was
not drawn with the present channel, in which it would put tracks of both sides
into every class.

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
250.0 fF before wiring. The Metal5 plates are 10.275 um square, 8.75 um apart
across a channel and 1.0 um apart between rows, and the ring width is
0.36 um. The cell is 144.70 um by 93.33 um (13,505 um2, from the build's
printout and the figure furl_cap_array.area_um2 of ``signoff run
signoff/furl.toml --only drc,lvs,pex``), against 114.70 um by 87.33 um
(10,017 um2) with the earlier channel. The wider channel adds 30 um of width
and the closing shield buses and the room about the C_SH buses add 6 um of
height. It has no DRC marker on the kit's full deck, and LVS matches ten
capacitors and 21 ports, because the two half units of each capacitor merge
into one device and the 22 shorted dummies are dropped. Extraction gives
901.7 fF of wiring capacitance in all.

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
     - 1.845
     - 0.036
     - 251.85
     - 28.15
     - 46.00
   * - c2a
     - 1.845
     - 0.033
     - 251.85
     - 13.58
     - 29.17
   * - c3a
     - 1.845
     - 0.036
     - 251.85
     - 13.55
     - 29.14
   * - c4a
     - 1.845
     - 0.033
     - 251.85
     - 28.10
     - 45.92
   * - sha
     - 1.868
     - 0
     - 251.84
     - 18.80
     - 35.85
   * - c1b
     - 1.861
     - 0.151
     - 251.98
     - 26.09
     - 43.58
   * - c2b
     - 1.861
     - 0.146
     - 251.98
     - 11.17
     - 26.55
   * - c3b
     - 1.861
     - 0.151
     - 251.98
     - 11.16
     - 26.54
   * - c4b
     - 1.861
     - 0.146
     - 251.98
     - 26.08
     - 43.58
   * - shb
     - 1.997
     - 0
     - 251.97
     - 16.75
     - 33.52

The wiring to vss follows the bus order and the channel slots. A bus next to a
vss bus adds about 15 fF, so C1 and C4 of each side, whose buses end their set,
carry more than C2 and C3. Each bottom-plate track runs 0.25 um from a shield
and each top-plate track 0.75 um from one, so the bottom plates carry about
twice as much. The C_SH buses keep 0.9 um from the shields on both sides and
end at the middle column. The function ``cap_ratio.values()`` returns the ten
values by name (c1a to shb) in farads for the behavioural RSD loop.

The study also prints the wiring between the nets of the two sides and to vss,
summed over the nets of each node, and the load of each summing node. A load
counts the node's wiring to every net but the plates of its own capacitors,
whose wiring enters their values. A coupling between the two summing nodes of a
differential stage loads each node by twice its value for differential signals,
so the differential load is the load plus the coupling between the sides. The
figures of the earlier channel (one shield in a 5.0 um channel, every bus across
the array, no closing shield bus and no bus room) come from the same study on
its extraction (``python3 -m furl.studies.cap_ratio --netlist`` on the
extracted netlist of that layout), and the present ones from ``make ratio``.
Both are listed below at cap_typ, in fF, with the targets of this array.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Earlier channel
     - Channel by row class
     - Target
   * - x2 tops a to x2 tops b
     - 68.16
     - 5.82
     - below 2
   * - x2 bottoms a to x2 bottoms b
     - 70.99
     - 5.91
     -
   * - sha_top to shb_top
     - 16.80
     - 1.21
     - below 2
   * - sha_bot to shb_bot
     - 17.51
     - 1.30
     -
   * - sha_top to vss
     - 44.00
     - 18.80
     -
   * - shb_top to vss
     - 23.58
     - 16.75
     -
   * - x2 tops a to vss
     - 80.16
     - 83.38
     - sides within 15 %
   * - x2 tops b to vss
     - 48.88
     - 74.49
     - sides within 15 %
   * - sha_top load
     - 63.26
     - 20.77
     - at most 25, sides within 15 %
   * - shb_top load
     - 42.16
     - 18.73
     - at most 25, sides within 15 %
   * - x2 node a load
     - 153.10
     - 90.36
     -
   * - x2 node b load
     - 119.47
     - 81.62
     -

The x2 tops of side a carry 11.9 % more wiring to vss than those of side b, and
the sha_top load is 10.9 % above that of shb_top. The differential load of the
x2 summing nodes falls from 221.3 and 187.6 fF to 96.2 and 87.4 fF, and that of
the hold's summing nodes from 80.1 and 59.0 fF to 22.0 and 19.9 fF. The x2
nodes still carry more than the 70 fF that the OTA benches assume.

The coupling between the x2 tops of the two sides misses its target by 3.8 fF.
Each half of C1 to C4 in an outer row faces the half of the other side in the
next inner row across the 1.0 um row gap, and their TopMetal1 top plates face
each other over 8.82 um at 2.45 um. The extraction's TopMetal1 sidewall rule
gives about 0.51 fF for such a pair, which makes about 4.1 fF for the eight
pairs of the x2 stage. The rest comes from the tracks of one side crossing the
buses of the other and from the Metal5 stubs of the outer rows crossing the
tracks of the inner rows. The facing plates follow from the placement, which
keeps each side in one row class, and no channel can remove them. Twice the
row gap would remove only about a quarter of their share. The hold's plates
face each other in the same way, which gives most of its 1.21 fF.

Two other arrangements were extracted on the way and not kept. With the
top-plate tracks at the plain pitch from their shields (a 6.75 um channel), the
sha_top load was 33 fF, and with the C_SH buses spanning the array it was
31 fF. An empty bus slot beside the vss buses at the ends of the x2 sets would
lower each x2 node load by about 18 fF, but it leaves the x2 tops of side a
17 % above side b in wiring to vss (65.2 against 55.8 fF), so it is not used.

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
     - +0.0007 %
     - +0.0009 %
   * - (C2 + C4) / C1, cycle 2
     - -0.0014 %
     - -0.0018 %
   * - (C4 + C1) / C2, cycle 0
     - +0.0007 %
     - +0.0009 %
   * - C3 / C4
     - +0.0014 %
     - +0.0018 %
   * - C3 / C1
     - +0.0000 %
     - +0.0000 %
   * - C3 / C2
     - +0.0014 %
     - +0.0018 %

The worst x2 stage ratio is C3 / C4 of side b at +0.0018 %. The remaining
errors come from the node wiring, which is 0.003 to 0.005 fF larger for C1 and
C3 than for C2 and C4. Side b is 0.05 % larger than side a in every capacitor,
because of its larger node wiring, and that difference enters no ratio of the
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
     - 251.85 fF
     - ``signoff sim signoff/furl.toml cap_ratio --samples 0``
   * - C1a, ss_cold and ss_hot (cap wcs)
     - 276.49 and 276.61 fF
     - the same
   * - C1a, ff_cold and ff_hot (cap bcs)
     - 227.09 and 227.19 fF
     - the same
   * - worst_error_pct, five corners
     - +0.0032 to +0.0037 %
     - the same
   * - C1a, schematic, tt
     - 249.97 fF
     - the same with ``--schematic --corner tt``
   * - sigma of one capacitor, 40 samples
     - 0.144 to 0.228 fF (0.06 to 0.09 %)
     - ``signoff sim signoff/furl.toml cap_ratio --samples 40``
   * - sigma of the cycle 1 gain error, 40 samples
     - 0.061 % (side a), 0.088 % (side b)
     - the same
   * - worst_error_pct, 40 samples
     - -0.382 to +0.272 %, sigma 0.207 %
     - the same

The row is not met. The kit draws one area factor for each cap_cmim with a
sigma of 1 % divided by the square root of its area in um2, which is 0.110 %
for a half unit and 0.078 % for a capacitor. A gain ratio (C1 + C2) / C4 then
has a sigma of 0.078 % x sqrt(1/2 + 1) = 0.095 %, against 0.061 % and 0.088 %
in these 40 samples, and the largest of the twelve x2 stage ratios has a sigma
near 0.2 %. The floor plan cannot change this, because the drawn ratios are
already within 0.002 % of their ideal, and only more area per capacitor lowers
it, about four times the unit for 0.1 %, which the noise and settling budget of
the plan does not allow. With 0.207 % the worst ratio stays inside 0.3 % in
about 85 % of arrays. The rotation of section 5.6 of the plan is meant to
spread this error over three cycles, and the behavioural RSD loop on these
values will show whether the 9-bit DNL holds. The row stays in signoff/pending
until then. The 40 samples were run on the kept order with the present
channel. The same command gave a sigma of 0.190 % on the earlier channel. The
extraction now numbers the units in another order, so each unit draws another
random factor, and a sigma from 40 samples is itself uncertain by about 11 %.

5.6 Hand calculation
--------------------

The drawn area of a capacitor is two units of 82.36 um2, so the plan's
1.5 fF/um2 gives 247.07 fF. The study's values are 1.0193 to 1.0199 times that
figure: the perimeter term of the kit's model adds 2.90 fF (1.2 %), the own
wiring 1.85 to 2.00 fF (0.7 to 0.8 %) and the node wiring up to 0.15 fF.
``make ratio`` fails when a value is more than 5 % from its drawn figure. It
also runs the charge bench at tt on the same extracted netlist with ngspice and
fails when any capacitor differs from the study by more than 1 %. The largest
difference is +0.0035 % (shb), and the bench's worst ratio is +0.0035 %
(C3 / C1 of side a) against the study's +0.0018 % (C3 / C4 of side b). The
bench and the study differ by up to 0.0035 % in a value, which is more than the
ratios differ from each other, so the two name different ratios.
tests/test_cap_ratio.py repeats that comparison
on tests/cases/cap_array_extracted.spice, the extracted netlist of this array
in which one half unit of C1a has 2 % more area and one of C4b 2 % less, and
holds the study to an exact sum of its devices and wires, with no node term
for sha and shb.

Two faults of ``signoff/furl.toml`` edit the generator, and ``signoff run
signoff/furl.toml --only faults`` catches both. cap_spacing_cut draws the rows
0.5 um apart, below the kit's 0.6 um MIM space, and DRC fails with 35 MIM.b
markers on this array. array_dummy_removed leaves out the unit in column 4 of
the bottom edge, and the structure check reports it. Both faults hit
furl_cap_array_cmfb of section 5.7 as well.

5.7 Grid and common-mode arrays
-------------------------------

The common-mode loop of each OTA holds three capacitors: the sense capacitors
sa and sb of two half units each and the level-shift capacitor shift, of 26
half units in the x2 OTA and 4 in the hold OTA. Each has its own two plate nets
in the array, and the OTA joins the three top plates outside it. The generator
places groups of unequal counts as it places equal ones. The groups take the
positions of the lower half of the grid in turn, a group that has run out drops
out of the turn, and each position's image about the centre takes the same
group, so every group has its centroid on the centre.

When the test case gives neither columns nor rows, the generator takes the
grid that ``cap_array.grid(counts)`` returns for the groups' half-unit counts.
Of all grids that hold the half units in pairs of images about the centre, it
is the one that draws the fewest units with the dummy ring, and of two such
grids the one with fewer rows, because every pair of rows adds tracks to each
channel. The function returns the columns, the rows and the number of dummy
units, which is the ring and any active position left empty, and the netlist
must hold exactly that many units with both plates on the dummy net. It
refuses an odd count, a count below 2 and a garbled list, and the generator
refuses a test case that gives only one of columns and rows. The other entries
keep their defaults: one bus set of all groups, a row gap of 1.0 um, the
channel that the tracks need rounded up to 0.05 um, and a ring width of
0.36 um. The grids for the OTAs are listed below, with the size of the drawn
arrays of 5.74 um units from the build's printout, which tests/test_cap_array.py
holds.

.. list-table::
   :header-rows: 1

   * - Array
     - Half units
     - Grid
     - Dummies
     - Channel
     - Size
   * - x2 OTA
     - 2, 2 and 26
     - 6 x 5
     - 26
     - 11.75 um
     - 164.05 x 64.46 um
   * - hold OTA
     - 2, 2 and 4
     - 4 x 2
     - 16
     - 4.75 um
     - 77.67 x 40.64 um
   * - furl_cap_array_cmfb
     - 2, 2 and 6
     - 5 x 2
     - 18
     - 4.75 um
     - 89.36 x 40.64 um
   * - furl_cap_array
     - ten groups of 2
     - 5 x 4
     - 22
     - 8.75 um
     - 144.70 x 93.33 um

The test case furl_cap_array_cmfb holds sa and sb of two half units and shift
of six, each half unit a 5.74 um square of MIM (50.3 fF by the model of
section 5.3). It gives the groups and the dummy net only. Its ports are
sa_top, sa_bot, sb_top, sb_bot, shift_top, shift_bot and vss. The floor plan is
listed below, counted as in section 5.2.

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
   * - 4
     - D
     - D
     - D
     - D
     - D
     - D
     - D
   * - 3
     - D
     - shift
     - shift
     - shift
     - sb
     - sa
     - D
   * - 2
     - D
     - sa
     - sb
     - shift
     - shift
     - shift
     - D
   * - 1
     - D
     - D
     - D
     - D
     - D
     - D
     - D

The cell is 89.36 um by 40.64 um (3,632 um2, the figure
furl_cap_array_cmfb.area_um2 of ``signoff run signoff/furl.toml --only
drc,lvs,pex``), has no DRC marker on the kit's full deck, and LVS matches 28
devices and seven ports. Extraction gives 206.7 fF of wiring capacitance in
all. tests/test_cap_array.py runs ``cap_array.arrangement()``, which checks a
test case against its netlist without drawing, on both OTA arrays, and builds
them.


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
       agree within 1 %. Halves that share one gate (a 1:1 mirror) are given
       as {"gate": net, "halves": [net, net]}, and each half is then the
       devices on that gate with a source or drain on its net.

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
removed from either row of the mirror and of the split-gate mirror, with one
half of the pair, of the fold's rows and of the split's rows moved by one grid
step either way, with a dummy removed from each edge and from two corners of
the array, with two neighbouring units of the array plan swapped, and on
missing, garbled and mismatched inputs. The same edits run on the option cells:
a ring gap in furl_switch_n, furl_switch_p and furl_diffpair_p, a dummy removed
from each end of each row and a half moved by one grid step in
furl_diffpair_p, and an edge dummy removed and two units of unequal groups
swapped in furl_cap_array_cmfb.
Three planted faults of ``signoff/furl.toml`` (guard_ring_removed on every
mirror, pair_dummy_removed on the pair and array_dummy_removed on the array)
edit the generators, and sign-off requires the check to catch each.


7. Wide-line spacing check
==========================

The kit's DRC deck holds Metal1 to a space of 0.22 um beside a line wider than
0.3 um over a run of more than 1 um (M1.e), and Metal2 to Metal5 to 0.24 um
beside a line wider than 0.39 um (Mn.e). Lines wider than 10 um need 0.6 um
over a run of more than 10 um (M1.f, Mn.f). The deck finds the wide part of
each line by sizing it down and up again, and then runs a separation check
between the metal and that wide part. That check is shielded by default, and
the edge of a wide part lies on the edge of its own line. A narrow line beside
a wide one is reported, but where both lines are wide each shields the other's
pair, and the deck reports no marker. Sign-off runs the deck as it is and
reports none either.

``make wide-space`` runs ``python3 -m furl.checks.wide_space`` on every built
GDS instead. It draws the wide parts in the same way from the kit's rule values
and runs the same separation check with the shielding off, on Metal1 to Metal5.
It prints one line for each pair of edges, with the rule, the space, the common
run and the centre of the pair, and exits non-zero on any marker or on an input
that it cannot read. A notch between a wide arm and a narrow arm of one shape
counts as a space beside a wide line. TopMetal1 has no wide-line rule. The
deck's recommended TM2.bR (5 um beside a TopMetal2 line wider than 5 um, over a
run of more than 50 um) has the same form and is not checked here, because no
cell draws TopMetal2.

``make wide-space`` gives no marker on the 17 cells, where the split gate
lines of the mirrors keep the space of M1.e (section 3.4).
tests/test_wide_space.py holds the check to pairs just inside and just past each
space, width and run limit, with the wide line above and below and in x and y,
to the space, run and place of one pair against a hand calculation, to shapes of
one line that must pass, and to missing and garbled inputs and a rule missing
from the kit. The patch tests/faults/gate_line_space.patch sets the gate lines
back to the space of M1.b, and the check must report M1.e on the split mirror
drawn from it.
