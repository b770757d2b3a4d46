=================
FURL OTA and bias
=================

furl_ota is the boosted folded-cascode amplifier of the stage, and furl_bias is
its constant-gm bias generator with start-up. Neither cell is drawn yet. Their
devices are sized at tt by the sizing code in furl/sizing from the gm/ID tables
(gm/ID tables, section 1), and the same code prints the gain, current, noise,
settling, wake-up and leakage figures of the sized circuit at every corner.
``python3 -m furl.sizing`` prints them and writes the sizes file,
furl/sizing/sizes.json, in about 30 s. The figures below come from that run on
the commit that carries this file, unless a section names another command. They
are estimates from the tables and from ngspice operating points, not results of
sign-off.


1. Design
=========

1.1 Amplifier
-------------

furl_ota is a fully differential folded cascode. The NMOS input pair is the
furl_diffpair cell (FURL primitives, section 4), fed by an NMOS tail device.
Each side has a PMOS folding source that carries the whole tail current, so the
folding node keeps its current when the pair is steered fully to one side. A
PMOS cascode carries the remaining half of that current down to the output, and
an NMOS cascode over an NMOS sink carries it on to VSS. The sink gates are
driven by the switched-capacitor CMFB of figure 5.23 of the dissertation
"Systematic design of analog low-power circuits in CMOS using a capacitive
sensor readout", in the full-reset form of section 5.2 of the architecture.

The PMOS cascodes are not boosted. Their gates come from a tracking replica. A
copy of the loop current flows from VDD through an rppd resistor, and a
diode-connected copy of the PMOS cascode, run at the cascode's current density,
hangs from the lower end of that resistor. The cascodes therefore hold the
folding nodes at the level of that node, 1.0 V at tt. The drop across the
resistor is n UT ln(K) times the ratio of two rppd resistors, so it follows
n UT with temperature, as the saturation voltage of the folding source does in
weak inversion. Section 4.5 of the architecture gives the reason for leaving
the PMOS side unboosted. An NMOS-input booster cannot bring its output down to
the gate level that the PMOS cascode needs.

Each NMOS cascode gate is driven by its own gain booster. The booster's PMOS
input pair compares the sink drain with a reference of 0.2 V, its NMOS mirror
load turns the difference into one output, and that output drives the cascode
gate. The booster holds the sink drain at the reference and multiplies the
output resistance of the lower side by its gain.

In power-down (pd high), every PMOS bias gate is pulled to VDD and every NMOS
bias gate and sink gate to VSS through short devices. The tail is opened, the
boosters are switched off and the outputs are clamped to VSS, as section 5.2 of
the architecture describes.

1.2 Bias levels
---------------

The x2 stage and the sample-and-hold use the same cell with the same device
sizes. Only the currents that furl_bias delivers differ, and each level has its
own replica diode. The two levels are listed below.

.. list-table::
   :header-rows: 1

   * - Level
     - Tail
     - Each folding source
     - Each input device and cascode
     - Each booster tail
     - Replica diode
   * - x2 stage
     - 15.5 uA
     - 15.5 uA
     - 7.75 uA
     - 0.5 uA
     - replica_x2, 11.1 / 2 um
   * - Sample-and-hold
     - 2.5 uA
     - 2.5 uA
     - 1.25 uA
     - 0.5 uA
     - replica_hold, 68.6 / 2 um

1.3 Bias generator
------------------

furl_bias is a constant-gm loop, a PMOS mirror over two NMOS devices of ratio
K = 4 with an rppd resistor in the source of the wide one. In weak inversion
the loop current is I = n UT ln(K) / R. The loop runs at 0.5 uA in each branch
with R = 88.0 kOhm at tt. The slope factor n = 1.227 is taken from the largest
gm/ID that the NMOS table reaches at L = 2 um and Vds = 0.3 V. The loop NMOS
devices run at 22 1/V, below that limit of 31.5 1/V (gm/ID tables,
section 2.2), so the expression is an estimate of the loop current until
furl_bias is simulated. The loop current
moves with n, UT and the rppd section and temperature coefficients of each
corner (section 3.1).

Copies of the loop current feed the following branches:

- seven reference branches of 0.15 uA, one each for the tails, the folding
  sources and the sink replicas of both levels and one for the booster tails.
  Each drives a diode at the current density of the devices that it biases.
- the two tracking replicas of section 1.1, 0.5 uA each, both through one rppd
  of 200 kOhm, which drops 0.2 V at tt.
- the booster reference, 0.5 uA across an rppd of 400 kOhm to VSS, which gives
  0.2 V at tt.

Both rppd drops are a resistor ratio times n UT ln(K), so they do not depend on
the sheet resistance of rppd and rise with temperature.

1.4 Start-up
------------

A chain of 16 long PMOS devices in series, with their gates on VSS, pulls a
sense node up. A PMOS pd switch of 0.15 / 0.13 um sits between VDD and the
chain with its gate on pd, so it conducts while the stage runs and opens the
chain in power-down. A sense NMOS, a copy of the loop's narrow NMOS on the same
gate line, pulls the sense node down once the loop runs. The sense node drives
an injector NMOS, which pulls the loop's PMOS gate line down from the zero
state until the loop conducts. pd holds the loop in its zero state. The chain
draws a static current while the loop runs, which is counted in the supply
current.

1.5 Wake drive
--------------

Each bias line of the OTAs is pulled to a rail in power-down and must reach its
level within 250 ns of pd release at the slowest corners (section 4.8 of the
architecture). A reference branch of 0.15 uA cannot charge these lines in that
time. Every line fed by a reference branch or a tracking replica therefore has
a wake buffer, a follower that copies the level of the line's reference diode
onto the line during wake-up and then lets go. The reference diode alone holds
the line after the release, and the buffer output puts no gate on the line.

The buffer current of each line is chosen at tt in steps of 0.5 uA, so that the
line settles within 150 ns, and it is scaled with the loop current at the other
corners. The buffer is taken to drive the line with its whole current and to
hold it with a gm/ID of 10 1/V. Its circuit is not drawn yet. The buffer
currents at tt are written to the sizes file. The NMOS cascode gates have no
buffer, because their boosters slew them with the booster tail current.

The buffers draw current only during wake-up, 80.0 uA together at tt, which is
not part of the static supply current of section 3.9.

1.6 Departures from the architecture
------------------------------------

The sized circuit differs from the first numbers of the architecture as listed
below.

.. list-table::
   :header-rows: 1

   * - Item
     - Architecture
     - Sizing code
   * - Folding node at tt
     - about 0.97 V (sections 4.5 and 5.2)
     - 1.0 V
   * - Folding sources
     - 80 / 4 um (section 4.5)
     - 118.2 / 2 um
   * - PMOS cascodes
     - 20 / 2 um and 40 / 4 um in the probes (section 4.5)
     - 171 / 2 um
   * - NMOS cascodes
     - 10 / 2 um and 8 / 2 um (sections 4.5 and 4.7)
     - 10.9 / 1 um
   * - Sinks
     - 20 / 4 um (section 4.5)
     - 28.65 / 4 um
   * - Bias loop
     - about 2 uA with R of about 23 kOhm (section 5.3)
     - 0.5 uA with R = 88.0 kOhm
   * - Bias generator and reference branches in the budget
     - 3 uA at tt with the wake-up drive (section 4.4)
     - 3.64 uA at tt, and 80.0 uA of wake buffers during wake-up only
   * - Line fed by a reference branch
     - 0.3 uA (section 4.8)
     - 0.15 uA (0.5 uA for the PMOS cascode lines), with wake buffers of 0.5 to 24 uA at tt
   * - Finger width
     - not given
     - at most 10 um, on a 50 nm grid

The folding node is set by a 0.2 V drop on the replica rppd at tt, the same
room that the sink drain has above VSS, and the drop scales with n UT over the
corners. The sizing code also checks that the swing of 0.4 to 0.8 V leaves at
least 0.1 V to every device of the output stacks. No finger is wider than the
10 um device on which the gm/ID tables were made. Narrower fingers, down to the
0.15 um of the booster load, are read from the same tables, so their
narrow-width effects are not in the estimates. The other sizes follow from the
role table of the sizing code, which gives the L, gm/ID and Vds of each role at
tt without a recorded reason.

The wider PMOS devices and sinks raise the capacitance of their bias lines well
above the figures of section 4.8 of the architecture, for example 3562 fF at tt
for the PMOS cascode line of the x2 OTA against about 2 x 310 fF. The NMOS
cascode gate holds 58 fF against about 120 fF there. The wake buffers replace
the wake drive that the architecture keeps within the 3 uA of the bias budget.


2. Device sizes
===============

2.1 Amplifier
-------------

Each OTA device is sized at tt for the gm/ID of its role at the x2 level. Its
width is split into the fewest fingers of at most 10 um, and the finger width
is rounded up to 50 nm. The input pair is rounded up to a multiple of 10 um
per half and drawn in units of 5 / 0.5 um, which are the units of the
furl_diffpair cell (FURL primitives, section 4). The replica diodes are the
PMOS cascode scaled to 0.5 uA at the cascode's current density and then split
in the same way. The sizes of ``python3 -m furl.sizing`` and the sizes file are
listed below, with the current of one device at each level.

.. list-table::
   :header-rows: 1

   * - Role
     - Function
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Finger W (um)
     - gm/ID target (1/V)
     - x2 (uA)
     - Hold (uA)
   * - input
     - input pair, each half
     - sg13_lv_nmos
     - 20
     - 0.5
     - 4
     - 5
     - 24
     - 7.75
     - 1.25
   * - tail
     - tail device
     - sg13_lv_nmos
     - 8.9
     - 2
     - 1
     - 8.9
     - 12
     - 15.5
     - 2.5
   * - fold
     - folding source, each side
     - sg13_lv_pmos
     - 118.2
     - 2
     - 12
     - 9.85
     - 18
     - 15.5
     - 2.5
   * - pcascode
     - PMOS cascode, each side
     - sg13_lv_pmos
     - 171
     - 2
     - 18
     - 9.5
     - 24
     - 7.75
     - 1.25
   * - ncascode
     - NMOS cascode, each side
     - sg13_lv_nmos
     - 10.9
     - 1
     - 2
     - 5.45
     - 20
     - 7.75
     - 1.25
   * - sink
     - sink, each side
     - sg13_lv_nmos
     - 28.65
     - 4
     - 3
     - 9.55
     - 18
     - 7.75
     - 1.25
   * - booster_input
     - booster input pair, each half
     - sg13_lv_pmos
     - 0.7
     - 1
     - 1
     - 0.7
     - 16
     - 0.25
     - 0.25
   * - booster_load
     - booster mirror load, each half
     - sg13_lv_nmos
     - 0.15
     - 2
     - 1
     - 0.15
     - 12
     - 0.25
     - 0.25
   * - booster_tail
     - booster tail
     - sg13_lv_pmos
     - 1.2
     - 2
     - 1
     - 1.2
     - 12
     - 0.5
     - 0.5
   * - replica_x2
     - tracking replica, x2 level
     - sg13_lv_pmos
     - 11.1
     - 2
     - 2
     - 5.55
     - as pcascode
     - 0.5
     - 0
   * - replica_hold
     - tracking replica, hold level
     - sg13_lv_pmos
     - 68.6
     - 2
     - 7
     - 9.8
     - as pcascode
     - 0
     - 0.5

The sizes file gives the total width as w and the finger count as ng, which is
how the kit's sg13_lv_nmos and sg13_lv_pmos take them. Because the input pair
is rounded up to whole 10 um, it runs at a higher gm/ID than its target.

2.2 Bias generator
------------------

The devices of furl_bias are listed below. The loop devices are sized at tt for
gm/ID of 22 1/V (NMOS) and 12 1/V (PMOS). Every device of the table is written
to the sizes file.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Count
     - Current at tt
   * - Loop NMOS, narrow
     - sg13_lv_nmos
     - 2 / 2
     - 1
     - 0.5 uA
   * - Loop NMOS, wide
     - sg13_lv_nmos
     - 2 / 2
     - 4 in parallel
     - 0.5 uA
   * - Loop PMOS mirror
     - sg13_lv_pmos
     - 1.5 / 2
     - 2
     - 0.5 uA each
   * - Start-up pull-up chain
     - sg13_lv_pmos
     - 0.15 / 4
     - 16 in series
     - 90 nA (section 3.8)
   * - Start-up pd switch
     - sg13_lv_pmos
     - 0.15 / 0.13
     - 1, in series with the chain
     - the chain current
   * - Start-up sense
     - sg13_lv_nmos
     - 2 / 2
     - 1
     - the chain current
   * - Start-up injector
     - sg13_lv_nmos
     - 0.15 / 2
     - 1
     - off while the loop runs

The three rppd resistors are listed below. Their width is 0.5 um, and their
lengths hold the value at the typ sheet resistance of the kit's cornerRES.lib,
260 Ohm per square.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Length (um)
     - Value at tt
     - Current at tt
     - Drop at tt
   * - Loop
     - 169.27
     - 88.02 kOhm (339 squares)
     - 0.5 uA
     - 44 mV
   * - Tracking replicas, both levels
     - 384.62
     - 200 kOhm
     - 1.0 uA
     - 0.2 V
   * - Booster reference
     - 769.23
     - 400 kOhm
     - 0.5 uA
     - 0.2 V

The wake buffer currents at tt are also written to the sizes file and are
listed in section 3.12. The sizes file holds no devices of the buffers.


3. Figures per corner
=====================

3.1 Corners and limits
----------------------

The sizing code reads the gm/ID tables of seven corners. The five locked
corners take their rppd and cap_cmim sections from the limits file, and sf and
fs run with typ passives. The corners are listed below with the loop current
against tt, which is the x2 OTA column of section 3.9 over its tt value. Every
bias current of the OTAs and every wake buffer follows that factor.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - cap
     - res
     - Loop current against tt
   * - tt
     - tt
     - 27 C
     - typ
     - typ
     - 1.000
   * - ss_cold
     - ss
     - -40 C
     - wcs
     - wcs
     - 0.714
   * - ss_hot
     - ss
     - 85 C
     - wcs
     - wcs
     - 1.069
   * - ff_cold
     - ff
     - -40 C
     - bcs
     - bcs
     - 0.873
   * - ff_hot
     - ff
     - 85 C
     - bcs
     - bcs
     - 1.331
   * - sf
     - sf
     - 27 C
     - typ
     - typ
     - 1.000
   * - fs
     - fs
     - 27 C
     - typ
     - typ
     - 1.000

At ff_hot the NMOS curve that gives n has its largest gm/ID at Vgs = 0, where
the sweeps of the tables begin (gm/ID tables, section 2.2), so n there is read
at the end of the sweep rather than at a peak.

The limits that the printout judges are listed below, each with its source. The
model-risk gain, the faulted-cascode estimate, the gain of the sample-and-hold
OTA, the line times outside ss_cold and ss_hot, the sum of the wake buffer
currents and the leakage at tt are printed without a limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
   * - Smallest x2 gain over -R/2, 0 and +R/2
     - at least 66 dB
     - architecture, section 4.5
   * - Booster margin
     - at least 30 mV
     - architecture, section 4.5
   * - Booster unity-gain frequency
     - above the loop bandwidth and below the non-dominant pole
     - architecture, section 4.5
   * - Vds - Vdsat of every x2 OTA device
     - above 0 at outputs of 0.4 and 0.8 V
     - sizing code
   * - Start-up while the loop runs
     - sense node below 100 mV, injector below 1 % of the loop current
     - sizing code
   * - Start-up from the zero state
     - injector above the loop current
     - sizing code
   * - Supply current
     - at most 60 uA, and 57 uA at ff_hot for two amplifiers
     - architecture, section 4.4
   * - Input-referred noise
     - at most 0.5 LSB rms (1 LSB = 2R / 512 = 1.5625 mV)
     - architecture, section 4.2
   * - Settling of a 0.9 R step to 0.1 %
     - at most 330 ns
     - architecture, section 4.3
   * - Bias line charging time
     - at most 250 ns at ss_cold and ss_hot
     - architecture, section 4.8
   * - Power-down leakage
     - at most 50 nA at ff, 27 C
     - architecture, section 4.7

The printout judges every figure as met except the running current of the
start-up injector at ff_hot (section 3.8). The bias line times rest on a model
of the wake buffers, not on a circuit (section 3.12).

3.2 DC gain
-----------

The gain is gm of an input device times the output resistance of equation 5.89
of the dissertation, with the PMOS cascode unboosted. The upper side is the PMOS
cascode's gm/gds times the input device and the folding source in parallel, and
the lower side is the booster gain times the NMOS cascode's gm/gds times the
sink's output resistance. Each half circuit is evaluated at its own output
level with the folding node, the sink drain and the booster levels of the
corner, and the two output resistances are averaged. The figures at -R and +R
are therefore equal by construction, as are those at -R/2 and +R/2. The gain of
the x2 OTA at differential outputs of -R to +R is listed below in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - -R
     - -R/2
     - 0
     - +R/2
     - +R
     - Smallest
     - Result
   * - tt
     - 76.7
     - 77.4
     - 77.6
     - 77.4
     - 76.7
     - 77.4
     - met
   * - ss_cold
     - 78.9
     - 79.7
     - 79.9
     - 79.7
     - 78.9
     - 79.7
     - met
   * - ss_hot
     - 73.2
     - 75.4
     - 75.8
     - 75.4
     - 73.2
     - 75.4
     - met
   * - ff_cold
     - 78.2
     - 79.0
     - 79.2
     - 79.0
     - 78.2
     - 79.0
     - met
   * - ff_hot
     - 71.9
     - 74.3
     - 74.8
     - 74.3
     - 71.9
     - 74.3
     - met
   * - sf
     - 76.2
     - 77.1
     - 77.4
     - 77.1
     - 76.2
     - 77.1
     - met
   * - fs
     - 76.9
     - 77.6
     - 77.8
     - 77.6
     - 76.9
     - 77.6
     - met

The weakest corner is ff_hot, with 74.3 dB over -R/2 to +R/2 and 71.9 dB at
plus and minus R. The unboosted upper side has the lower of the two output
resistances at every corner and output level, so it limits the gain.

The tables end at a Vds of 0.6 V. A device that sees more is read at 0.6 V in
every figure of the x2 OTA, and the printout lists each such read at outputs of
0.4, 0.6 and 0.8 V. The reads are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Device
     - Vds (V)
   * - tt
     - input
     - 0.621
   * - tt
     - ncascode
     - 0.600
   * - ss_cold
     - input
     - 0.757
   * - ss_cold
     - pcascode
     - 0.644
   * - ss_cold
     - ncascode
     - 0.644
   * - ff_cold
     - input
     - 0.670
   * - ff_cold
     - pcascode
     - 0.644
   * - ff_cold
     - ncascode
     - 0.644
   * - sf
     - input
     - 0.646
   * - sf
     - ncascode
     - 0.600
   * - fs
     - ncascode
     - 0.600

The NMOS cascode entries at 0.600 V lie on the last table point at the 0.8 V
output and are listed only because of floating-point rounding. The other reads
lie beyond the table, for the cascodes at the cold corners, where the folding
node is highest, and for the input pair also at tt and sf. The gds of those
devices at their actual Vds is not known from the tables.

3.3 Model-risk gain
-------------------

The PMOS self gain of the kit's models is suspect (section 4.5 of the
architecture). The calculation of section 3.2 is therefore repeated with the
gm/gds of the folding source, the PMOS cascode and the booster input replaced
by the NMOS value at the same L, Vds and gm/ID. The booster gain is then taken
as that NMOS gm/gds times the booster input's share of the booster output
conductance with the kit's PMOS gds, which is an approximation. Sign-off holds
the design to the kit's models, so this figure gates nothing and is stated as a
model risk. It is listed below in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - -R
     - -R/2
     - 0
     - +R/2
     - +R
     - Smallest
   * - tt
     - 52.8
     - 52.6
     - 52.6
     - 52.6
     - 52.8
     - 52.6
   * - ss_cold
     - 55.1
     - 55.2
     - 55.2
     - 55.2
     - 55.1
     - 55.2
   * - ss_hot
     - 49.8
     - 50.0
     - 50.0
     - 50.0
     - 49.8
     - 50.0
   * - ff_cold
     - 55.7
     - 55.9
     - 55.8
     - 55.9
     - 55.7
     - 55.8
   * - ff_hot
     - 50.1
     - 50.5
     - 50.5
     - 50.5
     - 50.1
     - 50.5
   * - sf
     - 52.6
     - 52.4
     - 52.4
     - 52.4
     - 52.6
     - 52.4
   * - fs
     - 53.0
     - 52.9
     - 52.8
     - 52.9
     - 53.0
     - 52.8

The weakest corner is ss_hot, with 50.0 dB. The figure lies below the 60 dB of
the ota_dc_gain row at every corner and below the 58 dB that section 4.5 of the
architecture estimated. With derated PMOS figures the unboosted upper side
falls far below the boosted lower side. Section 4.5 of the architecture adds a
booster for the PMOS cascodes if the current budget at ff_hot leaves room for
it. About 1.1 uA remains below the 57 uA of section 3.9.

3.4 Faulted cascodes
--------------------

The planted fault ota_cascode_l_min sets the L of every cascode to 0.13 um. The
figures below are an estimate, not a simulation. They repeat the calculation of
section 3.2 with both cascodes at 0.13 um and unchanged widths. The estimate
does not check that the booster output stays in saturation, although the short
NMOS cascode needs a higher gate voltage. A cascode whose current density lies
below the weakest point of the tables is read at that point, which applies to
the PMOS cascode at most corners and output levels. Section 4.5 of the
architecture asks for a transistor-level run of the faulted OTA. That run
belongs to the next step and decides whether the fault fails the row. The
estimate is listed below in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - -R
     - -R/2
     - 0
     - +R/2
     - +R
     - Smallest
   * - tt
     - 54.2
     - 54.5
     - 54.6
     - 54.5
     - 54.2
     - 54.5
   * - ss_cold
     - 55.5
     - 55.6
     - 55.5
     - 55.6
     - 55.5
     - 55.5
   * - ss_hot
     - 52.4
     - 53.3
     - 53.6
     - 53.3
     - 52.4
     - 53.3
   * - ff_cold
     - 55.1
     - 55.3
     - 55.3
     - 55.3
     - 55.1
     - 55.3
   * - ff_hot
     - 51.3
     - 52.5
     - 52.7
     - 52.5
     - 51.3
     - 52.5
   * - sf
     - 54.2
     - 54.6
     - 54.7
     - 54.6
     - 54.2
     - 54.6
   * - fs
     - 54.4
     - 54.8
     - 54.8
     - 54.8
     - 54.4
     - 54.8

The estimate ranges from 52.5 dB at ff_hot to 55.5 dB at ss_cold over -R/2 to
+R/2, against 51.0 to 55.9 dB from the probe of section 4.5 of the
architecture.

3.5 Sample-and-hold OTA
-----------------------

The sample-and-hold OTA is the same circuit with a tail of 2.5 uA. Only its
gain is printed. The smallest gain over -R/2, 0 and +R/2 is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest gain (dB)
   * - tt
     - 84.7
   * - ss_cold
     - 88.0
   * - ss_hot
     - 81.8
   * - ff_cold
     - 87.7
   * - ff_hot
     - 81.3
   * - sf
     - 84.6
   * - fs
     - 84.8

3.6 Boosters
------------

The boosters of the x2 OTA are evaluated with the output at 0.4 V. The margin is
Vds - Vdsat of the booster input device whose drain is the booster output, and
the gain is its gm over the sum of its own and the load's gds. The unity-gain
frequency is that gm over 2 pi times the NMOS cascode's gate capacitance. The
loop bandwidth is beta gm / (2 pi C_L) of the x2 stage (section 3.11), and the
non-dominant pole is the PMOS cascode's gm over 2 pi times the folding node
capacitance (the cascode's Cgg and the Cgd of the folding source and the input
device). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate (V)
     - Margin (mV)
     - Gain
     - Unity gain (MHz)
     - Loop (MHz)
     - Pole (MHz)
     - Result
   * - tt
     - 0.482
     - 83
     - 27.3
     - 10.6
     - 4.6
     - 17
     - met
   * - ss_cold
     - 0.501
     - 105
     - 29.5
     - 10.7
     - 4.3
     - 16
     - met
   * - ss_hot
     - 0.537
     - 59
     - 25.6
     - 9.6
     - 4.1
     - 16
     - met
   * - ff_cold
     - 0.423
     - 104
     - 27.5
     - 11.4
     - 5.2
     - 18
     - met
   * - ff_hot
     - 0.468
     - 53
     - 23.7
     - 10.3
     - 5.0
     - 17
     - met
   * - sf
     - 0.504
     - 40
     - 22.6
     - 10.6
     - 4.6
     - 17
     - met
   * - fs
     - 0.461
     - 125
     - 29.7
     - 10.5
     - 4.6
     - 17
     - met

The smallest margin is 40 mV at sf, 10 mV above the limit. The unity-gain
frequency lies between the loop bandwidth and the non-dominant pole at every
corner, 2.1 to 2.5 times the loop bandwidth and 1.5 to 1.7 times below the
pole. The non-dominant pole is only about 3.4 to 3.8 times the loop
bandwidth, and the phase margin is not computed by the sizing code.

3.7 Saturation margins
----------------------

The margin is Vds minus the PSP saturation voltage vdss of each device of one
half of the x2 OTA, the smaller of the values at outputs of 0.4 and 0.8 V. The
margins are listed below in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - input
     - tail
     - fold
     - pcascode
     - ncascode
     - sink
     - booster_input
     - booster_load
     - booster_tail
     - Result
   * - tt
     - 507
     - 213
     - 73
     - 88
     - 74
     - 68
     - 83
     - 305
     - 338
     - met
   * - ss_cold
     - 669
     - 162
     - 58
     - 157
     - 148
     - 54
     - 105
     - 369
     - 366
     - met
   * - ss_hot
     - 453
     - 177
     - 89
     - 30
     - 13
     - 80
     - 59
     - 324
     - 258
     - met
   * - ff_cold
     - 579
     - 246
     - 55
     - 156
     - 145
     - 52
     - 104
     - 286
     - 437
     - met
   * - ff_hot
     - 360
     - 253
     - 90
     - 23
     - 4
     - 80
     - 53
     - 246
     - 320
     - met
   * - sf
     - 533
     - 188
     - 74
     - 88
     - 74
     - 68
     - 40
     - 327
     - 360
     - met
   * - fs
     - 485
     - 237
     - 73
     - 88
     - 74
     - 68
     - 125
     - 284
     - 316
     - met

Every margin is positive. The NMOS cascode keeps only 4 mV at ff_hot and 13 mV
at ss_hot, and the PMOS cascode 23 mV at ff_hot. At 85 C both rppd drops rise
with n UT, so the folding node falls and the sink drain rises, and the cascodes
give up the room that the folding source and the sink gain.

3.8 Start-up
------------

The start-up branch is simulated by ngspice operating points at each corner,
with the loop's gate lines held by sources at the levels that the tables give
for the loop devices at 0.5 uA. The deck holds the pull-up chain with its pd
switch on (pd at 0 V), the sense NMOS on the NMOS gate line and the injector's
drain on the PMOS gate line. The zero state has the NMOS gate line at 0 V and
the PMOS gate line at VDD, and the injector current is read there. The static
pull-up current (nA), the sense node (mV) and the injector current (pA) while
running, and the injector current from the zero state (uA), are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up (nA)
     - Sense (mV)
     - Running (pA)
     - Injected (uA)
     - Result
   * - tt
     - 90
     - 18.2
     - 81.1
     - 10.72
     - met
   * - ss_cold
     - 98
     - 26.1
     - 0.1
     - 10.67
     - met
   * - ss_hot
     - 64
     - 13.5
     - 83.6
     - 7.29
     - met
   * - ff_cold
     - 132
     - 28.9
     - 69.8
     - 15.96
     - met
   * - ff_hot
     - 90
     - 16.7
     - 6696.4
     - 9.29
     - missed
   * - sf
     - 97
     - 21.4
     - 24.2
     - 9.71
     - met
   * - fs
     - 83
     - 15.5
     - 267.1
     - 11.69
     - met

The running current of the injector at ff_hot is missed. It is 6.70 nA against
6.66 nA, which is 1 % of the loop current of 0.666 uA at ff_hot. The injector
gate sits on the sense node at 16.7 mV there. The same deck at ff_hot with the
injector gate moved from the sense node to a source gives 4.38 nA at 0 V and
2.4 pA at -0.3 V, so the current is channel current of the 0.15 / 2 um injector
near Vgs = 0, not junction leakage of its drain. That variant is not part of
the sizing code, and its figures do not come from the committed run. The miss
stays open (section 5). The injector delivers 7.3 to 16.0 uA from the zero
state, well above the loop current at every corner.

3.9 Supply current
------------------

The supply current is the sum of the parts below, with every bias current
scaled by the loop current of the corner. The x2 OTA draws twice its tail,
because each of its two folding sources carries the tail current. The bias part
holds both loop branches, the seven reference branches, the two replica
currents, the booster reference and the static current of the start-up chain
from section 3.8. The logic part is the 0.5 uA of the comparators, latches and
clock drivers at 1 MHz from section 4.4 of the architecture, not scaled. The
figures are listed below in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - x2 OTA
     - S&H OTA
     - Boosters
     - Bias
     - Logic
     - Total
     - Result
   * - tt
     - 31.00
     - 5.00
     - 2.00
     - 3.64
     - 0.50
     - 42.14
     - met
   * - ss_cold
     - 22.13
     - 3.57
     - 1.43
     - 2.63
     - 0.50
     - 30.26
     - met
   * - ss_hot
     - 33.13
     - 5.34
     - 2.14
     - 3.86
     - 0.50
     - 44.97
     - met
   * - ff_cold
     - 27.05
     - 4.36
     - 1.75
     - 3.23
     - 0.50
     - 36.89
     - met
   * - ff_hot
     - 41.27
     - 6.66
     - 2.66
     - 4.82
     - 0.50
     - 55.90
     - met
   * - sf
     - 31.00
     - 5.00
     - 2.00
     - 3.65
     - 0.50
     - 42.15
     - met
   * - fs
     - 31.00
     - 5.00
     - 2.00
     - 3.63
     - 0.50
     - 42.13
     - met

ff_hot draws 55.90 uA, within the 57 uA that keeps the two-amplifier stage. If
the ff_hot total exceeded 57 uA, the stage would move to the combined
sample-and-hold and x2 stage with one amplifier (figure 5.26 of the
dissertation), after a design review (section 4.4 of the architecture).

The wake buffers of section 1.5 are not in this table. They draw 57.1 to
106.5 uA together during wake-up (section 3.12). Whether the active_current
row sees that current depends on how the stage_power bench averages the supply
current, which is not decided yet.

3.10 Noise
----------

The switch noise is the sum of equation 5.68 of the dissertation with the
sample-and-hold capacitors equal to the unit, C_SH = C. With B = 9 and the unit
C scaled by the corner's capacitor section, the input-referred rms value is
computed as below.

.. code-block:: text

   v_ktc = sqrt( 10 kT/C * sum(4^i, i = 1 .. B-2)
               +  8 kT/C * sum(4^i, i = 0 .. B-1) ) / 2^(B-1)

The amplifier noise is the thermal noise of both OTAs. Each input-referred
density follows equations 5.88 and 5.83 of the dissertation, with the input
pair, the folding sources and the sinks, a channel noise factor of 2/3 times
the slope factor of the input device, and a single-pole noise bandwidth of
beta gm / (4 C_L). The x2 OTA uses the beta and C_L of section 3.11, and the
sample-and-hold OTA beta = 0.46 and C_L = 0.6 pF. The samples of the loop add
as the sample-and-hold once plus (4 S_hold + S_x2) / 4^k for k = 1 to 8. The
figures are listed below, the total being the root sum of squares.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C (mV)
     - Amplifiers (mV)
     - Total (mV)
     - Total (LSB)
     - Result
   * - tt
     - 0.482
     - 0.484
     - 0.683
     - 0.437
     - met
   * - ss_cold
     - 0.405
     - 0.423
     - 0.586
     - 0.375
     - met
   * - ss_hot
     - 0.502
     - 0.519
     - 0.722
     - 0.462
     - met
   * - ff_cold
     - 0.448
     - 0.435
     - 0.624
     - 0.399
     - met
   * - ff_hot
     - 0.555
     - 0.533
     - 0.769
     - 0.492
     - met
   * - sf
     - 0.482
     - 0.479
     - 0.679
     - 0.435
     - met
   * - fs
     - 0.482
     - 0.484
     - 0.683
     - 0.437
     - met

Flicker noise, the CMFB and the comparators are not in this sum. The largest
total is 0.492 LSB at ff_hot.

3.11 Settling
-------------

The settling time of the x2 stage is estimated for a differential step of
0.9 R (0.36 V) to 0.1 % of the step. The feedback factor is beta = C / (4 C +
C_in), with C_in the input device's Cgg plus 70 fF of summing-node wiring. The
load is C_L = 1 pF + C + C (1 - beta) + 50 fF of CMFB sense capacitance + 80 fF
of wiring. The slew rate of the differential output is the tail current over
C_L. The output slews until the remaining step is the slew rate times tau =
C_L / (beta gm) and then settles linearly. The 20 ns of non-overlap and switch
delay are not included, because the limit of 330 ns is the schematic budget
within the 400 ns of the residue_settling row. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - C_L (pF)
     - gm (uS)
     - tau (ns)
     - Slewing (ns)
     - Linear (ns)
     - Total (ns)
     - Result
   * - tt
     - 0.224
     - 1.574
     - 203
     - 34.6
     - 2.0
     - 237.0
     - 239.0
     - met
   * - ss_cold
     - 0.227
     - 1.618
     - 193
     - 37.0
     - 15.6
     - 242.7
     - 258.3
     - met
   * - ss_hot
     - 0.226
     - 1.618
     - 182
     - 39.2
     - 0.0
     - 270.6
     - 270.6
     - met
   * - ff_cold
     - 0.221
     - 1.530
     - 226
     - 30.6
     - 10.1
     - 202.7
     - 212.8
     - met
   * - ff_hot
     - 0.221
     - 1.530
     - 217
     - 31.9
     - 0.0
     - 220.7
     - 220.7
     - met
   * - sf
     - 0.224
     - 1.574
     - 204
     - 34.4
     - 2.1
     - 235.6
     - 237.8
     - met
   * - fs
     - 0.224
     - 1.574
     - 203
     - 34.6
     - 2.0
     - 236.9
     - 238.9
     - met

The slowest corner is ss_hot, with 270.6 ns. At ss_hot and ff_hot the linear
range covers the whole step, so the output does not slew.

3.12 Bias lines at wake-up
--------------------------

Each line's charging time is its capacitance times its swing over its drive,
plus ln(100) time constants C / gm to settle to 1 %. The capacitance is the
gates on the line and the reference diode, and the sink reset lines add the two
CMFB sense capacitances. The swing runs from the power-down rail to the line's
level. The drive is the reference branch or replica current plus the wake
buffer current, and gm is that of the reference diode plus 10 1/V times the
buffer current. The
NMOS cascode gates are driven by the booster tail current and held by the gm of
the booster input instead. The lines at tt are listed below with their buffer
currents.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Buffer (uA)
     - Drive (uA)
     - Time (ns)
   * - tail x2
     - 126
     - 0.334
     - 0.5
     - 0.65
     - 150
   * - folding sources x2
     - 3108
     - 0.400
     - 18.0
     - 18.15
     - 147
   * - sink reset x2
     - 1378
     - 0.244
     - 6.5
     - 6.65
     - 144
   * - PMOS cascodes x2
     - 3562
     - 0.581
     - 24.0
     - 24.50
     - 149
   * - NMOS cascode gate x2
     - 58
     - 0.474
     - 0.0
     - 0.50
     - 121
   * - tail hold
     - 86
     - 0.219
     - 0.5
     - 0.65
     - 77
   * - folding sources hold
     - 2003
     - 0.319
     - 10.5
     - 10.65
     - 145
   * - sink reset hold
     - 856
     - 0.163
     - 3.5
     - 3.65
     - 139
   * - PMOS cascodes hold
     - 2626
     - 0.514
     - 16.5
     - 17.00
     - 147
   * - NMOS cascode gate hold
     - 36
     - 0.399
     - 0.0
     - 0.50
     - 69

The lines at ss_cold, one of the two slowest corners, are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Buffer (uA)
     - Drive (uA)
     - Time (ns)
     - Result
   * - tail x2
     - 120
     - 0.376
     - 0.4
     - 0.46
     - 201
     - met
   * - folding sources x2
     - 2999
     - 0.463
     - 12.9
     - 12.96
     - 212
     - met
   * - sink reset x2
     - 1295
     - 0.301
     - 4.6
     - 4.75
     - 204
     - met
   * - PMOS cascodes x2
     - 3411
     - 0.603
     - 17.1
     - 17.49
     - 204
     - met
   * - NMOS cascode gate x2
     - 54
     - 0.495
     - 0.0
     - 0.36
     - 139
     - met
   * - tail hold
     - 81
     - 0.292
     - 0.4
     - 0.46
     - 107
     - met
   * - folding sources hold
     - 1928
     - 0.401
     - 7.5
     - 7.60
     - 214
     - met
   * - sink reset hold
     - 796
     - 0.241
     - 2.5
     - 2.61
     - 201
     - met
   * - PMOS cascodes hold
     - 2511
     - 0.552
     - 11.8
     - 12.14
     - 202
     - met
   * - NMOS cascode gate hold
     - 33
     - 0.439
     - 0.0
     - 0.36
     - 81
     - met

The lines at ss_hot are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Buffer (uA)
     - Drive (uA)
     - Time (ns)
     - Result
   * - tail x2
     - 124
     - 0.363
     - 0.5
     - 0.69
     - 147
     - met
   * - folding sources x2
     - 2963
     - 0.417
     - 19.2
     - 19.40
     - 134
     - met
   * - sink reset x2
     - 1364
     - 0.249
     - 6.9
     - 7.11
     - 135
     - met
   * - PMOS cascodes x2
     - 3410
     - 0.633
     - 25.6
     - 26.18
     - 141
     - met
   * - NMOS cascode gate x2
     - 58
     - 0.527
     - 0.0
     - 0.53
     - 130
     - met
   * - tail hold
     - 86
     - 0.221
     - 0.5
     - 0.69
     - 76
     - met
   * - folding sources hold
     - 1929
     - 0.321
     - 11.2
     - 11.38
     - 131
     - met
   * - sink reset hold
     - 856
     - 0.150
     - 3.7
     - 3.90
     - 129
     - met
   * - PMOS cascodes hold
     - 2575
     - 0.554
     - 17.6
     - 18.17
     - 141
     - met
   * - NMOS cascode gate hold
     - 36
     - 0.436
     - 0.0
     - 0.53
     - 74
     - met

Every line at ss_cold and ss_hot is printed within 250 ns, the slowest being
the folding sources of the sample-and-hold OTA at ss_cold with 214 ns. The
times at the other corners are listed below in ns and are not judged.

.. list-table::
   :header-rows: 1

   * - Line
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - tail x2
     - 162
     - 119
     - 153
     - 148
   * - folding sources x2
     - 172
     - 106
     - 143
     - 149
   * - sink reset x2
     - 167
     - 109
     - 147
     - 142
   * - PMOS cascodes x2
     - 168
     - 115
     - 147
     - 151
   * - NMOS cascode gate x2
     - 117
     - 111
     - 123
     - 120
   * - tail hold
     - 84
     - 60
     - 80
     - 75
   * - folding sources hold
     - 172
     - 102
     - 141
     - 148
   * - sink reset hold
     - 161
     - 103
     - 142
     - 136
   * - PMOS cascodes hold
     - 162
     - 112
     - 144
     - 149
   * - NMOS cascode gate hold
     - 67
     - 63
     - 70
     - 68

The sum of the buffer currents of both OTAs at each corner is listed below. The
buffers are on during wake-up only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake buffers together (uA)
   * - tt
     - 80.0
   * - ss_cold
     - 57.1
   * - ss_hot
     - 85.5
   * - ff_cold
     - 69.8
   * - ff_hot
     - 106.5
   * - sf
     - 80.0
   * - fs
     - 80.0

The model leaves out the output capacitance of the buffers and their release.
Once a buffer lets go, the reference diode alone holds the line, and any
difference between the buffer's level and the diode's level decays with C over
the diode's gm. For the folding source line of the x2 OTA at tt this is about
1.15 us (3108 fF over 18 1/V times 0.15 uA), so most of that difference is
still on the line 250 ns after pd release.

3.13 Power-down leakage
-----------------------

The leakage sum takes every path from VDD, vcm and the references with pd
asserted, and the gate current of the devices whose gates see a full rail or a
threshold pin. A stack of off devices leaks as its least leaky member at 1.2 V,
read from the project's leakage tables at the nearest table length. The stage
counts are estimates from the plan until the stage exists. They are twelve open
switches on vcm and two on each reference, 24 NMOS pull-downs and clamps and 16
PMOS pull-ups of 0.065 um2 gate area each, and 8 um2 of comparator input gate
on each of the threshold pins vthp and vthn. The gate current of the threshold
pins is read at 1.2 V, the larger of the NMOS and PMOS values, as an upper
bound. The paths are listed below in nA at 27 C, each with its count of
parallel paths in parentheses where it has more than one.

.. list-table::
   :header-rows: 1

   * - Path
     - ff (nA)
     - tt (nA)
   * - x2 OTA, folding source and cascode to the clamped output (2)
     - 1.89
     - 0.49
   * - x2 OTA, folding source, input and tail (2)
     - 1.89
     - 0.49
   * - x2 boosters, tail device (2)
     - 0.02
     - 0.00
   * - hold OTA, folding source and cascode to the clamped output (2)
     - 1.89
     - 0.49
   * - hold OTA, folding source, input and tail (2)
     - 1.89
     - 0.49
   * - hold boosters, tail device (2)
     - 0.02
     - 0.00
   * - bias loop and reference branches, PMOS off
     - 0.11
     - 0.03
   * - start-up pull-up chain, cut by its pd switch
     - 0.05
     - 0.01
   * - vcm, 12 open switches
     - 4.79
     - 0.68
   * - vrefp, 2 open switches
     - 1.36
     - 0.20
   * - vrefm, 2 open switches
     - 0.80
     - 0.11
   * - gate current, 24 NMOS pd devices
     - 2.28
     - 0.62
   * - gate current, 16 PMOS pd devices
     - 0.22
     - 0.08
   * - vthp, comparator input gates (8 um2, read at 1.2 V)
     - 11.68
     - 3.18
   * - vthn, comparator input gates (8 um2, read at 1.2 V)
     - 11.68
     - 3.18
   * - total
     - 40.58
     - 10.04

The sum at ff is 40.58 nA and is met, 9.42 nA below the limit. The two
threshold pins take 23.36 nA of it as upper bounds, and the open switches from
the pins and the gate current of the pd devices take more than half of the
rest.


4. Second simulation
====================

4.1 Plain deck
--------------

``python3 -m furl.sizing.plain`` builds the OTA at transistor level from the
sizes file and runs it in ngspice at tt and 27 C, in about 3 s. The deck has
the same sizes and finger counts with real boosters, the tracking replica of
the x2 level on a resistor of the replica rppd's value, and the booster
reference from its own resistor. The tail current, the reference currents and
the current of the hold replica are ideal sources, and each folding source and
booster tail sits on a diode of its own size. The CMFB is an ideal loop on the
sink gates. Its gain is 100 for the operating point. In the transient the sink
gate keeps its operating-point level and follows the output common mode with a
gain of 0.5. A gain of 100 rings against the folding node pole in the
transient, so the loop is run there as the switched-capacitor loop behaves.

The gain deck holds the outputs at -R/2, 0 and +R/2 with a DC loop through
large inductors and reads the differential gain at 10 Hz. The settling deck
is the x2 network in its amplify phase, with the feedback capacitor, the
two sampling capacitors, C3 and 70 fF of wiring on each summing node and
1.38 pF on each output. A bottom-plate step of the sampling capacitors gives a
0.36 V differential output step, and the settling time is the last time after
the step at which the output lies outside 0.1 % of the step around its final
value. The command also prints the sizing code's tt figures and exits non-zero
when the smallest gain differs by more than 3 dB or the settling time by more
than 20 %.

4.2 Comparison
--------------

The plain deck and the tt figures of the sizing code are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizing code
     - Plain deck
     - Difference
   * - Gain at -R/2
     - 77.4 dB
     - 78.32 dB
     - 0.9 dB
   * - Gain at 0
     - 77.6 dB
     - 78.86 dB
     - 1.2 dB
   * - Gain at +R/2
     - 77.4 dB
     - 78.32 dB
     - 0.9 dB
   * - Smallest gain
     - 77.42 dB
     - 78.32 dB
     - 0.90 dB
   * - Settling of 0.36 V to 0.1 %
     - 239.0 ns
     - 230.5 ns
     - estimate 3.7 % longer

tests/test_sizing.py holds the smallest gain within 3 dB and the settling time
within 20 % of the sizing code's tt figures. The comparison covers tt only and
the x2 level only.

4.3 Switch noise against the architecture
-----------------------------------------

The kT/C figure of section 3.10 at tt is 0.482 mV, whereas section 4.2 of the
architecture gives 0.51 mV at 27 C for the same C = 250 fF. The sizing code
takes the two sums of equation 5.68 with C_SH = C and divides their root by
2^(B-1) with B = 9, as written in section 3.10. The architecture's value was
not reproduced. The comparison of the kT/C estimate with a trnoise run
(section 7.5 of the architecture) is not made yet.


5. Open items
=============

The following items are not done yet:

- the schematics, netlists and layouts of furl_ota and furl_bias, and the
  ota_ac, ota_settle and ota_wake benches of the next step, with the phase
  margin of at least 60 degrees that the loop-gain bench must show.
- transistor-level runs of the booster margin and doublet, of the wake-up of
  every bias line and of the start-up from the zero state. The figures of
  sections 3.6, 3.8 and 3.12 are estimates from the tables and from operating
  points.
- the running current of the start-up injector at ff_hot (section 3.8), which
  is missed and stays open.
- the transistor-level gain of the faulted OTA, which belongs to the next step.
  The figures of section 3.4 are an equation estimate.
- the booster margin, saturation margins and settling of the sample-and-hold
  OTA, which the sizing code does not print, and its gm against the 27 uS of
  section 4.3 of the architecture.
- the circuit of the wake buffers, with their output capacitance, their offset
  at release (section 3.12) and the wake-up of the booster tail line and of the
  booster reference node, which the line table does not hold.
- whether the active_current row counts the wake buffer current (section 3.9),
  which depends on how the stage_power bench averages.
- the leakage counts of the switches from the pins, the pd devices and the
  threshold pins (section 3.13), which are estimates from the plan until the
  stage exists.
- the booster gain of the model-risk figure (section 3.3), which is an
  approximation.
- the devices read at the table edge (section 3.2), whose figures beyond a Vds
  of 0.6 V are those at 0.6 V.
- the comparison of the switch noise with trnoise (section 4.3).
