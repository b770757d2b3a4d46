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
