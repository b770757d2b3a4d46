=================
FURL OTA and bias
=================

furl_ota is the boosted folded-cascode amplifier of the x2 stage, furl_ota_hold
is the same circuit for the sample-and-hold, and furl_bias is their constant-gm
bias generator with start-up. Their devices are sized at tt by the sizing code
in furl/sizing from the gm/ID tables (gm/ID tables, section 1) and from ngspice
runs of the bias loop, and the same code prints the gain, current, noise,
settling, wake-up and leakage figures of the sized circuits at every corner.
``python3 -m furl.sizing`` prints them and writes the sizes file,
furl/sizing/sizes.json, in about 30 s. ``python3 -m furl.schematic`` draws the
three xschem schematics from that file, and the ota_ac and ota_settle benches
run on them at every corner (section 5). None of the three cells is laid out
yet. The figures of sections 2 to 4 are estimates from the sizing code on the
commit that carries this file, not results of sign-off. The folding node level,
the second OTA cell, the wake drive and the start-up follow the review of the
sizing change (FURL design review, section 4).


1. Design
=========

1.1 Amplifier
-------------

furl_ota is a fully differential folded cascode. The NMOS input pair is the
furl_diffpair cell (FURL primitives, section 4), fed by an NMOS tail device.
Each side has a PMOS folding source that carries the whole tail current, so the
folding node keeps its current when the pair is steered fully to one side. A
PMOS cascode carries the remaining half of that current down to the output, and
an NMOS cascode over an NMOS sink carries it on to VSS. The folding sources and
both cascodes have L = 1 um, and the cascodes run in weak inversion at a gm/ID
of 22 1/V.

The PMOS cascodes are not boosted. Their gates come from a tracking replica in
furl_bias. A copy of the loop current flows from VDD through an rppd resistor,
and a diode made of PMOS cascode fingers, run at the cascode's current density,
hangs from the lower end of that resistor. The cascodes therefore hold the
folding nodes at the level of that node, 1.02 V at tt. The drop across the
resistor is the loop's own rppd drop times a resistor ratio, so it follows the
loop over the corners, as the saturation voltage of the folding source does in
weak inversion. Section 4.5 of the architecture gives the reason for leaving
the PMOS side unboosted.

Each NMOS cascode gate is driven by its own gain booster. The booster's PMOS
input pair compares the sink drain with the booster reference vbr, its NMOS
mirror load turns the difference into one output, and that output drives the
cascode gate. The booster holds the sink drain at vbr and multiplies the output
resistance of the lower side by its gain. vbr is a loop copy through an rppd to
VSS, set at tt to the sink's saturation voltage plus 60 mV (192 mV). It is a
resistor ratio times the loop's rppd drop, so it rises with temperature, as the
saturation voltage of a sink in weak inversion does.

The common-mode loop is the switched-capacitor circuit of figure 5.23 of the
dissertation "Systematic design of analog low-power circuits in CMOS using a
capacitive sensor readout", in the full-reset form of section 5.2 of the
architecture. A sense capacitor of 100 fF runs from each output to the sense
node, and the level-shift capacitor runs from the sense node to the sink gates.
Its value equals the gate capacitance of both sinks at tt (1.27 pF in furl_ota,
0.21 pF in furl_ota_hold). While rst is high, small transmission gates tie the
sense node to vcm and the sink gates to the sink reset line nbs of furl_bias.
The stage holds the outputs at vcm in the same phase, so every reset restores
the whole charge. When rst falls, an output common mode above vcm moves the sink
gates up through the capacitive divider, by about an eighth of the step. The
sink reset line is a replica of the OTA's own folding node (section 1.3), so the
sinks start each active phase close to the current that the folding nodes leave
them.

In power-down (pd high), furl_bias pulls every PMOS bias line to VDD and every
NMOS bias line to VSS through short devices. Inside the OTA, short NMOS devices
clamp both outputs to VSS and pull the sink gates and both NMOS cascode gates to
VSS. The tail and the boosters are off because their lines are, as section 5.2
of the architecture describes. rst must be low in power-down.

1.2 Two cells
-------------

The sample-and-hold OTA is a cell of its own, furl_ota_hold, with the circuit of
furl_ota. It is sized at its own currents for the same gm/ID of every role, so
both cells run at the same current densities (FURL design review, section 4,
E3). Its input pair has four fingers of 0.5 / 0.5 um per half, against the
5 / 0.5 um units of furl_diffpair in furl_ota, and it is drawn from two kit
devices. The boosters are the same in both cells and share the booster tail
line and vbr. Each cell has its own tail, folding-source, sink reset and PMOS
cascode lines. The currents of the two cells at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Level
     - Cell
     - Tail
     - Each folding source
     - Each input device and cascode
     - Each booster tail
     - Replica current
   * - x2 stage
     - furl_ota
     - 15.5 uA
     - 15.5 uA
     - 7.75 uA
     - 0.48 uA
     - 0.48 uA
   * - Sample-and-hold
     - furl_ota_hold
     - 2.58 uA
     - 2.58 uA
     - 1.29 uA
     - 0.48 uA
     - 0.16 uA

The sample-and-hold currents are 16 line currents of section 1.3 and its sinks
8, so they lie 3 % above the 2.5 uA of the plan.

1.3 Bias generator
------------------

furl_bias is a constant-gm loop, a PMOS mirror over two NMOS devices of ratio
K = 4 with an rppd resistor in the source of the wide one. The loop runs at
0.484 uA in each branch, a 32nd of the x2 tail. The loop devices run in
moderate inversion, where the weak-inversion expression I = n UT ln(K) / R
gives about two thirds of the current, so the sizing code chooses the rppd by
simulating the loop at tt (126.1 kOhm) and takes each corner's bias current and
rppd drop from the same simulation.

Every current that a bias line sets is built from one unit, a line current of a
third of the loop current (0.161 uA) in one finger. Each biased role of the OTA
(tail, folding sources, sinks and booster tails) is as many fingers of one width
as it carries line currents, and its line's diode is one of those fingers. A
diode narrower than the device it biases would not carry the same current
density at the same gate voltage: the kit's narrow-width effects move it by up
to 40 %, by a different amount at each corner, and a stack of fingers in series
differs from one finger by its length. The tails were widened to 0.3 um fingers
for this. Each line is fed by one finger of the loop's devices, which have
three fingers each. The NMOS finger that feeds a PMOS line is a copy of the
wide loop device, four of its fingers on an rppd three times the loop's, so
that its drain sits near the loop's PMOS gate line as the wide device's drain
does, and the PMOS and NMOS lines carry the same current.

The lines of furl_bias are listed below. Every line except the sink reset lines
has a loop finger and one diode finger.

.. list-table::
   :header-rows: 1

   * - Line
     - Sets
     - Diode
     - Fingers of the biased role
   * - nbt_x2, nbt_hold
     - tail gates
     - NMOS 0.3 / 2 um
     - 96 and 16
   * - pbf_x2, pbf_hold
     - folding source gates
     - PMOS 0.445 / 1 um and 0.43 / 1 um
     - 96 and 16
   * - pbb
     - booster tail gates of both cells
     - PMOS 0.4 / 2 um
     - 3 for each booster
   * - pbc_x2, pbc_hold
     - PMOS cascode gates, tracking replica
     - PMOS cascode fingers under one rppd of 278.7 kOhm
     - 16 and 8
   * - nbs_x2, nbs_hold
     - sink reset level of the common-mode loop
     - sink finger fed by a folding-node replica
     - 48 and 8
   * - vbr
     - booster reference of both cells
     - rppd of 396.3 kOhm to VSS
     - none

The sink reset lines need more than a diode. The sinks carry what the folding
sources leave after the input pair, so a diode at the sink density alone would
be off by the errors of the folding-source and tail lines, and by the low Vds
at which the folding sources run. Each sink reset line is therefore a replica
of its OTA's folding node: two folding-source fingers on the pbf line feed a
node held at the folding-node level by a PMOS cascode slice on the pbc line, a
tail finger on the nbt line takes one line current from it under an input-pair
slice whose gate is on the pbc line, and the remaining line current flows into
a sink finger connected as a diode. The input-pair slice keeps the tail
finger's drain near the OTA's tail node, because at the folding-node level the
narrow tail finger carried 25 % more than its diode.

1.4 Start-up
------------

A chain of 16 long PMOS devices in series, with their gates on VSS, runs from
VDD towards a sense node. A PMOS pd switch of 0.15 / 0.13 um joins the chain to
the sense node and opens in power-down, and an NMOS of the same size with its
gate on pd clears the sense node to VSS. The chain therefore stays charged in
power-down, and the sense node does not float (FURL design review, section 4,
E4). A sense NMOS, a copy of the loop's narrow NMOS on the same gate line, pulls
the sense node down once the loop runs. The sense node drives the injector, two
0.15 / 2 um NMOS devices in series, which pulls the loop's PMOS gate line down
from the zero state until the loop conducts. pd holds the loop in its zero
state. The chain draws a static current while the loop runs, which is counted
in the supply current.

1.5 Wake drive
--------------

Each bias line of the OTAs is pulled to a rail in power-down and must reach its
level within 250 ns of pd release at the slowest corners (section 4.8 of the
architecture). A line current of 0.161 uA cannot charge these lines in that
time. While the wake input of furl_bias is high, every line therefore runs as a
number of parallel copies of its loop finger and diode finger, which head for
the line's own level with more current. When wake falls, the copies turn off
and the line's own diode holds it. The copies of each PMOS cascode replica hang
from an rppd of their own. The sink reset lines are woken by copies of a plain
sink diode, which reach the replica's level within a few millivolts, and the
replica sets the exact level once the copies are off.

The wake pulse is a one-shot of 250 ns after pd release. It comes from the
stage's sequencer, which already times the phases from the clock, so furl_bias
has no timer of its own. Inside furl_bias, a NOR gate passes wake to the copies
only while the start-up sense node is low, so the copies start only after the
loop has started. The copy count of each line is the fewest,
up to 400, that settle the line within 150 ns at tt, and the sizes file lists
them. The NMOS cascode gates have no copies, because their boosters slew them.

1.6 Departures from the architecture
------------------------------------

The sized circuit differs from the first numbers of the architecture as listed
below.

.. list-table::
   :header-rows: 1

   * - Item
     - Architecture
     - Sizing code and schematics
   * - Folding node at tt
     - about 0.97 V (sections 4.5 and 5.2)
     - 1.02 V
   * - Folding sources
     - 80 / 4 um (section 4.5)
     - 42.72 / 1 um in 96 fingers in furl_ota
   * - PMOS cascodes
     - 20 / 2 um and 40 / 4 um in the probes (section 4.5)
     - 59.12 / 1 um in 16 fingers in furl_ota
   * - NMOS cascodes
     - 10 / 2 um and 8 / 2 um (sections 4.5 and 4.7)
     - 15.8 / 1 um in furl_ota
   * - Sinks
     - 20 / 4 um (section 4.5)
     - 28.8 / 4 um in 48 fingers in furl_ota
   * - Tail
     - not given
     - 28.8 / 2 um in 96 fingers of 0.3 um in furl_ota
   * - Sample-and-hold OTA
     - the same cell as the x2 stage
     - furl_ota_hold, a cell of its own at the current densities of furl_ota
   * - Bias loop
     - about 2 uA with R of about 23 kOhm (section 5.3)
     - 0.484 uA with R = 126.1 kOhm, chosen by simulation
   * - Sense capacitors of the common-mode loop
     - in the load, no value (section 4.3)
     - 100 fF on each output
   * - Bias generator and reference branches in the budget
     - 3 uA at tt with the wake-up drive (section 4.4)
     - loop, lines and replicas at tt as in section 3.9, and wake copies
       outside it, counted in the mean over a conversion
   * - Line fed by a reference branch
     - 0.3 uA (section 4.8)
     - 0.161 uA, run as 1 to 42 copies during wake-up
   * - Wake one-shot
     - in the bias generator (section 4.8)
     - a wake input from the stage's sequencer

The folding node is set by a 0.18 V drop on the replica rppd at tt. A PTAT
folding node and a PTAT sink level left each cascode only about 0.16 V at R
and 85 C in an earlier sizing, so the PMOS devices moved to L = 1 um, the
cascodes into weak inversion and the booster reference onto the sink's
saturation voltage. The gain at R is held to 63 dB and the booster margin to
50 mV for the same reason (FURL design review, section 4, E2). The sizing code
also checks that the swing of 0.4 to 0.8 V leaves at least 0.1 V to every device
of the output stacks, with the sink drain taken at 0.2 V. The gm/ID tables were
made on 10 um devices, and the fingers of the biased roles are 0.3 to 0.6 um
wide, so the narrow-width effects of those roles are in the schematic benches
of section 5 and not in the estimates of sections 2 to 4. The other sizes follow
from the role table of the sizing code, which gives the L, gm/ID and Vds of each
role at tt without a recorded reason.

The PMOS cascode line of furl_ota holds about 0.9 pF at tt with its copies,
against about 2 x 310 fF in section 4.8 of the architecture, and the NMOS
cascode gate holds 76 fF against about 120 fF there. The wake copies replace
the wake drive that the architecture keeps within the 3 uA of the bias budget.
Their charge is counted in the mean supply current over a conversion, and the
57 uA rule of section 4.4 of the architecture is applied to that mean (section
3.9).


2. Device sizes
===============

2.1 Amplifiers
--------------

Each OTA device is sized at tt for the gm/ID of its role at the currents of its
cell. Its width is split into the fewest fingers of at most 10 um, and the
finger width is rounded up to 50 nm and kept at or above the kit's minimum of
0.15 um. The input pair of furl_ota is rounded up to a multiple of 20 um per
half and drawn in units of 5 / 0.5 um, which are the units of the furl_diffpair
cell (FURL primitives, section 4). Because of that rounding, it runs at a
higher gm/ID than its target. The input pair of furl_ota_hold has four fingers
per half, each rounded up to 50 nm, and runs close to its target. The replica
diode is the PMOS cascode scaled to 0.5 uA at the cascode's current density and
then split in the same way. The sink replica of the booster reference is the
sink scaled in the same way to 0.5 uA at the sink's current density. The sizes
of furl_ota from ``python3 -m furl.sizing`` and the sizes file are listed
below, with the current of one device.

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
     - Current (uA)
   * - input
     - input pair, each half
     - sg13_lv_nmos
     - 20
     - 0.5
     - 4
     - 5
     - 24
     - 7.75
   * - tail
     - tail device
     - sg13_lv_nmos
     - 8.9
     - 2
     - 1
     - 8.9
     - 12
     - 15.5
   * - fold
     - folding source, each side
     - sg13_lv_pmos
     - 42.5
     - 1
     - 5
     - 8.5
     - 16
     - 15.5
   * - pcascode
     - PMOS cascode, each side
     - sg13_lv_pmos
     - 59.1
     - 1
     - 6
     - 9.85
     - 22
     - 7.75
   * - ncascode
     - NMOS cascode, each side
     - sg13_lv_nmos
     - 15.8
     - 1
     - 2
     - 7.9
     - 22
     - 7.75
   * - sink
     - sink, each side
     - sg13_lv_nmos
     - 28.65
     - 4
     - 3
     - 9.55
     - 18
     - 7.75
   * - booster_input
     - booster input pair, each half
     - sg13_lv_pmos
     - 0.7
     - 1
     - 1
     - 0.7
     - 16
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
   * - booster_tail
     - booster tail
     - sg13_lv_pmos
     - 1.2
     - 2
     - 1
     - 1.2
     - 12
     - 0.5
   * - replica
     - tracking replica diode
     - sg13_lv_pmos
     - 3.85
     - 1
     - 1
     - 3.85
     - as pcascode
     - 0.5
   * - sink_replica
     - sink replica of the booster reference
     - sg13_lv_nmos
     - 1.85
     - 4
     - 1
     - 1.85
     - as sink
     - 0.5

The sizes of furl_ota_hold are listed below. Its roles, models and gm/ID
targets are those of furl_ota.

.. list-table::
   :header-rows: 1

   * - Role
     - W (um)
     - L (um)
     - Fingers
     - Finger W (um)
     - Current (uA)
   * - input
     - 2
     - 0.5
     - 4
     - 0.5
     - 1.25
   * - tail
     - 1.45
     - 2
     - 1
     - 1.45
     - 2.5
   * - fold
     - 6.85
     - 1
     - 1
     - 6.85
     - 2.5
   * - pcascode
     - 9.5
     - 1
     - 1
     - 9.5
     - 1.25
   * - ncascode
     - 2.55
     - 1
     - 1
     - 2.55
     - 1.25
   * - sink
     - 4.65
     - 4
     - 1
     - 4.65
     - 1.25
   * - booster_input
     - 0.7
     - 1
     - 1
     - 0.7
     - 0.25
   * - booster_load
     - 0.15
     - 2
     - 1
     - 0.15
     - 0.25
   * - booster_tail
     - 1.2
     - 2
     - 1
     - 1.2
     - 0.5
   * - replica
     - 3.8
     - 1
     - 1
     - 3.8
     - 0.5

The sizes file holds each cell under its level (x2 and hold) with its tail
current. It gives the total width as w and the finger count as ng, which is how
the kit's sg13_lv_nmos and sg13_lv_pmos take them.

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
     - 89 nA (section 3.8)
   * - Start-up pd switch
     - sg13_lv_pmos
     - 0.15 / 0.13
     - 1, between the chain and the sense node
     - the chain current
   * - Start-up clear device
     - sg13_lv_nmos
     - 0.15 / 0.13
     - 1, from the sense node to VSS
     - off while the stage runs
   * - Start-up sense
     - sg13_lv_nmos
     - 2 / 2
     - 1
     - the chain current
   * - Start-up injector
     - sg13_lv_nmos
     - 0.15 / 2
     - 2 in series
     - off while the loop runs

The rppd resistors are listed below. Their width is 0.5 um, and their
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
   * - Tracking replicas, both cells
     - 346.15
     - 180 kOhm
     - 1.0 uA
     - 0.18 V
   * - Wake copies of the x2 replica
     - 76.92
     - 40 kOhm
     - 4.5 uA in the one-shot
     - 0.18 V
   * - Wake copies of the hold replica
     - 692.31
     - 360 kOhm
     - 0.5 uA in the one-shot
     - 0.18 V
   * - Booster reference
     - 230.77
     - 120 kOhm
     - 0.5 uA
     - 60 mV

Each wake rppd is the replica branch's resistance divided by the copies beyond
the replica diode itself (9 in furl_ota and 1 in furl_ota_hold), so the copies
see the replica's 0.18 V drop and head for the same cascode gate level.

The copy counts of section 1.5 are also written to the sizes file. It holds no
devices of the one-shot or of the switches that connect the copies.


3. Figures per corner
=====================

3.1 Corners and limits
----------------------

The sizing code reads the gm/ID tables of seven corners. The five locked
corners take their rppd and cap_cmim sections from the limits file, and sf and
fs run with typ passives. The corners are listed below with the loop current
against tt, which is the x2 OTA column of section 3.9 over its tt value. Every
bias current of the OTAs and every wake copy follows that factor.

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
model-risk gain, the faulted-cascode estimate, the gain of furl_ota_hold, the
line times outside ss_cold and ss_hot and the leakage at tt are printed without
a limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
   * - Smallest x2 gain over -R/2, 0 and +R/2
     - at least 66 dB
     - architecture, section 4.5
   * - x2 gain at -R and +R
     - at least 63 dB
     - FURL design review, section 4 (E2)
   * - Booster margin
     - at least 50 mV
     - FURL design review, section 4 (E2)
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
   * - Static supply current, and its mean over a conversion
     - at most 60 uA
     - architecture, section 4.4
   * - Mean supply current at ff_hot for two amplifiers
     - at most 57 uA
     - architecture, section 4.4, applied to the mean by the FURL design
       review, section 4 (E1)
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

The printout judges every figure as met. The bias line times rest on a model of
the wake copies, not on a circuit (section 3.12).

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
furl_ota at differential outputs of -R to +R is listed below in dB.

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
     - 70.3
     - 70.9
     - 71.0
     - 70.9
     - 70.3
     - 70.9
     - met
   * - ss_cold
     - 72.5
     - 73.3
     - 73.4
     - 73.3
     - 72.5
     - 73.3
     - met
   * - ss_hot
     - 68.8
     - 69.7
     - 69.9
     - 69.7
     - 68.8
     - 69.7
     - met
   * - ff_cold
     - 71.7
     - 72.5
     - 72.5
     - 72.5
     - 71.7
     - 72.5
     - met
   * - ff_hot
     - 67.7
     - 68.7
     - 68.9
     - 68.7
     - 67.7
     - 68.7
     - met
   * - sf
     - 70.3
     - 70.9
     - 71.0
     - 70.9
     - 70.3
     - 70.9
     - met
   * - fs
     - 70.4
     - 71.0
     - 71.1
     - 71.0
     - 70.4
     - 71.0
     - met

The weakest corner is ff_hot, with 68.7 dB over -R/2 to +R/2 and 67.7 dB at
plus and minus R. The unboosted upper side has the lower of the two output
resistances at every corner and output level, so it limits the gain.

The tables hold Vds from 0.15 to 0.6 V. A device that sees more than 0.6 V is
read at 0.6 V, and one that sees less than 0.15 V is read at 0.15 V, in every
figure of furl_ota. The printout lists each such read at outputs of 0.4, 0.6
and 0.8 V. The reads are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Device
     - Vds (V)
     - Read at (V)
   * - tt
     - input
     - 0.641
     - 0.6
   * - tt
     - pcascode
     - 0.620
     - 0.6
   * - tt
     - ncascode
     - 0.608
     - 0.6
   * - ss_cold
     - input
     - 0.773
     - 0.6
   * - ss_cold
     - fold
     - 0.140
     - 0.15
   * - ss_cold
     - pcascode
     - 0.660
     - 0.6
   * - ss_cold
     - sink
     - 0.147
     - 0.15
   * - ss_cold
     - ncascode
     - 0.653
     - 0.6
   * - ss_hot
     - input
     - 0.609
     - 0.6
   * - ff_cold
     - input
     - 0.685
     - 0.6
   * - ff_cold
     - fold
     - 0.140
     - 0.15
   * - ff_cold
     - pcascode
     - 0.660
     - 0.6
   * - ff_cold
     - ncascode
     - 0.650
     - 0.6
   * - sf
     - input
     - 0.666
     - 0.6
   * - sf
     - pcascode
     - 0.620
     - 0.6
   * - sf
     - ncascode
     - 0.608
     - 0.6
   * - fs
     - input
     - 0.619
     - 0.6
   * - fs
     - pcascode
     - 0.620
     - 0.6
   * - fs
     - ncascode
     - 0.608
     - 0.6

The input pair lies beyond the table at every corner except ff_hot. The PMOS
cascode at the 0.4 V output and the NMOS cascode at the 0.8 V output lie beyond
it at every corner except ss_hot and ff_hot. At the cold corners the folding
node is highest, and the folding source sees 0.140 V, below the first table
point. At ss_cold the sink drain is lowest, and the sink sees 0.147 V. The gds
of those devices at their actual Vds is not known from the tables.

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
     - 49.7
     - 49.7
     - 49.6
     - 49.7
     - 49.7
     - 49.6
   * - ss_cold
     - 52.5
     - 52.7
     - 52.7
     - 52.7
     - 52.5
     - 52.7
   * - ss_hot
     - 47.4
     - 47.5
     - 47.4
     - 47.5
     - 47.4
     - 47.4
   * - ff_cold
     - 53.0
     - 53.2
     - 53.2
     - 53.2
     - 53.0
     - 53.2
   * - ff_hot
     - 47.7
     - 47.9
     - 47.9
     - 47.9
     - 47.7
     - 47.9
   * - sf
     - 49.6
     - 49.6
     - 49.5
     - 49.6
     - 49.6
     - 49.5
   * - fs
     - 49.9
     - 49.9
     - 49.9
     - 49.9
     - 49.9
     - 49.9

The weakest corner is ss_hot, with 47.4 dB. The shorter folding sources lower
this figure (FURL design review, section 4, e2). It lies below the 60 dB of the
ota_dc_gain row at every corner and below the 58 dB that section 4.5 of the
architecture estimated. With derated PMOS figures the unboosted upper side
falls far below the boosted lower side. Section 4.5 of the architecture adds a
booster for the PMOS cascodes if the current budget at ff_hot leaves room for
it. About 0.5 uA remains below the 57 uA of the mean at ff_hot (section 3.9).

3.4 Faulted cascodes
--------------------

The planted fault ota_cascode_l_min sets the L of every cascode to 0.13 um. The
figures below are an estimate, not a simulation. They repeat the calculation of
section 3.2 with both cascodes at 0.13 um and unchanged widths. The estimate
does not check that the booster output stays in saturation, although the short
NMOS cascode needs a higher gate voltage. Section 4.5 of the architecture asks
for a transistor-level run of the faulted OTA. The plain deck of section 4 runs
it at tt and gives 53.45 dB as the smallest gain over -R/2 to +R/2, against
52.0 dB from the estimate, so the fault fails the 60 dB row there. The run on
the schematic at every corner belongs to the next step. The estimate is listed
below in dB.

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
     - 51.6
     - 52.0
     - 52.1
     - 52.0
     - 51.6
     - 52.0
   * - ss_cold
     - 53.1
     - 53.2
     - 53.3
     - 53.2
     - 53.1
     - 53.2
   * - ss_hot
     - 50.7
     - 51.4
     - 51.5
     - 51.4
     - 50.7
     - 51.4
   * - ff_cold
     - 52.7
     - 52.9
     - 53.0
     - 52.9
     - 52.7
     - 52.9
   * - ff_hot
     - 49.8
     - 50.8
     - 51.0
     - 50.8
     - 49.8
     - 50.8
   * - sf
     - 51.6
     - 52.0
     - 52.1
     - 52.0
     - 51.6
     - 52.0
   * - fs
     - 51.8
     - 52.1
     - 52.2
     - 52.1
     - 51.8
     - 52.1

The estimate ranges from 50.8 dB at ff_hot to 53.2 dB at ss_cold over -R/2 to
+R/2, against 51.0 to 55.9 dB from the probe of section 4.5 of the
architecture.

3.5 Sample-and-hold OTA
-----------------------

furl_ota_hold is evaluated by the calculation of section 3.2 at its own sizes
and a tail of 2.5 uA. Only its gain is printed, without a limit. The smallest
gain over -R/2, 0 and +R/2 is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest gain (dB)
   * - tt
     - 70.3
   * - ss_cold
     - 72.7
   * - ss_hot
     - 69.1
   * - ff_cold
     - 71.9
   * - ff_hot
     - 68.3
   * - sf
     - 70.3
   * - fs
     - 70.4

The weakest corner is ff_hot, with 68.3 dB.

3.6 Boosters
------------

The boosters of furl_ota are evaluated with the output at 0.4 V. The margin is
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
     - 0.455
     - 103
     - 28.3
     - 8.1
     - 4.6
     - 72
     - met
   * - ss_cold
     - 0.479
     - 120
     - 30.1
     - 8.2
     - 4.3
     - 71
     - met
   * - ss_hot
     - 0.506
     - 82
     - 27.6
     - 7.3
     - 4.1
     - 68
     - met
   * - ff_cold
     - 0.403
     - 119
     - 28.0
     - 8.7
     - 5.2
     - 76
     - met
   * - ff_hot
     - 0.437
     - 78
     - 25.8
     - 7.9
     - 5.0
     - 75
     - met
   * - sf
     - 0.477
     - 60
     - 25.1
     - 8.1
     - 4.6
     - 72
     - met
   * - fs
     - 0.433
     - 145
     - 30.2
     - 8.0
     - 4.6
     - 72
     - met

The smallest margin is 60 mV at sf, 10 mV above the limit. The unity-gain
frequency lies between the loop bandwidth and the non-dominant pole at every
corner, about 1.6 to 1.9 times the loop bandwidth and 8.7 to 9.5 times below
the pole. The phase margin is not computed by the sizing code, and the boosters
of furl_ota_hold are not evaluated.

3.7 Saturation margins
----------------------

The margin is Vds minus the PSP saturation voltage vdss of each device of one
half of furl_ota, the smaller of the values at outputs of 0.4 and 0.8 V. The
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
     - 527
     - 213
     - 44
     - 103
     - 87
     - 60
     - 103
     - 278
     - 345
     - met
   * - ss_cold
     - 685
     - 162
     - 35
     - 170
     - 159
     - 46
     - 120
     - 347
     - 373
     - met
   * - ss_hot
     - 477
     - 177
     - 55
     - 49
     - 27
     - 72
     - 82
     - 293
     - 266
     - met
   * - ff_cold
     - 594
     - 246
     - 31
     - 168
     - 154
     - 47
     - 119
     - 267
     - 442
     - met
   * - ff_hot
     - 384
     - 253
     - 54
     - 42
     - 18
     - 73
     - 78
     - 215
     - 327
     - met
   * - sf
     - 553
     - 188
     - 44
     - 103
     - 87
     - 60
     - 60
     - 300
     - 367
     - met
   * - fs
     - 505
     - 237
     - 44
     - 103
     - 87
     - 60
     - 145
     - 257
     - 324
     - met

Every margin is 18 mV or more. The sinks keep 46 to 47 mV at the cold corners
and 72 to 73 mV at the hot corners, because the step of the booster reference
above their saturation voltage follows n UT. The folding sources keep 31 to
35 mV at the cold corners, where the folding node is highest. At the hot
corners the folding node falls and the sink drain rises, so the cascodes keep
18 to 49 mV there, the least being the NMOS cascode at ff_hot.

3.8 Start-up
------------

The start-up branch is simulated by ngspice operating points at each corner,
with the loop's gate lines held by sources at the levels that the tables give
for the loop devices at 0.5 uA. The deck holds the pull-up chain with its pd
switch on and the clear device off (pd at 0 V), the sense NMOS on the NMOS gate
line and the two injectors in series from the PMOS gate line. The zero state
has the NMOS gate line at 0 V and the PMOS gate line at VDD, and the injector
current is read there. The static pull-up current (nA), the sense node (mV) and
the injector current (pA) while running, and the injector current from the zero
state (uA), are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up (nA)
     - Sense (mV)
     - Running (pA)
     - Injected (uA)
     - Result
   * - tt
     - 89
     - 18.0
     - 37.1
     - 5.58
     - met
   * - ss_cold
     - 96
     - 25.3
     - 0.0
     - 5.81
     - met
   * - ss_hot
     - 64
     - 13.3
     - 38.4
     - 3.75
     - met
   * - ff_cold
     - 131
     - 28.6
     - 31.5
     - 8.53
     - met
   * - ff_hot
     - 90
     - 16.6
     - 3071.0
     - 4.67
     - met
   * - sf
     - 97
     - 21.2
     - 11.1
     - 5.08
     - met
   * - fs
     - 82
     - 15.3
     - 122.5
     - 6.07
     - met

Every corner is met. The largest running current of the injector is 3.07 nA at
ff_hot, against 6.66 nA, which is 1 % of the loop current of 0.666 uA there.
The injector delivers 3.75 to 8.53 uA from the zero state, at least seven times
the loop current at every corner. The time from pd release to a running loop is
not estimated, because the deck holds operating points only.

3.9 Supply current
------------------

The static supply current is the sum of the parts below, with every bias
current scaled by the loop current of the corner. furl_ota draws twice its
tail, because each of its two folding sources carries the tail current. The
bias part holds both loop branches, the seven reference branches, the two
replica currents, the booster reference and the static current of the start-up
chain from section 3.8. The logic part is the 0.5 uA of the comparators,
latches and clock drivers at 1 MHz from section 4.4 of the architecture, not
scaled. The figures are listed below in uA.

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

The mean supply current from pd release to the ninth residue adds the charge of
the wake copies (section 1.5) to the static current over the 9 us of a
conversion (FURL design review, section 4, E1). Only the copies beyond each
reference diode are counted, for their 250 ns one-shot. The figures are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static (uA)
     - Wake copies (pC)
     - Mean (uA)
     - Result
   * - tt
     - 42.14
     - 4.17
     - 42.60
     - met
   * - ss_cold
     - 30.26
     - 2.98
     - 30.59
     - met
   * - ss_hot
     - 44.97
     - 4.46
     - 45.46
     - met
   * - ff_cold
     - 36.89
     - 3.64
     - 37.29
     - met
   * - ff_hot
     - 55.90
     - 5.56
     - 56.52
     - met
   * - sf
     - 42.15
     - 4.17
     - 42.61
     - met
   * - fs
     - 42.13
     - 4.17
     - 42.60
     - met

ff_hot draws 56.52 uA over a conversion, within the 57 uA that keeps the
two-amplifier stage. If that mean exceeded 57 uA, the stage would move to the
combined sample-and-hold and x2 stage with one amplifier (figure 5.26 of the
dissertation), after a design review (section 4.4 of the architecture). The
active_current row sees the same mean only if the stage_power bench averages
the supply current over the same window.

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
beta gm / (4 C_L). furl_ota uses the beta and C_L of section 3.11, and
furl_ota_hold its own sizes with beta = 0.46 and C_L = 0.6 pF. The samples of
the loop add as the sample-and-hold once plus (4 S_hold + S_x2) / 4^k for k = 1
to 8. The figures are listed below, the total being the root sum of squares.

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
     - 0.445
     - 0.656
     - 0.420
     - met
   * - ss_cold
     - 0.405
     - 0.388
     - 0.561
     - 0.359
     - met
   * - ss_hot
     - 0.502
     - 0.482
     - 0.696
     - 0.445
     - met
   * - ff_cold
     - 0.448
     - 0.396
     - 0.598
     - 0.383
     - met
   * - ff_hot
     - 0.555
     - 0.493
     - 0.742
     - 0.475
     - met
   * - sf
     - 0.482
     - 0.441
     - 0.653
     - 0.418
     - met
   * - fs
     - 0.482
     - 0.445
     - 0.656
     - 0.420
     - met

Flicker noise, the CMFB and the comparators are not in this sum. The largest
total is 0.475 LSB at ff_hot, which the noise bench is to confirm (FURL design
review, section 4, e5).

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
     - 183
     - 39.1
     - 0.0
     - 270.3
     - 270.3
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
     - 220.3
     - 220.3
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

The slowest corner is ss_hot, with 270.3 ns. At ss_hot and ff_hot the linear
range covers the whole step, so the output does not slew.

3.12 Bias lines at wake-up
--------------------------

Each line's charging time is its capacitance times its swing over its drive,
plus ln(100) time constants C / gm to settle to 1 %. The capacitance is the
gates on the line plus the gates of its copies, and the sink reset lines add
the two CMFB sense capacitances. The swing runs from the power-down rail to the
line's level. The drive is the copy count times the reference branch or replica
current, and gm is the copy count times the gm of the reference diode. The
NMOS cascode gates are driven by the booster tail current and held by the gm of
the booster input instead. The lines at tt are listed below with their copy
counts.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Copies
     - Drive (uA)
     - Time (ns)
   * - tail x2
     - 131
     - 0.334
     - 5
     - 0.75
     - 125
   * - folding sources x2
     - 688
     - 0.427
     - 22
     - 3.30
     - 149
   * - sink reset x2
     - 1884
     - 0.244
     - 42
     - 6.30
     - 150
   * - PMOS cascodes x2
     - 919
     - 0.579
     - 10
     - 5.00
     - 145
   * - NMOS cascode gate x2
     - 76
     - 0.447
     - 1
     - 0.50
     - 154
   * - tail hold
     - 22
     - 0.334
     - 1
     - 0.15
     - 102
   * - folding sources hold
     - 112
     - 0.427
     - 4
     - 0.60
     - 134
   * - sink reset hold
     - 429
     - 0.244
     - 10
     - 1.50
     - 143
   * - PMOS cascodes hold
     - 156
     - 0.579
     - 2
     - 1.00
     - 123
   * - NMOS cascode gate hold
     - 12
     - 0.447
     - 1
     - 0.50
     - 25

The lines at ss_cold, one of the two slowest corners, are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Copies
     - Drive (uA)
     - Time (ns)
     - Result
   * - tail x2
     - 125
     - 0.376
     - 5
     - 0.54
     - 152
     - met
   * - folding sources x2
     - 666
     - 0.484
     - 22
     - 2.36
     - 199
     - met
   * - sink reset x2
     - 1766
     - 0.302
     - 42
     - 4.50
     - 192
     - met
   * - PMOS cascodes x2
     - 885
     - 0.602
     - 10
     - 3.57
     - 188
     - met
   * - NMOS cascode gate x2
     - 70
     - 0.472
     - 1
     - 0.36
     - 177
     - met
   * - tail hold
     - 21
     - 0.376
     - 1
     - 0.11
     - 125
     - met
   * - folding sources hold
     - 109
     - 0.484
     - 4
     - 0.43
     - 179
     - met
   * - sink reset hold
     - 407
     - 0.301
     - 10
     - 1.07
     - 186
     - met
   * - PMOS cascodes hold
     - 151
     - 0.602
     - 2
     - 0.71
     - 160
     - met
   * - NMOS cascode gate hold
     - 11
     - 0.472
     - 1
     - 0.36
     - 29
     - met

The lines at ss_hot are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - C (fF)
     - Swing (V)
     - Copies
     - Drive (uA)
     - Time (ns)
     - Result
   * - tail x2
     - 129
     - 0.363
     - 5
     - 0.80
     - 134
     - met
   * - folding sources x2
     - 659
     - 0.446
     - 22
     - 3.53
     - 146
     - met
   * - sink reset x2
     - 1863
     - 0.249
     - 42
     - 6.73
     - 156
     - met
   * - PMOS cascodes x2
     - 883
     - 0.630
     - 10
     - 5.34
     - 145
     - met
   * - NMOS cascode gate x2
     - 77
     - 0.497
     - 1
     - 0.53
     - 166
     - met
   * - tail hold
     - 21
     - 0.362
     - 1
     - 0.16
     - 110
     - met
   * - folding sources hold
     - 108
     - 0.446
     - 4
     - 0.64
     - 131
     - met
   * - sink reset hold
     - 425
     - 0.249
     - 10
     - 1.60
     - 149
     - met
   * - PMOS cascodes hold
     - 150
     - 0.630
     - 2
     - 1.07
     - 124
     - met
   * - NMOS cascode gate hold
     - 12
     - 0.496
     - 1
     - 0.53
     - 27
     - met

Every line at ss_cold and ss_hot is printed within 250 ns, the slowest being
the folding sources of furl_ota at ss_cold with 199 ns. The times at the other
corners are listed below in ns and are not judged.

.. list-table::
   :header-rows: 1

   * - Line
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - tail x2
     - 122
     - 112
     - 128
     - 122
   * - folding sources x2
     - 158
     - 116
     - 145
     - 153
   * - sink reset x2
     - 152
     - 127
     - 154
     - 146
   * - PMOS cascodes x2
     - 150
     - 116
     - 141
     - 148
   * - NMOS cascode gate x2
     - 150
     - 142
     - 157
     - 152
   * - tail hold
     - 100
     - 92
     - 105
     - 100
   * - folding sources hold
     - 142
     - 104
     - 131
     - 137
   * - sink reset hold
     - 145
     - 120
     - 147
     - 139
   * - PMOS cascodes hold
     - 128
     - 99
     - 120
     - 126
   * - NMOS cascode gate hold
     - 24
     - 23
     - 25
     - 25

The model leaves out the one-shot, the switches that connect the copies and the
charge that they leave on the line when they turn off. The booster tail lines
and the booster reference node are not in the table.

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
     - 1.01
     - 0.25
   * - x2 OTA, folding source, input and tail (2)
     - 1.01
     - 0.25
   * - x2 boosters, tail device (2)
     - 0.02
     - 0.00
   * - hold OTA, folding source and cascode to the clamped output (2)
     - 0.16
     - 0.04
   * - hold OTA, folding source, input and tail (2)
     - 0.16
     - 0.04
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
     - 35.35
     - 8.67

The sum at ff is 35.35 nA and is met, 14.65 nA below the limit. The two
threshold pins take 23.36 nA of it as upper bounds, and most of the rest is
the open switches from the pins and the gate current of the pd devices.


4. Second simulation
====================

4.1 Plain deck
--------------

``python3 -m furl.sizing.plain`` builds furl_ota at transistor level from the
sizes file and runs it in ngspice at tt and 27 C, in about 4 s. The deck has
the same sizes and finger counts with real boosters, and the tracking replica
of the x2 level on a resistor of the replica rppd's value. The booster
reference is an ideal source at the sink drain level that the sizing code gives
at tt (0.192 V, section 1.1). The tail current, the reference currents and the
current of the hold replica are ideal sources, and each folding source and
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
value. The command then runs the gain deck once more with every cascode at 0.13 um.
It also prints the sizing code's tt figures and exits non-zero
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
     - 70.9 dB
     - 72.41 dB
     - 1.5 dB
   * - Gain at 0
     - 71.0 dB
     - 72.95 dB
     - 2.0 dB
   * - Gain at +R/2
     - 70.9 dB
     - 72.41 dB
     - 1.5 dB
   * - Smallest gain
     - 70.92 dB
     - 72.41 dB
     - 1.49 dB
   * - Settling of 0.36 V to 0.1 %
     - 239.0 ns
     - 257.7 ns
     - deck 7.8 % longer
   * - Smallest gain, every cascode at 0.13 um
     - 52.0 dB (estimate, section 3.4)
     - 53.45 dB
     - 1.45 dB

tests/test_sizing.py holds the smallest gain within 3 dB and the settling time
within 20 % of the sizing code's tt figures, and the faulted gain of the deck
below 60 dB. The comparison covers tt only and
furl_ota only. The deck settles 7.8 % slower than the estimate at tt, and it is
not run at ss_hot, where the estimate leaves 59.7 ns to the limit.

4.3 Switch noise against the architecture
-----------------------------------------

The kT/C figure of section 3.10 at tt is 0.482 mV, whereas section 4.2 of the
architecture gives 0.51 mV at 27 C for the same C = 250 fF. The sizing code
takes the two sums of equation 5.68 with C_SH = C and divides their root by
2^(B-1) with B = 9, as written in section 3.10. The architecture's value was
not reproduced. The comparison of the kT/C estimate with a trnoise run
(section 7.5 of the architecture) is not made yet.


5. Schematics and benches
=========================

5.1 Schematics
--------------

``python3 -m furl.schematic`` (``make schematics``) reads the sizes file and
writes xschem/furl_ota, furl_ota_hold and furl_bias, each as a schematic and a
symbol. Every device is placed on a grid with a net label on each pin, as in the
drawn primitives, and every size comes from the sizes file. furl_ota places
furl_diffpair, whose devices must equal the sizes file's input pair, and kit
devices. ``python3 -m furl.netlist`` netlists the schematics into cells/, where
the definition of a placed project cell is left to that cell's own netlist, and
sign-off holds the committed netlists equal to fresh ones. ``python3 -m
furl.schematic --check`` fails when a committed schematic differs from what the
sizes file gives, and the tests run it.

The generator refuses a sizes file that is missing, that does not parse, or
that lacks an entry a schematic reads, and a device with no positive size, with
a model other than sg13_lv_nmos or sg13_lv_pmos, or an input pair other than
furl_diffpair's. Each refusal names the file and the entry, and
tests/test_schematic.py holds a case for each.

The ports of furl_ota and furl_ota_hold are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - inputs
   * - outp, outn
     - out
     - outputs, outp rising with inp
   * - vcm
     - inout
     - common-mode level, reset level of the sense node
   * - nbt, pbf, pbc, pbb
     - in
     - tail, folding-source, PMOS cascode and booster tail lines
   * - vbr
     - in
     - booster reference
   * - nbs
     - in
     - sink reset line
   * - rst
     - in
     - common-mode loop reset, high in the reset phase, low in power-down
   * - pd
     - in
     - power-down, high asserted
   * - vdd, vss
     - inout
     - supplies

The ports of furl_bias are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pd
     - in
     - power-down, high asserted
   * - wake
     - in
     - wake copies on, a one-shot of 250 ns after pd release from the sequencer
   * - nbt_x2, pbf_x2, pbc_x2, nbs_x2
     - out
     - lines of furl_ota
   * - nbt_hold, pbf_hold, pbc_hold, nbs_hold
     - out
     - lines of furl_ota_hold
   * - pbb, vbr
     - out
     - booster tail line and booster reference of both cells
   * - vdd, vss
     - inout
     - supplies

5.2 Loop gain
-------------

The ota_ac bench (benches/ota_ac.sp) places furl_ota, biased by furl_bias, in
the amplify-phase network of the x2 stage. On each side a 250 fF feedback
capacitor runs from the output to the summing node, 500 fF of sampling
capacitors and 250 fF of reference capacitor from the summing node to AC
ground, with 70 fF of top-plate wiring, and each output carries 1 pF, the
250 fF sample-and-hold capacitor and 80 fF of wiring. An inductor from each
output to its summing node closes the loop at DC only, with a source that sets
the differential output to -R/2, 0 or +R/2. A differential source in series with
the OTA inputs breaks the loop for AC. The open-loop gain is read at 1 Hz from
the OTA's own terminals, and the phase margin where the loop gain crosses 0 dB.
dc_gain_db and phase_margin_deg are the smallest over the three output levels.

A DC solution cannot hold the charge of the level-shift capacitor, so the
common-mode loop is held in its reset phase in this bench, and a DC-only loop
through the nbs port sets the sink gates so that the output common mode is
vcm. A differential signal moves neither the sense node nor the sink gates, so
the differential figures are those of the active phase. The step from the sink
reset line to the sink gates that this loop needs is printed as
cm_gate_shift_mv. furl_ota_hold runs beside furl_ota on the same bias, in the
hold-phase network of the sample-and-hold (250 fF of feedback, 250 fF to AC
ground, 0.6 pF at each output), and idd_ua is the supply current of furl_bias
and both OTAs.

The figures below come from ``signoff sim signoff/furl.toml ota_ac
--schematic`` on the commit that carries this file. The gains at -R/2 and +R/2
are equal, because the schematic is symmetric.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -R/2, +R/2 (dB)
     - Gain at 0 (dB)
     - Phase margin (deg)
     - Unity gain (MHz)
     - Sink gate step (mV)
     - Hold OTA gain (dB)
     - Hold OTA phase margin (deg)
     - Supply current (uA)
   * - tt
     - 73.50
     - 74.01
     - 90.1
     - 4.37
     - 2.25
     - 74.25
     - 89.3
     - 39.85
   * - ss_cold
     - 76.04
     - 76.44
     - 90.2
     - 3.69
     - 4.22
     - 76.27
     - 89.4
     - 25.99
   * - ss_hot
     - 71.68
     - 72.33
     - 90.3
     - 3.79
     - 0.71
     - 72.61
     - 89.5
     - 42.23
   * - ff_cold
     - 75.32
     - 75.75
     - 89.9
     - 5.14
     - 3.79
     - 75.81
     - 89.2
     - 35.60
   * - ff_hot
     - 70.39
     - 71.16
     - 90.2
     - 5.08
     - -0.93
     - 71.33
     - 89.3
     - 56.45

The smallest gain, 70.4 dB at ff_hot, meets the 60 dB of the ota_dc_gain row
on the schematic, and the smallest phase margin, 89.9 degrees at ff_cold, meets
the project's ota_phase_margin row of 60 degrees. The loop has one dominant
pole in the measured range, and the booster doublets lie beyond the loop's
unity gain.

5.3 Settling
------------

The ota_settle bench (benches/ota_settle.sp) places furl_ota and furl_bias in
the same network. Up to 100 ns the bench holds both outputs and both summing
nodes at vcm through switches, and rst is high. At 100 ns the switches open and
rst falls, so the common-mode loop runs on the charge that the reset left. At
110 ns the bottom plates of the sampling capacitors move by 0.9 R / 4 in
opposite senses on the two sides, which steps the differential output from 0 to
+0.9 R, and in a second run to -0.9 R. settle_ns is the time from the step until
the differential output stays within 0.1 % of the step of its value 1.2 us
after the step, the larger of the two steps. The figures below come from
``signoff sim signoff/furl.toml ota_settle --schematic`` on the commit that
carries this file. Both steps give the same figures, because the schematic is
symmetric.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Step (mV)
     - Step against 0.9 R (%)
     - Output common mode against vcm (mV)
   * - tt
     - 260.4
     - 359.59
     - -0.113
     - 20.0
   * - ss_cold
     - 315.5
     - 359.69
     - -0.086
     - 30.9
   * - ss_hot
     - 298.8
     - 359.52
     - -0.134
     - 6.6
   * - ff_cold
     - 223.6
     - 359.65
     - -0.097
     - 36.5
   * - ff_hot
     - 221.9
     - 359.45
     - -0.153
     - -2.2

Every corner meets the project's ota_settling row of 330 ns on the schematic.
ss_cold is the slowest, with 14.5 ns left. The output common mode settles 20 to
37 mV above vcm at tt and at the cold corners. That is the sink gate step of
section 5.2 divided by the common-mode loop's division of about eight, because
the sink reset line's replica runs its sink finger at its own gate voltage,
while the boosters hold the sinks' drains at vbr, which lies 79 mV below that
gate voltage at tt, 99 mV at ff_cold and 198 mV at ss_cold (operating points of
ota_ac).

The static error of the step is a second simulation of the gain. At tt the step
falls 0.113 % short, which with a feedback factor of 0.224 gives an open-loop
gain of 1 / (0.224 x 0.00113) = 3950, or 71.9 dB, against 73.5 to 74.0 dB from
ota_ac. The static error averages the gain over the output range of the step,
which reaches 0.9 R, where the gain is lower than at R/2.

5.4 Against the sizing code
---------------------------

``make compare`` (python3 -m furl.sizing.compare) reads the tt runs of the
sign-off and holds them to the sizing code's estimates within 3 dB of gain and
20 % of settling time, the limits of the plain deck's comparison (section 4),
and CI runs it after the sign-off. At tt the bench gives 73.50 dB against
70.92 dB, and 260.4 ns against 246.6 ns. The figures at every corner are listed
below, the estimates from sections 3.2 and 3.11.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, bench (dB)
     - Gain, sizing code (dB)
     - Difference (dB)
     - Settling, bench (ns)
     - Settling, sizing code (ns)
     - Difference
   * - tt
     - 73.50
     - 70.9
     - 2.6
     - 260.4
     - 246.6
     - +5.6 %
   * - ss_cold
     - 76.04
     - 73.8
     - 2.2
     - 315.5
     - 282.3
     - +11.8 %
   * - ss_hot
     - 71.68
     - 69.8
     - 1.9
     - 298.8
     - 283.6
     - +5.4 %
   * - ff_cold
     - 75.32
     - 72.1
     - 3.2
     - 223.6
     - 212.2
     - +5.4 %
   * - ff_hot
     - 70.39
     - 68.4
     - 2.0
     - 221.9
     - 218.4
     - +1.6 %

The bench's gain exceeds the estimate at every corner and by more than 3 dB at
ff_cold. The folding sources of the schematic carry less than the sizing code
assumes: in the operating point of ota_ac they carry 14.73 uA at tt and
13.11 uA at ff_cold against tails of 15.79 uA and 14.59 uA, because they run at
a Vds of about 0.17 V while their diode fingers run at about 0.43 V. The sinks
and cascodes therefore carry 6.84 uA at tt and 5.82 uA at ff_cold instead of
half the tail, and the lower current raises the output resistance of both
sides. The sizing code also reads its gm/ID tables, made on 10 um devices, for
fingers of 0.3 to 0.6 um.

5.5 Planted cascode fault
-------------------------

The planted fault sets the L of every cascode of both OTAs to 0.13 um. It is
tests/faults/ota_cascode_l_min.patch, a patch of the sizes file, and
``make ota-fault`` applies it to a copy of the tree, draws the schematics and
netlists again and runs ota_ac on them at every corner. The figures below come
from that run on the commit that carries this file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest gain, fault (dB)
     - Estimate of section 3.4 (dB)
     - Phase margin, fault (deg)
   * - tt
     - 54.14
     - 52.0
     - 92.3
   * - ss_cold
     - 52.55
     - 53.4
     - 92.2
   * - ss_hot
     - 52.41
     - 51.4
     - 92.4
   * - ff_cold
     - 55.69
     - 52.8
     - 92.3
   * - ff_hot
     - 51.83
     - 50.8
     - 92.8

The fault takes the gain below the 60 dB of the ota_dc_gain row at every
corner, so the row catches it on the schematic. The plain deck gives 54.09 dB
at tt for the same fault (section 4). The [[fault]] entry of the sign-off comes
with the layout.

5.6 Supply current
------------------

furl_bias with both OTAs draws 39.85 uA at tt and 56.45 uA at ff_hot in the
operating point of ota_ac (section 5.2). The sizing code's estimate for the same
parts is 41.64 uA at tt and 58.32 uA at ff_hot (section 3.9 less the 0.5 uA of
comparators and clocks), higher because its folding sources carry the whole
tail. With the 0.5 uA of comparators and clocks and the wake charge of 6.45 pC
over the 9 us of a conversion (section 3.9), the bench figure at ff_hot gives a
mean of about 57.7 uA. That is within the 60 uA of the active_current row but
above the 57 uA at which section 4.4 of the architecture moves the stage to one
amplifier after a design review. The stage_power bench of the stage will give
the figure that decides this, and signoff/pending holds it open.

5.7 Design attempts
-------------------

The schematics reached the figures above in four attempts, each a change of the
sizing code and a new run of the benches at every corner. The runs of the first
three were made on states of the sizing code that were not committed, so they
cannot be made again from the repository.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bias lines
     - Result
   * - 1
     - loop rppd from n UT ln(K) / R (88.0 kOhm), diodes of one narrow finger
       at 0.15 uA
     - loop current 0.74 uA at tt instead of 0.5 uA, tail 26 uA
   * - 2
     - loop rppd by simulation, the same diodes
     - ss_cold lost its operating point (folding sources 9.0 uA against a tail
       of 18.1 uA, sinks off, outputs at 0.46 V), 64.2 dB at ff_hot
   * - 3
     - diodes as series stacks of the roles' fingers
     - gain met at every corner, but 1070 ns of settling at ff_hot with the
       output common mode 149 mV above vcm, the sink reset line 8.4 mV above
       the level the sinks needed
   * - 4
     - one finger per line current, NMOS copies on rppd, folding-node replicas
       for the sink reset lines, 100 fF sense capacitors
     - every row met at every corner (sections 5.2 and 5.3). A first run
       without the input-pair slice of the replica left a sink gate step of
       17 mV at tt.


6. Open items
=============

The following items are not done yet:

- the layouts of furl_ota, furl_ota_hold and furl_bias, their DRC, LVS and
  extracted benches, and the [[fault]] entry of the cascode fault (plan step 5).
- the ota_wake bench: the start-up from the zero state, the wake-up of every
  bias line with its copies, and the startup_removed fault. furl_bias has been
  simulated in its operating point only.
- a settling bench for furl_ota_hold in the sample-and-hold network, and its gm
  against the 27 uS of section 4.3 of the architecture.
- the folding sources, which carry 5 to 10 % less than the tail (section 5.4),
  so a fully steered pair takes the difference from the cascode branch while
  slewing. A diode finger run at the folding source's Vds would restore the
  whole tail current, at about 1 uA more at tt.
- the output common mode, 20 to 37 mV above vcm at tt and at the cold corners
  (section 5.3).
- the supply current at ff_hot against the 57 uA rule (section 5.6).
- the mismatch of the reference lines and of the common-mode loop, which the
  OTA Monte Carlo is to cover (FURL design review, section 4, e3).
- the warning that the kit's rppd model prints in ngspice during each
  operating point ("voltage is greater than specified by vmax") for the long
  rppd resistors of furl_bias. Its effect on the figures is not studied.
- the averaging window of the stage_power bench, which must match the mean of
  section 3.9 for the active_current row.
- the leakage counts of the switches from the pins, the pd devices and the
  threshold pins (section 3.13), which are estimates from the plan until the
  stage exists.
- the booster gain of the model-risk figure (section 3.3), which is an
  approximation.
- the devices read at the table edge (section 3.2), whose figures beyond a Vds
  of 0.6 V are those at 0.6 V and below 0.15 V those at 0.15 V.
- the rppd resistors, which set levels by their ratio and are to be drawn
  from one unit segment (FURL design review, section 4, e1).
- the comparison of the switch noise with trnoise (section 4.3).
