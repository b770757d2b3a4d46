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
furl/sizing/sizes.json, in under a minute. ``python3 -m furl.schematic`` draws the
three xschem schematics from that file, and the ota_ac, ota_settle,
ota_hold_settle and ota_wake benches run on them at every corner (section 5).
furl_ota and furl_ota_hold are laid out (section 5.11) and furl_bias is not yet.
The figures of sections 2 to 4 are
estimates from the sizing code on the commit that carries this file, not
results of sign-off. The folding node level, the second OTA cell and the
start-up follow the review of the sizing change (FURL design review,
section 4), and the wake drive the review of the wake-up redesign (FURL design
review, section 6).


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
Its value is close to the gate capacitance of both sinks at tt (1.30 pF in
furl_ota, 0.20 pF in furl_ota_hold, section 2.1). While rst is high, small transmission gates tie the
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
E3). Its input pair has four fingers of 0.6 / 0.5 um per half, against the
5 / 0.5 um units of furl_diffpair in furl_ota, and it is a variant of
furl_diffpair at that size (section 5.10). The boosters are the same in both cells and share the booster tail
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
     - 2.91 uA
     - 2.91 uA
     - 1.45 uA
     - 0.48 uA
     - 0.16 uA

The sample-and-hold tail and folding sources are 18 line currents of section
1.3 and its sinks 9. The plan gives the hold tail 2.5 uA, and the sizing code
targets 2.9 uA instead, because at 16 line currents (2.58 uA) the
ota_hold_settle bench took 450.4 ns against 450 ns in the inversion cycle at
ss_cold with that corner's capacitors (section 5.8).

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
     - 96 and 18
   * - pbf_x2, pbf_hold
     - folding source gates
     - PMOS 0.445 / 1 um
     - 96 and 18
   * - pbb
     - booster tail gates of both cells
     - PMOS 0.4 / 2 um
     - 3 for each booster
   * - pbc_x2, pbc_hold
     - PMOS cascode gates, tracking replica
     - PMOS cascode fingers under one rppd of 278.7 kOhm
     - 16 and 9
   * - nbs_x2, nbs_hold
     - sink reset level of the common-mode loop
     - sink finger fed by a folding-node replica
     - 48 and 9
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

Each bias line of the OTAs is pulled to a rail in power-down. A line current of
0.161 uA cannot charge these lines before the first hold, and the common-mode
node of furl_ota hangs on its sink reset line during the reset phase, about
2.8 pF with a time constant of about 1 us (FURL design review, section 5, F4).
The first bias hung every wake copy on the loop's own gate lines, about 3 pF on
the 0.484 uA loop, so the loop itself took 1 to 1.5 us and the x2 sink reset
line stood 47 mV high at the end of the x2 reset (section 5.9).

The wake drive runs the loop and each line at a multiple of its current at an
unchanged current density while the wake one-shot lasts, so that nothing has
to move when it ends. A wake loop, the loop's four devices at eight times their
width on eight copies of its rppd in parallel, is joined to the loop's two
gate lines by transmission gates while wake is high and pd low. Weak pulls (0.15 / 1 um) hold
it in its zero state otherwise. Every wake copy hangs its gate on the wake
loop, so after the one-shot the loop carries only its own devices, the start-up
sense and one unit source for each line. A line of multiple M gets M - 1
copies of its loop finger and M - 1 copies of its diode finger, and both join
the line through a drain switch. No switch sits in a source, so no switch
resistance moves a copy's current density, and the drain switch of a source
copy also stops its leakage, about 6 nA per um of NMOS width with the gate at
VSS at ff_hot. Each drain switch is widened by 0.5 um for each 0.5 uA that it
carries, because at 0.5 um the drop of the wake loop's switches lowered the
joined loop's density by 1 mV on its NMOS gate at ss_cold. The wake copies of a sink reset line are copies of the whole
folding-node replica, so they carry the folding current less the tail current
of the corner as the replica does. Their folding, tail, cascode and input-slice
gates are switched from the lines during the one-shot and pulled off outside
it, because at ff_hot their inner nodes drift through leakage after the
one-shot and dragged the PMOS cascode lines through their gates. The copies of a
PMOS cascode replica hang from an rppd of their own, and their gates are
switched rather than their drains, because a source node that rose to VDD at
the end of the one-shot coupled about 35 mV onto the line. Their gates are
pulled off by a strong pull (0.5 / 0.13 um), because the copies keep pushing
current into the line until their gates are off.

The multiples are listed below. They are design choices, checked by the
wake-up estimate (section 3.12) and by ota_wake (section 5.9). Only the booster
tail line, about 80 fF, reaches its level on its unit current. A set of about
half these multiples (loop 4, nbs_x2 20) left the residue 11.6 mV off at ff_hot
and 0.67 mV at ss_hot.

.. list-table::
   :header-rows: 1

   * - Multiple
     - Loop and lines
   * - 8
     - wake loop (joined to the loop, nine times its current)
   * - 30
     - nbs_x2
   * - 16
     - pbf_x2
   * - 10
     - pbc_x2, nbs_hold
   * - 6
     - nbt_x2, pbc_hold
   * - 4
     - pbf_hold
   * - 2
     - nbt_hold
   * - 1
     - pbb

The wake pulse is a one-shot of 350 ns from pd release. It ends 90 ns before
the hold OTA's common-mode reset ends and 630 ns before the x2 OTA's, so the
switching at its end has decayed before either reset value is stored. It comes
from the stage's sequencer, which times the phases from the clock, so furl_bias
has no timer of its own. The wake copies start with pd release and do not wait
for the start-up sense node, because a wake loop joined to a loop that already
runs would pull it back toward its zero state by charge sharing. The NMOS
cascode gates have no copies, because their boosters slew them.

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
     - 0.161 uA, run at 1 to 30 times its current during the wake one-shot
   * - Wake one-shot
     - 250 ns, in the bias generator (section 4.8)
     - 350 ns, a wake input from the stage's sequencer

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

The PMOS cascode line of furl_ota holds about 0.9 pF at tt, against about
2 x 310 fF in section 4.8 of the architecture, and the NMOS cascode gate holds
76 fF against about 120 fF there. The wake loop and the wake copies replace the
wake drive that the architecture keeps within the 3 uA of the bias budget. They
draw nothing outside the one-shot. Their charge is counted in the mean supply
current over a conversion, and the 57 uA rule of section 4.4 of the
architecture is applied to that mean (section 3.9).

1.7 Interface to the OTAs
-------------------------

furl_bias delivers voltage lines, and the diode finger of each line sits in
furl_bias. Each biased role of an OTA is therefore the output side of a
primitive mirror without its diode side (section 5.2 of the architecture), and
its diode is one finger of the same unit in furl_bias.

The reason is the wake drive. The multiple of a line runs through copies of
its diode finger, which must sit next to that diode and switch with the wake
loop. With reference currents sent into diodes inside each OTA, every OTA would
need the wake copies, their switches and a wake input of its own, and each
reference current would need its own wire from the bias, while the OTA would
gain only a closer match between its diode and its role. That match sets a
current, not a gain or a settling time, and the current is not a row on its
own. The sink reset lines and the PMOS cascode lines are replicas, not plain
diodes, and stay in furl_bias in either choice.

The cost is gradient mismatch between a diode in furl_bias and the role it
biases, over the distance between the cells. The layout of step 5 places
furl_bias beside the two OTAs and draws each diode finger with the unit of
its role.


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
per half, each rounded up to 50 nm, and runs close to its target.

The biased roles (tail, folding sources, sinks and booster tails) are then
redrawn as one finger per reference-line current, and the reference diode of
each line is one finger of the role that it biases (section 2.2). A line
carries a third of the loop current, 0.161 uA. The tail and the folding sources
of a cell have the same even number of fingers, the sinks have half as many,
and each booster tail has three. The finger width is rounded up to the 5 nm
grid and kept at 0.3 um or more, which the contacts need. The tails of both
cells would have narrower fingers, so they are widened to 0.3 um fingers and
run at a higher gm/ID than their target. The PMOS cascode takes the fewest
fingers for which the replica diode is a whole number of cascode fingers. In
both cells the replica diode is one cascode finger, which carries one loop
current (0.484 uA) in furl_ota and one line current in furl_ota_hold.

The line current divides the 15.5 uA of the x2 tail exactly, into 96 lines, but
not the 2.9 uA of the hold tail or the 0.5 uA of a booster tail. The eighteen
tail fingers of furl_ota_hold therefore carry slightly more than 2.9 uA, and
the three fingers of a booster tail slightly less than 0.5 uA. The printout and
the figures of section 3 take the nominal currents.

The sizes of furl_ota from ``python3 -m furl.sizing`` and the sizes file are
listed below, with the current of one device.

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
     - 28.8
     - 2
     - 96
     - 0.3
     - 12
     - 15.5
   * - fold
     - folding source, each side
     - sg13_lv_pmos
     - 42.72
     - 1
     - 96
     - 0.445
     - 16
     - 15.5
   * - pcascode
     - PMOS cascode, each side
     - sg13_lv_pmos
     - 59.12
     - 1
     - 16
     - 3.695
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
     - 28.8
     - 4
     - 48
     - 0.6
     - 18
     - 7.75
   * - booster_input
     - booster input pair, each half
     - sg13_lv_pmos
     - 0.7
     - 1
     - 2
     - 0.35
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
     - 3
     - 0.4
     - 12
     - 0.5
   * - replica
     - tracking replica diode
     - sg13_lv_pmos
     - 3.695
     - 1
     - 1
     - 3.695
     - as pcascode
     - 0.484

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
     - 2.4
     - 0.5
     - 4
     - 0.6
     - 1.45
   * - tail
     - 5.4
     - 2
     - 18
     - 0.3
     - 2.9
   * - fold
     - 8.01
     - 1
     - 18
     - 0.445
     - 2.9
   * - pcascode
     - 11.115
     - 1
     - 9
     - 1.235
     - 1.45
   * - ncascode
     - 2.95
     - 1
     - 1
     - 2.95
     - 1.45
   * - sink
     - 5.4
     - 4
     - 9
     - 0.6
     - 1.45
   * - booster_input
     - 0.7
     - 1
     - 2
     - 0.35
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
     - 3
     - 0.4
     - 0.5
   * - replica
     - 1.235
     - 1
     - 1
     - 1.235
     - 0.161

The sizes file holds each cell under its level (x2 and hold) with its tail
current. It gives the total width as w and the finger count as ng, which is how
the kit's sg13_lv_nmos and sg13_lv_pmos take them. Its cells section holds
every device of furl_ota, furl_ota_hold and furl_bias, and the schematics are
drawn from it. The devices of each OTA beyond its roles are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - furl_ota
     - furl_ota_hold
   * - CMFB sense capacitor, one on each output
     - cap_cmim
     - 2 units, 100 fF
     - 2 units, 100 fF
   * - CMFB level-shift capacitor
     - cap_cmim
     - 26 units, 1.30 pF
     - 4 units, 200 fF
   * - CMFB reset switches, each with its own inverter
     - sg13_lv_nmos and sg13_lv_pmos
     - 0.5 / 0.13 um
     - 0.5 / 0.13 um
   * - Power-down pull-downs and output clamps
     - sg13_lv_nmos
     - 0.5 / 0.13 um
     - 0.5 / 0.13 um

The capacitors are built from one unit of 5.725 x 5.725 um (50 fF at tt) in a
furl_cap_array variant, which places each capacitor as an even number of units.
The level-shift capacitor is the even unit count nearest to the gate capacitance
of both sinks at tt (1.27 pF in furl_ota, 0.24 pF in furl_ota_hold), so the sink
gates take about half of the sense node's movement. The booster input devices
have two fingers each, because furl_diffpair crosses each half over two rows.

2.2 Bias generator
------------------

The loop devices of furl_bias are sized at tt for gm/ID of 22 1/V (NMOS) and
12 1/V (PMOS). The loop current is 15.5 uA / 32 = 0.484 uA, so the x2 tail and
folding sources are exactly 96 line currents and its sinks 48. Each loop device
is drawn as three fingers, and a third of a loop device (one PMOS finger, or
four fingers of the wide NMOS on an rppd of its own) feeds one reference line.
The rppd of the loop is chosen by ngspice operating points of the loop at tt,
so that the loop carries 0.484 uA. The weak-inversion expression
n UT ln(K) / R does not hold for these devices, and at the rppd that the
expression gives, the simulated loop carries about 1.5 times the intended
current, so the rppd is longer than the expression's. The loop current and the
rppd drop at the other corners come from the same simulation (section 3.1). The
devices of furl_bias are listed below. Every device of the cell is written to
the cells section of the sizes file.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Count
     - Current at tt
   * - Loop NMOS, narrow
     - sg13_lv_nmos
     - 2 / 2, 3 fingers
     - 1
     - 0.484 uA
   * - Loop NMOS, wide
     - sg13_lv_nmos
     - 2 / 2, 3 fingers
     - 4 in parallel
     - 0.484 uA
   * - Loop PMOS mirror
     - sg13_lv_pmos
     - 1.5 / 2, 3 fingers
     - 2
     - 0.484 uA each
   * - Booster reference source
     - sg13_lv_pmos
     - 1.5 / 2, 3 fingers
     - 1
     - 0.484 uA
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
   * - pd and wake logic
     - sg13_lv_nmos and sg13_lv_pmos
     - 0.5 / 0.13
     - three inverters and a NOR gate
     - no static current
   * - Wake loop
     - sg13_lv_nmos and sg13_lv_pmos
     - the four loop devices at 8 times their width
     - 1, on 8 copies of the loop's rppd in parallel
     - 3.9 uA in each branch in the one-shot
   * - Wake switches
     - sg13_lv_nmos and sg13_lv_pmos
     - 0.5 / 0.13, widened by 0.5 um for each 0.5 uA that they carry
     - transmission gates on the copies' drains, on the wake loop's drains and
       on the switched gates
     - the copies' current in the one-shot
   * - Wake pulls
     - sg13_lv_nmos and sg13_lv_pmos
     - 0.15 / 1, and 0.5 / 0.13 on the PMOS cascode copies' gates
     - one on each wake loop gate and switched gate
     - off in the one-shot
   * - Power-down pull devices
     - sg13_lv_nmos and sg13_lv_pmos
     - 0.5 / 0.13
     - one on each line and loop gate
     - off while the stage runs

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
     - 242.58
     - 126.1 kOhm (485 squares)
     - 0.484 uA
     - set by the loop
   * - Tracking replicas, both cells
     - 535.98
     - 278.7 kOhm
     - 0.646 uA (0.484 and 0.161 uA)
     - 0.18 V
   * - Wake copies of the x2 replica
     - 79.4
     - 41.3 kOhm
     - 4.36 uA in the one-shot
     - 0.18 V
   * - Wake copies of the hold replica
     - 428.78
     - 223.0 kOhm
     - 0.807 uA in the one-shot
     - 0.18 V
   * - Booster reference
     - 762.18
     - 396.3 kOhm
     - 0.484 uA
     - 192 mV

Both replica diodes hang from the one tracking replica rppd, which drops 0.18 V
at tt for a folding node at 1.02 V. Each wake rppd drops the same 0.18 V at the
current of the copies beyond the replica diode (9 in furl_ota and 5 in
furl_ota_hold), so the copies head for the same cascode gate level. The booster
reference (the vbr line of both cells) is a loop copy of 0.484 uA through its
rppd to VSS. At tt it sits at the sink's saturation voltage plus 60 mV, and at
the other corners it scales with the simulated rppd drop of the loop. The NMOS
loop copy that feeds a PMOS line sits on an rppd of its own, the loop's rppd
times three over the line currents that it carries (378.4 kOhm for
one line), so that it drops what the loop's rppd drops. These rppd are in the
sizes file with the lines.

Each reference line is a loop copy feeding a diode finger of the role that it
biases. A line of wake multiple M carries M line currents during the one-shot
(section 1.5). The lines and replicas of furl_bias are listed below from the
sizes file.

.. list-table::
   :header-rows: 1

   * - Line
     - Biases
     - Diode finger W / L (um)
     - Line current (uA)
     - Wake multiple
   * - nbt_x2
     - tail, furl_ota
     - 0.3 / 2
     - 0.161
     - 6
   * - pbf_x2
     - folding sources, furl_ota
     - 0.445 / 1
     - 0.161
     - 16
   * - nbs_x2
     - sinks, furl_ota (sink reset line)
     - 0.6 / 4
     - 0.161
     - 30
   * - pbc_x2
     - PMOS cascodes, furl_ota (replica)
     - 3.695 / 1
     - 0.484
     - 10
   * - nbt_hold
     - tail, furl_ota_hold
     - 0.3 / 2
     - 0.161
     - 2
   * - pbf_hold
     - folding sources, furl_ota_hold
     - 0.445 / 1
     - 0.161
     - 4
   * - nbs_hold
     - sinks, furl_ota_hold (sink reset line)
     - 0.6 / 4
     - 0.161
     - 10
   * - pbc_hold
     - PMOS cascodes, furl_ota_hold (replica)
     - 1.235 / 1
     - 0.161
     - 6
   * - pbb
     - booster tails, both cells
     - 0.4 / 2
     - 0.161
     - 1

Each sink reset line is a replica of its OTA's folding node. Two
folding-source fingers on the pbf line feed a node from which a tail finger on
the nbt line, under an input-pair slice, takes one line current. A PMOS cascode
slice on the pbc line carries the remaining line current into a sink finger
connected as a diode. The sink reset line therefore sets the sinks to the
current that the folding nodes leave them at each corner, whatever the tail and
folding-source lines give there. The wake switches are driven by wk, which is
high while the wake pin is high and pd is low.


3. Figures per corner
=====================

3.1 Corners and limits
----------------------

The sizing code reads the gm/ID tables of seven corners. The five locked
corners take their rppd and cap_cmim sections from the limits file, and sf and
fs run with typ passives. The loop current and its rppd drop at each corner
come from an ngspice operating point of the loop at the corner's MOS and rppd
sections and temperature. Every bias current of the OTAs and every wake copy
follows the loop current, and the folding node and the booster reference follow
the rppd drop. The corners are listed below with the loop current against tt,
which is the x2 OTA column of section 3.9 over its tt value.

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
     - 0.668
   * - ss_hot
     - ss
     - 85 C
     - wcs
     - wcs
     - 1.046
   * - ff_cold
     - ff
     - -40 C
     - bcs
     - bcs
     - 0.909
   * - ff_hot
     - ff
     - 85 C
     - bcs
     - bcs
     - 1.401
   * - sf
     - sf
     - 27 C
     - typ
     - typ
     - 1.001
   * - fs
     - fs
     - 27 C
     - typ
     - typ
     - 0.994

Because the loop is simulated at each corner, sf and fs also move the loop
current, by less than 1 %.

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
   * - Power-down leakage
     - at most 50 nA at ff, 27 C
     - architecture, section 4.7

The printout judges every figure that carries a verdict as met except the mean
supply current at ff_hot, which is 61.52 uA against 60 uA (section 3.9). That
mean is also above the 57 uA rule, which the printout states without a verdict.
The printout's leakage verdict does not stand, because the sum is no bound and
furl_bias with both OTAs fails the 50 nA budget (section 3.13). The wake-up
time of each bias line is an estimate and carries no verdict (section 3.12).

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
     - 70.4
     - 70.9
     - 71.0
     - 70.9
     - 70.4
     - 70.9
     - met
   * - ss_cold
     - 73.0
     - 73.8
     - 73.9
     - 73.8
     - 73.0
     - 73.8
     - met
   * - ss_hot
     - 69.0
     - 69.8
     - 70.0
     - 69.8
     - 69.0
     - 69.8
     - met
   * - ff_cold
     - 71.4
     - 72.1
     - 72.2
     - 72.1
     - 71.4
     - 72.1
     - met
   * - ff_hot
     - 67.2
     - 68.4
     - 68.6
     - 68.4
     - 67.2
     - 68.4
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

The weakest corner is ff_hot, with 68.4 dB over -R/2 to +R/2 and 67.2 dB at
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
     - 0.780
     - 0.6
   * - ss_cold
     - fold
     - 0.131
     - 0.15
   * - ss_cold
     - pcascode
     - 0.669
     - 0.6
   * - ss_cold
     - sink
     - 0.140
     - 0.15
   * - ss_cold
     - ncascode
     - 0.660
     - 0.6
   * - ss_hot
     - input
     - 0.611
     - 0.6
   * - ff_cold
     - input
     - 0.682
     - 0.6
   * - ff_cold
     - fold
     - 0.145
     - 0.15
   * - ff_cold
     - pcascode
     - 0.655
     - 0.6
   * - ff_cold
     - ncascode
     - 0.645
     - 0.6
   * - sf
     - input
     - 0.665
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
     - 0.621
     - 0.6
   * - fs
     - ncascode
     - 0.609
     - 0.6

The input pair lies beyond the table at every corner except ff_hot. The PMOS
cascode at the 0.4 V output and the NMOS cascode at the 0.8 V output lie beyond
it at every corner except ss_hot and ff_hot. At the cold corners the folding
node is highest, and the folding source sees 0.131 V at ss_cold and 0.145 V at
ff_cold, below the first table point. At ss_cold the sink drain is lowest, and
the sink sees 0.140 V. The gds of those devices at their actual Vds is not
known from the tables.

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
     - 52.6
     - 52.8
     - 52.8
     - 52.8
     - 52.6
     - 52.8
   * - ss_hot
     - 47.5
     - 47.5
     - 47.4
     - 47.5
     - 47.5
     - 47.4
   * - ff_cold
     - 52.9
     - 53.1
     - 53.1
     - 53.1
     - 52.9
     - 53.1
   * - ff_hot
     - 47.5
     - 47.9
     - 47.9
     - 47.9
     - 47.5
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
it. The estimated mean at ff_hot is already above 57 uA (section 3.9), so the
estimate leaves no room for it.

3.4 Faulted cascodes
--------------------

The planted fault ota_cascode_l_min sets the L of every cascode to 0.13 um. The
figures below are an estimate, not a simulation. They repeat the calculation of
section 3.2 with both cascodes at 0.13 um and unchanged widths. The estimate
does not check that the booster output stays in saturation, although the short
NMOS cascode needs a higher gate voltage. Section 4.5 of the architecture asks
for a transistor-level run of the faulted OTA. The plain deck of section 4 runs
it at tt and gives 54.09 dB as the smallest gain over -R/2 to +R/2, against
52.0 dB from the estimate, so the fault fails the 60 dB row there.
``make ota-fault`` applies the fault to the sizes file, draws the schematics
again and runs the ota_ac bench on them at every corner. Its figures are given
with the other bench results in section 5. The estimate is listed below in dB.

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
     - 53.3
     - 53.4
     - 53.5
     - 53.4
     - 53.3
     - 53.4
   * - ss_hot
     - 50.7
     - 51.4
     - 51.5
     - 51.4
     - 50.7
     - 51.4
   * - ff_cold
     - 52.6
     - 52.8
     - 52.8
     - 52.8
     - 52.6
     - 52.8
   * - ff_hot
     - 49.8
     - 50.8
     - 51.1
     - 50.8
     - 49.8
     - 50.8
   * - sf
     - 51.7
     - 52.0
     - 52.1
     - 52.0
     - 51.7
     - 52.0
   * - fs
     - 51.8
     - 52.1
     - 52.2
     - 52.1
     - 51.8
     - 52.1

The estimate ranges from 50.8 dB at ff_hot to 53.4 dB at ss_cold over -R/2 to
+R/2, against 51.0 to 55.9 dB from the probe of section 4.5 of the
architecture.

3.5 Sample-and-hold OTA
-----------------------

furl_ota_hold is evaluated by the calculation of section 3.2 at its own sizes
and a tail of 2.9 uA. Only its gain is printed, without a limit. The smallest
gain over -R/2, 0 and +R/2 is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest gain (dB)
   * - tt
     - 70.4
   * - ss_cold
     - 73.4
   * - ss_hot
     - 69.3
   * - ff_cold
     - 71.6
   * - ff_hot
     - 68.0
   * - sf
     - 70.4
   * - fs
     - 70.5

The weakest corner is ff_hot, with 68.0 dB.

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
     - 4.4
     - 72
     - met
   * - ss_cold
     - 0.468
     - 123
     - 30.4
     - 8.0
     - 3.9
     - 68
     - met
   * - ss_hot
     - 0.499
     - 84
     - 27.7
     - 7.3
     - 3.8
     - 67
     - met
   * - ff_cold
     - 0.410
     - 117
     - 27.9
     - 8.8
     - 5.1
     - 78
     - met
   * - ff_hot
     - 0.451
     - 74
     - 25.5
     - 8.0
     - 4.9
     - 77
     - met
   * - sf
     - 0.477
     - 60
     - 25.1
     - 8.1
     - 4.4
     - 72
     - met
   * - fs
     - 0.433
     - 145
     - 30.2
     - 8.0
     - 4.4
     - 72
     - met

The smallest margin is 60 mV at sf, 10 mV above the limit. The unity-gain
frequency lies between the loop bandwidth and the non-dominant pole at every
corner, about 1.6 to 2.1 times the loop bandwidth and 8.5 to 9.6 times below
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
     - 249
     - 44
     - 103
     - 87
     - 60
     - 103
     - 278
     - 345
     - met
   * - ss_cold
     - 692
     - 190
     - 28
     - 179
     - 168
     - 39
     - 124
     - 338
     - 385
     - met
   * - ss_hot
     - 479
     - 223
     - 53
     - 52
     - 33
     - 67
     - 84
     - 287
     - 272
     - met
   * - ff_cold
     - 590
     - 271
     - 35
     - 162
     - 150
     - 50
     - 117
     - 272
     - 435
     - met
   * - ff_hot
     - 375
     - 298
     - 64
     - 29
     - 7
     - 81
     - 74
     - 226
     - 312
     - met
   * - sf
     - 552
     - 224
     - 45
     - 103
     - 87
     - 60
     - 60
     - 300
     - 367
     - met
   * - fs
     - 505
     - 272
     - 43
     - 104
     - 88
     - 60
     - 145
     - 257
     - 325
     - met

Every margin is above zero, and the least is 7 mV for the NMOS cascode at
ff_hot. The booster reference is set at tt to the sink's saturation voltage
plus 60 mV and then scales as a whole with the loop's rppd drop, so the sinks
keep 39 and 50 mV at the cold corners and 67 and 81 mV at the hot corners. The
folding sources keep 28 to 35 mV at the cold corners, where the folding node is
highest. At the hot corners the folding node falls and the sink drain rises,
so the cascodes keep 7 to 52 mV there.

3.8 Start-up
------------

The start-up branch is simulated by ngspice operating points at each corner,
with the loop's gate lines held by sources at the levels that the tables give
for the loop devices at 0.484 uA. The deck holds the pull-up chain with its pd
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
     - 18.8
     - 38.1
     - 5.58
     - met
   * - ss_cold
     - 96
     - 26.9
     - 0.0
     - 5.81
     - met
   * - ss_hot
     - 64
     - 13.9
     - 39.0
     - 3.75
     - met
   * - ff_cold
     - 131
     - 30.4
     - 34.0
     - 8.53
     - met
   * - ff_hot
     - 90
     - 17.3
     - 3122.5
     - 4.67
     - met
   * - sf
     - 97
     - 22.3
     - 11.5
     - 5.08
     - met
   * - fs
     - 82
     - 15.9
     - 125.1
     - 6.07
     - met

Every corner is met. The largest running current of the injector is 3.12 nA at
ff_hot, against 6.79 nA, which is 1 % of the loop current of 0.679 uA there.
The injector delivers 3.75 to 8.53 uA from the zero state, which is about 6.9
times the loop current at ff_hot and more at every other corner. The time from
pd release to a running loop is not estimated, because the deck holds operating
points only.

3.9 Supply current
------------------

The static supply current is the sum of the parts below, with every bias
current scaled by the loop current of the corner. furl_ota draws twice its
tail, because each of its two folding sources carries the tail current. The
sample-and-hold OTA and the boosters are counted at their nominal currents
(section 2.1). The bias part holds both loop branches, nine line currents of
0.161 uA (one for each of the five reference lines and two for each sink reset
replica), the replica currents of 0.484 and 0.161 uA, the booster reference of
0.484 uA and the static current of the start-up chain from section 3.8. The
logic part is the 0.5 uA of the comparators, latches and clock drivers at 1 MHz
from section 4.4 of the architecture, not scaled. The figures are listed below
in uA.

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
     - 5.80
     - 2.00
     - 3.64
     - 0.50
     - 42.94
     - met
   * - ss_cold
     - 20.70
     - 3.87
     - 1.34
     - 2.47
     - 0.50
     - 28.87
     - met
   * - ss_hot
     - 32.44
     - 6.07
     - 2.09
     - 3.78
     - 0.50
     - 44.88
     - met
   * - ff_cold
     - 28.18
     - 5.27
     - 1.82
     - 3.36
     - 0.50
     - 39.13
     - met
   * - ff_hot
     - 43.44
     - 8.13
     - 2.80
     - 5.07
     - 0.50
     - 59.94
     - met
   * - sf
     - 31.04
     - 5.81
     - 2.00
     - 3.65
     - 0.50
     - 43.00
     - met
   * - fs
     - 30.81
     - 5.76
     - 1.99
     - 3.61
     - 0.50
     - 42.67
     - met

The mean supply current from pd release to the ninth residue adds the wake
charge to the static current over the 9 us of a conversion (FURL design
review, section 4, E1). The wake charge is drawn over the 350 ns one-shot by the
wake loop (eight times both loop branches), the copies of each line (M - 1 times
its line or replica current) and the sink replica copies (two folding units
each). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static (uA)
     - Wake charge (pC)
     - Mean (uA)
     - Result
   * - tt
     - 42.94
     - 10.17
     - 44.07
     - met
   * - ss_cold
     - 28.87
     - 6.79
     - 29.63
     - met
   * - ss_hot
     - 44.88
     - 10.64
     - 46.06
     - met
   * - ff_cold
     - 39.13
     - 9.25
     - 40.16
     - met
   * - ff_hot
     - 59.94
     - 14.25
     - 61.52
     - MISSED
   * - sf
     - 43.00
     - 10.18
     - 44.13
     - met
   * - fs
     - 42.67
     - 10.11
     - 43.80
     - met

ff_hot draws 61.52 uA over a conversion by this estimate, which misses the
60 uA limit. The static current there is 59.94 uA and meets it, and the wake
charge adds the rest. The mean is also above the 57 uA of section 4.4 of the
architecture, and the printout says so. Under that rule the stage moves to the
combined sample-and-hold and x2 stage with one amplifier (figure 5.26 of the
dissertation), after a design review. The schematic bench measures less than
this estimate (section 5). The active_current row sees the same mean only if
the stage_power bench averages the supply current over the same window.

3.10 Noise
----------

The switch noise is the sum of equation 5.68 of the dissertation, counted for
the flip-around sample-and-hold with C_SH = C. The dissertation's
sample-and-hold is the two-capacitor transfer of its figure 5.16, which samples
on one capacitor and resets the other, so the first sum holds two terms
4 kT/C_SH beside the x2 sampling term 4 kT/(2 C_X2). The flip-around hold
samples on the capacitor that it then closes around the amplifier, and no
second capacitor is reset, so one term 4 kT/C_SH is left and the factor of the
first sum falls from 10 kT/C to 6 kT/C. With B = 9 and the unit C scaled by the
corner's capacitor section, the input-referred rms value is computed as below.

.. code-block:: text

   v_ktc = sqrt( 6 kT/C * sum(4^i, i = 1 .. B-2)
               + 8 kT/C * sum(4^i, i = 0 .. B-1) ) / 2^(B-1)

The amplifier noise is the thermal noise of both OTAs. Each input-referred
density follows equations 5.88 and 5.83 of the dissertation, with the input
pair, the folding sources and the sinks, a channel noise factor of 2/3 times
the slope factor of the input device, and a single-pole noise bandwidth of
beta gm / (4 C_L). furl_ota uses the beta and C_L of its settling table in
section 3.11. furl_ota_hold uses its own sizes, its tail of 2.91 uA and the
flip-around beta and C_L of the hold table in section 3.11 (0.848 and 0.855 pF
at tt), in place of the 0.46 and 0.6 pF of the two-capacitor transfer. The
samples of the loop add as the sample-and-hold once plus (4 S_hold + S_x2) /
4^k for k = 1 to 8. The figures below come from ``python3 -m furl.sizing``, the
total being the root sum of squares.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C (mV)
     - Amplifiers (mV)
     - Total (mV)
     - Total (LSB)
     - Result
   * - tt
     - 0.458
     - 0.294
     - 0.545
     - 0.349
     - met
   * - ss_cold
     - 0.385
     - 0.249
     - 0.458
     - 0.293
     - met
   * - ss_hot
     - 0.477
     - 0.308
     - 0.568
     - 0.363
     - met
   * - ff_cold
     - 0.426
     - 0.272
     - 0.505
     - 0.323
     - met
   * - ff_hot
     - 0.528
     - 0.338
     - 0.627
     - 0.401
     - met
   * - sf
     - 0.458
     - 0.292
     - 0.543
     - 0.348
     - met
   * - fs
     - 0.458
     - 0.294
     - 0.545
     - 0.348
     - met

The totals before and after the flip-around count are compared below at tt and
at ff_hot, the corner with the largest total. The earlier figures are those of
the same command with the two-capacitor count, the fixed hold network and the
hold tail of 16 line currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Two-capacitor count (mV)
     - Two-capacitor count (LSB)
     - Flip-around (mV)
     - Flip-around (LSB)
   * - tt
     - 0.656
     - 0.420
     - 0.545
     - 0.349
   * - ff_hot
     - 0.741
     - 0.474
     - 0.627
     - 0.401

Most of the fall is in the hold amplifier, whose noise sample scales with
1 / (beta C_L). That product rises from 0.28 pF to 0.73 pF at tt, and the
amplifier part falls from 0.445 mV to 0.294 mV, while the kT/C part falls from
0.482 mV to 0.458 mV. Flicker noise, the CMFB and the comparators are not in
this sum. The largest total is 0.401 LSB at ff_hot, which the noise bench is to
confirm (FURL design review, section 4, e5).

3.11 Settling
-------------

The settling time of the x2 stage is estimated for a differential step of
0.9 R (0.36 V) to 0.1 % of the step. The feedback factor is beta = C / (4 C +
C_in), with C_in the input device's Cgg plus 90 fF of summing-node wiring (the
extracted array's load on the node, FURL primitives, section 5). The
load is C_L = 1 pF + C + C (1 - beta) + 100 fF of CMFB sense capacitance + 80 fF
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
     - 0.220
     - 1.625
     - 203
     - 36.4
     - 1.4
     - 249.8
     - 251.1
     - met
   * - ss_cold
     - 0.223
     - 1.669
     - 182
     - 41.1
     - 16.9
     - 269.9
     - 286.8
     - met
   * - ss_hot
     - 0.223
     - 1.669
     - 179
     - 41.8
     - 0.0
     - 288.4
     - 288.4
     - met
   * - ff_cold
     - 0.217
     - 1.581
     - 234
     - 31.2
     - 9.2
     - 207.1
     - 216.4
     - met
   * - ff_hot
     - 0.216
     - 1.581
     - 227
     - 32.2
     - 0.0
     - 222.8
     - 222.8
     - met
   * - sf
     - 0.220
     - 1.625
     - 204
     - 36.1
     - 1.6
     - 248.0
     - 249.6
     - met
   * - fs
     - 0.220
     - 1.625
     - 202
     - 36.5
     - 1.5
     - 250.8
     - 252.3
     - met

The slowest corner is ss_hot, with 288.4 ns. At ss_hot and ff_hot the linear
range covers the whole step, so the output does not slew.

The flip-around hold is estimated in the same way for a held value of R
(0.4 V), settled to 0.1 % of R, in its first cycle and in its inversion cycle.
The capacitor C_SH = C that sampled the signal is the feedback capacitor, so
beta = C / (C + C_in + 39 fF), with C_in the Cgg of the hold input device and
30 fF of top-plate wiring (the extracted array's 21 fF and routing) and 9 fF of
the off reset switch on the summing node. Each output carries the two x2
capacitors that sample in the next cycle (2 C), two comparator inputs (40 fF),
150 fF of wiring (the extracted array's 128 fF of bottom-plate wiring of C_SH
and of the two x2 capacitors with the most, and routing), 27 fF of switches and
the 100 fF sense capacitor, and C_L adds C (1 - beta) to these. C and the sense
capacitor scale with the corner's capacitor section. The slew rate is the tail
over C_L, with a tail of 18 line currents (2.91 uA at tt) scaled by the
corner's bias current.

The output does not start from vcm. When the hold's switches close, charge
sharing sets the differential output to (C (1 - beta) V_h + C r1) / C_L, where
V_h is the held value and r1 the first residue, which the former x2 feedback
capacitor still holds. In the first cycle r1 = 0, so the output starts about
5 % of the way toward V_h. In the inversion cycle V_h = -R and r1 = R, so the
output starts at +beta C R / C_L (99 mV at tt), the wrong way, and the step is
R (1 + beta C / C_L), 1.25 R at tt. The band is 0.1 % of R in both cycles, as in
the ota_hold_settle bench. The figures below come from
``python3 -m furl.sizing``, against the 450 ns of the hold_settling row.

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - C_L (pF)
     - gm (uS)
     - tau (ns)
     - First cycle, slewing (ns)
     - First cycle, linear (ns)
     - First cycle, total (ns)
     - Inversion cycle, slewing (ns)
     - Inversion cycle, linear (ns)
     - Inversion cycle, total (ns)
     - Result
   * - tt
     - 0.848
     - 0.855
     - 35.2
     - 28.7
     - 83.8
     - 157.7
     - 241.4
     - 118.2
     - 157.7
     - 275.8
     - met
   * - ss_cold
     - 0.861
     - 0.915
     - 31.8
     - 33.4
     - 147.4
     - 172.9
     - 320.3
     - 204.1
     - 172.9
     - 377.0
     - met
   * - ss_hot
     - 0.860
     - 0.916
     - 30.9
     - 34.4
     - 80.9
     - 194.7
     - 275.7
     - 117.1
     - 194.7
     - 311.8
     - met
   * - ff_cold
     - 0.833
     - 0.795
     - 40.6
     - 23.5
     - 91.1
     - 123.8
     - 215.0
     - 125.2
     - 123.8
     - 249.1
     - met
   * - ff_hot
     - 0.832
     - 0.795
     - 38.8
     - 24.6
     - 49.7
     - 141.6
     - 191.3
     - 71.8
     - 141.6
     - 213.4
     - met
   * - sf
     - 0.848
     - 0.855
     - 35.3
     - 28.6
     - 83.7
     - 157.0
     - 240.7
     - 118.1
     - 157.0
     - 275.1
     - met
   * - fs
     - 0.848
     - 0.855
     - 35.1
     - 28.8
     - 84.4
     - 158.0
     - 242.4
     - 119.0
     - 158.0
     - 277.0
     - met

The slowest corner is ss_cold, with 377.0 ns in the inversion cycle, which
leaves 73.0 ns to the limit. The linear part is the same in both cycles, and
the inversion cycle adds 22 to 57 ns of slewing.

3.12 Bias lines at wake-up
--------------------------

The wake-up estimate gives, for the loop and each line, the time from pd
release from which the node stays within 2 mV of its level. The loop and the
wake loop, joined, charge their NMOS and PMOS gate nodes with every gate that
hangs on them during the one-shot, each node on its own branch at nine loop
currents. Each gate's charge is integrated along its gm/ID table from its
level down to the rail, about half its operating-point capacitance times its
gate voltage. The joined loop then settles on two poles, each gate node on its
diode, closed by the loop gain of the degenerated wide NMOS (0.48 at tt).

Each line starts to move once the loop has started, and a sink reset line once
its folding, tail and cascode lines have slewed, because its replica copies
are biased from them. While the one-shot lasts, a line slews on M line
currents and then settles with its own time constant C / gm divided by M. When
the one-shot ends, the copies leave and put a charge on the line. That charge
is an estimate made of three parts:

- half the channel charge of each wake switch that opens on the line, at the
  width that the sizes file gives it,
- the channel charge that diode and sink copies take from the line as their
  drains fall to their sources (their gate capacitance over their gm/ID),
- on a PMOS cascode line, the current that the replica copies keep sourcing
  into the line until the pull has raised their gates by the wake rppd's
  drop and one n UT.

The error left then decays with the line's own time constant, with the
capacitance that stays on the line. The common-mode node of an OTA, both sink
gates and the level-shift capacitor, hangs on its sink reset line until the
OTA's first reset ends, 440 ns after pd release for the sample-and-hold OTA
and 980 ns for the x2 OTA. Both PMOS cascode lines hang on the one replica
rppd, so their charge is shared between them and decays through it, with a
time constant of both lines' capacitance times the rppd plus the inverse of
both replicas' gm.

The lines at tt are listed below. The error at the end of the one-shot and
the kick of its end are counted toward the power-down rail.

.. list-table::
   :header-rows: 1

   * - Line
     - M
     - C in the one-shot (fF)
     - C after it (fF)
     - C after the reset (fF)
     - Swing (V)
     - Start (ns)
     - Error at the end (mV)
     - Kick (mV)
     - Time (ns)
   * - nbt_x2
     - 6
     - 0.161
     - 447
     - 349
     - 349
     - 0.258
     - 42
     - 0.00
     - 6.23
     - 487
   * - pbf_x2
     - 16
     - 0.161
     - 867
     - 679
     - 679
     - 0.426
     - 42
     - 0.00
     - 6.63
     - 664
   * - pbc_x2
     - 10
     - 0.484
     - 1159
     - 726
     - 726
     - 0.550
     - 42
     - 0.00
     - 2.34
     - 397
   * - nbs_x2
     - 30
     - 0.161
     - 2942
     - 2942
     - 397
     - 0.244
     - 106
     - 0.35
     - 8.01
     - 1090
   * - nbt_hold
     - 2
     - 0.161
     - 102
     - 71
     - 71
     - 0.258
     - 42
     - 0.00
     - 13.04
     - 396
   * - pbf_hold
     - 4
     - 0.161
     - 194
     - 136
     - 136
     - 0.426
     - 42
     - 0.00
     - 7.43
     - 419
   * - pbc_hold
     - 6
     - 0.161
     - 253
     - 146
     - 146
     - 0.550
     - 42
     - 0.00
     - 2.34
     - 397
   * - nbs_hold
     - 10
     - 0.161
     - 609
     - 609
     - 132
     - 0.244
     - 112
     - 0.01
     - 12.09
     - 502
   * - pbb
     - 1
     - 0.161
     - 81
     - 81
     - 81
     - 0.475
     - 42
     - 4.43
     - 0.00
     - 383

The times at every corner are listed below in ns.

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - loop
     - 164
     - 194
     - 190
     - 144
     - 155
     - 168
     - 160
   * - nbt_x2
     - 487
     - 456
     - 514
     - 464
     - 515
     - 481
     - 494
   * - pbf_x2
     - 664
     - 579
     - 704
     - 624
     - 708
     - 681
     - 632
   * - pbc_x2
     - 397
     - 218
     - 453
     - 374
     - 510
     - 466
     - 160
   * - nbs_x2
     - 1090
     - 1288
     - 1155
     - 1037
     - 1133
     - 1090
     - 1091
   * - nbt_hold
     - 396
     - 390
     - 402
     - 391
     - 401
     - 394
     - 398
   * - pbf_hold
     - 419
     - 401
     - 426
     - 412
     - 427
     - 423
     - 411
   * - pbc_hold
     - 397
     - 230
     - 453
     - 374
     - 510
     - 466
     - 160
   * - nbs_hold
     - 502
     - 495
     - 523
     - 484
     - 519
     - 502
     - 503
   * - pbb
     - 383
     - 545
     - 386
     - 388
     - 289
     - 377
     - 388

The ota_wake bench (section 5.9) runs one chain woken and always on and prints,
for each node, the time after pd release from which the two runs stay within
2 mV of each other. A common-mode node counts with its sink reset line. The
slowest lines of the estimate and of the bench are compared below, the bench
figures from ``signoff sim signoff/furl.toml ota_wake --schematic --corner C``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate, slowest line (ns)
     - ota_wake, slowest node (ns)
     - Difference
   * - tt
     - 1090 (nbs_x2)
     - 1177 (nbs_x2)
     - -7 %
   * - ss_cold
     - 1288 (nbs_x2)
     - 1294 (pbc_x2, nbs_x2 1288)
     - -0.5 %
   * - ff_hot
     - 1133 (nbs_x2)
     - 1217 (pbc_x2, nbs_x2 1192)
     - -7 %

The test suite holds the estimate's slowest line at tt within 30 % of the
bench's, from the bench figures in tests/cases/ota_wake_tt.txt. The estimate
misses the PMOS cascode lines by a factor of about 3 at tt: 397 ns against
1174 ns for pbc_x2 on the bench. On the bench these lines take a kick of about
30 mV (pbc_x2) and 63 mV (pbc_hold) at the end of the one-shot, which the
estimate's charge model (2.3 mV) does not contain, and which then decays through
the shared replica rppd. The bench's loop figure, 351 ns at tt, is set by the
disturbance at the end of the one-shot, which the estimate leaves out.

The wake charge that the estimate counts, every copy at its full current for
the whole one-shot, is held against the bench's own operating points: with
wake held high, ota_wake prints the supply current that wake adds
(wake_current_ua). The estimate's charge over 350 ns gives 29.06 uA at tt and
40.71 uA at ff_hot, against 27.96 uA and 40.02 uA on the bench.

3.13 Power-down leakage
-----------------------

The leakage sum takes the paths listed below from VDD, vcm and the references
with pd asserted, and the gate current of the devices whose gates see a full
rail or a threshold pin. A stack of off devices leaks as its least leaky member
at 1.2 V, read from the project's leakage tables at the nearest table length.
The stage counts are estimates from the plan until the stage exists. They are
twelve open switches on vcm and two on each reference, 24 NMOS pull-downs and
clamps and 16 PMOS pull-ups of 0.065 um2 gate area each, and 8 um2 of
comparator input gate on each of the threshold pins vthp and vthn. The gate
current of the threshold pins is read at 1.2 V, the larger of the NMOS and PMOS
values, as an upper bound. The bias paths are counted as the loop's two
branches and seven reference branches, each of the loop PMOS width, and not
from the devices of furl_bias in the sizes file. The paths are listed below in
nA at 27 C, each with its count of parallel paths in parentheses where it has
more than one.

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
     - 0.19
     - 0.05
   * - hold OTA, folding source, input and tail (2)
     - 0.19
     - 0.05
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
     - 35.41
     - 8.68

The sum is no bound on the power-down current, and its verdict is withdrawn. It
counts furl_bias only as its loop and reference branches (0.11 nA at ff) and
leaves out the other devices of furl_bias, which carry most of its power-down
current. With pd asserted at ff and 27 C, furl_bias alone draws about 51 nA,
and furl_bias with both OTAs about 55 nA, so they already fail the 50 nA budget
of section 4.7 of the architecture. These figures come from a transient read 50
to 70 us after pd is asserted from the active state, a probe outside CI,
because the pd operating point does not converge. Most of that current flows
through the pd pulls, which supply the off-state leakage of the wake
transmission gates and copies on each line. At ff and 27 C about 10.9 nA flow
through XMQ_PBC_X2, 8.5 nA through XMQC_NBS_X2 and 8.3 nA through XMQPG. The
stage's 100 nA power_down_current row is not missed by this. The sizing
printout still marks the sum as met. Of the 35.41 nA the two threshold pins
take 23.36 nA as upper bounds, and most of the rest is the open switches from
the pins and the gate current of the pd devices.


4. Second simulation
====================

4.1 Plain deck
--------------

``python3 -m furl.sizing.plain`` builds furl_ota at transistor level from the
sizes file and runs it in ngspice at tt and 27 C. The deck has the same sizes
and finger counts with real boosters, and the tracking replica of the x2 level
on a resistor of the replica rppd's value, from which an ideal source also
draws the current of the hold replica. The booster reference is an ideal source
at the sink drain level that the sizing code gives at tt (0.192 V, section
1.1). The tail current and the reference currents are ideal sources, and each
folding source and booster tail sits on a diode of its own size. The CMFB is an
ideal loop on the sink gates. Its gain is 100 for the operating point. In the
transient the sink gate keeps its operating-point level and follows the output
common mode with a gain of 0.5. A gain of 100 rings against the folding node
pole in the transient, so the loop is run there as the switched-capacitor loop
behaves.

The gain deck holds the outputs at -R/2, 0 and +R/2 with a DC loop through
large inductors and reads the differential gain at 10 Hz. The settling deck
is the x2 network in its amplify phase, with the feedback capacitor, the
two sampling capacitors, C3 and 90 fF of wiring on each summing node. Each
output carries 1 pF, C, the 100 fF CMFB sense capacitor and 80 fF of wiring. A
bottom-plate step of the sampling capacitors gives a 0.36 V differential output
step, and the settling time is the last time after the step at which the output
lies outside 0.1 % of the step around its final value. The command then runs
the gain deck once more with every cascode at 0.13 um. It also prints the
sizing code's tt figures and exits non-zero when the smallest gain differs by
more than 3 dB or the settling time by more than 20 %.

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
     - 73.24 dB
     - 2.3 dB
   * - Gain at 0
     - 71.0 dB
     - 73.79 dB
     - 2.8 dB
   * - Gain at +R/2
     - 70.9 dB
     - 73.24 dB
     - 2.3 dB
   * - Smallest gain
     - 70.92 dB
     - 73.24 dB
     - 2.32 dB
   * - Settling of 0.36 V to 0.1 %
     - 251.1 ns
     - 269.1 ns
     - deck 7.2 % longer
   * - Smallest gain, every cascode at 0.13 um
     - 52.0 dB (estimate, section 3.4)
     - 54.09 dB
     - 2.09 dB

The sizing tests hold the smallest gain within 3 dB and the settling time
within 20 % of the sizing code's tt figures, and the faulted gain of the deck
below 60 dB. The plain deck covers tt and furl_ota only. It settles 7.2 %
slower than the estimate at tt, and it is not run at ss_hot, where the estimate
leaves 41.6 ns to the limit. The ota_ac and ota_settle benches run the
schematics at every corner, and their figures are given in section 5.

4.3 Switch noise against the architecture
-----------------------------------------

The kT/C figure of section 3.10 at tt is 0.458 mV, whereas section 4.2 of the
architecture gives 0.51 mV at 27 C for the same C = 250 fF. The architecture
counts both capacitors of the two-capacitor transfer, for which the sizing code
gave 0.482 mV. The sizing code now takes the two sums of equation 5.68 with the
flip-around hold's one C_SH term and divides their root by 2^(B-1) with B = 9,
as written in section 3.10. The sums then come to (9.5 x 4^B - 32) kT / (3 C),
which is also what the dissertation's own sums give with its C_SH = 2 C. The
closed form printed with equation 5.68, (8 x 4^B - 32) kT / (3 C), does not
follow from the sums as printed, and the sizing code uses the sums. The
architecture's value was not reproduced. The comparison of the kT/C estimate
with a trnoise run (section 7.5 of the architecture) is not made yet.


5. Schematics and benches
=========================

5.1 Schematics
--------------

``python3 -m furl.schematic`` (``make schematics``) reads the sizes file and
writes xschem/furl_ota, furl_ota_hold and furl_bias, each as a schematic and a
symbol, and the primitive variants that the two OTA cells place in
xschem/variants. Every device is placed on a grid with a net label on each pin,
as in the drawn primitives, and every size comes from the sizes file.
``python3 -m furl.netlist`` netlists the schematics into cells/. The definition
of a placed project cell is left to that cell's own netlist, and the variants
that an OTA cell places follow it in its netlist. Sign-off holds the committed
netlists equal to fresh ones. ``python3 -m furl.schematic --check`` fails when a
committed schematic differs from what the sizes file gives, and the tests run
it.

The OTA cells contain no kit device of their own. Every device sits in an
instance of one of the five primitives (section 5.10), either the primitive's
signed-off cell itself or a variant of it: a cell named PRIMITIVE__LEVEL_ROLE
(furl_mirror_cascode__x2_fold, for example) with the primitive's topology for
one option set, the sizes of its role and the row-end dummies of its generator.
Each variant comes with the case that its generator draws it from.

The generator refuses a sizes file that is missing, that does not parse, or
that lacks an entry a schematic reads, and a device with no positive size, with
a model other than sg13_lv_nmos or sg13_lv_pmos, or an input pair other than
furl_diffpair's. It also refuses a capacitor whose unit count is not even, the
capacitors of one array with units of unequal size, a cascode of the other
device type than its sources, and a pull device that is no NMOS. Each refusal
names the file and the entry, and tests/test_schematic.py holds a case for each.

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
     - wake copies on, a one-shot of 350 ns after pd release from the sequencer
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
ground, with 90 fF of top-plate wiring (the extracted array's load on the
node), and each output carries 1 pF, the 250 fF sample-and-hold capacitor and
80 fF of wiring. An inductor from each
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
flip-around hold network of the sample-and-hold (250 fF of feedback, 39 fF on
the summing node and 717 fF at each output, the load of the ota_hold_settle
bench of section 5.8), and idd_ua is the supply current of furl_bias and both
OTAs.

The figures below come from ``signoff sim signoff/furl.toml ota_ac
--schematic --corner C`` for each corner C. The gains at -R/2 and +R/2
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
     - 4.28
     - 2.30
     - 74.34
     - 88.7
     - 40.47
   * - ss_cold
     - 76.04
     - 76.44
     - 90.2
     - 3.62
     - 4.23
     - 76.46
     - 88.9
     - 26.39
   * - ss_hot
     - 71.67
     - 72.33
     - 90.3
     - 3.72
     - 0.76
     - 72.69
     - 88.9
     - 42.90
   * - ff_cold
     - 75.32
     - 75.75
     - 89.9
     - 5.05
     - 3.81
     - 75.94
     - 88.4
     - 36.16
   * - ff_hot
     - 70.32
     - 71.09
     - 90.2
     - 4.93
     - 1.50
     - 71.37
     - 88.6
     - 57.12

The smallest gain, 70.3 dB at ff_hot, meets the 60 dB of the ota_dc_gain row
on the schematic, and the smallest phase margin, 89.9 degrees at ff_cold, meets
the project's ota_phase_margin row of 60 degrees. The loop has one dominant
pole in the measured range, and the booster doublets lie beyond the loop's
unity gain. The hold OTA's figures and the supply current are those with
furl_ota_hold at 18 line currents (section 5.8) in its flip-around network. With
90 fF on the x2 summing node, 20 fF more than before, the unity gain fell by
about 2 % and the gains and phase margins of furl_ota did not change at the
precision of the table.

5.3 Settling
------------

The ota_settle bench (benches/ota_settle.sp) places furl_ota and furl_bias in
the same network and runs the stage clock's phases: the x2 stage samples for
520 ns while the sample-and-hold holds, and amplifies for 440 ns, with 20 ns of
non-overlap after each phase. In the sampling phase the bench holds both
outputs and both summing nodes at vcm through switches, and rst is high. At
520 ns the switches open and rst falls, so the common-mode loop runs on the
charge that the reset left. At 540 ns, the start of the amplify phase, the
bottom plates of the sampling capacitors move by 0.9 R / 4 in opposite senses
on the two sides, which steps the differential output from 0 to +0.9 R, and in
a second run to -0.9 R. settle_ns is the time from the step until
the differential output stays within 0.1 % of the step of its value 1.2 us
after the step, the larger of the two steps. Every capacitor of the network is
drawn from two cap_cmim half units, as in the array, so that the corner's
capacitor section applies, and the sample-and-hold capacitor that samples the
output sits from each output to vcm. The figures below come from ``signoff sim
signoff/furl.toml ota_settle --schematic --corner C`` for each corner C. Both
steps give the same figures, because the schematic is symmetric.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Step (mV)
     - Step against 0.9 R (%)
     - Output common mode against vcm (mV)
   * - tt
     - 265.1
     - 359.59
     - -0.115
     - 20.3
   * - ss_cold
     - 326.3
     - 359.69
     - -0.085
     - 30.9
   * - ss_hot
     - 309.2
     - 359.52
     - -0.134
     - 6.9
   * - ff_cold
     - 224.1
     - 359.64
     - -0.101
     - 36.7
   * - ff_hot
     - 224.0
     - 359.36
     - -0.177
     - 20.5

The figures are those of the bias of section 1.5. With the first bias ff_hot
gave 222.8 ns and an output common mode 2.2 mV below vcm. Its off wake copies
leaked about 2 nA into each NMOS line at ff_hot (operating points of furl_bias
with both netlists), which the drain switches of the new wake drive remove, so
the x2 sink reset line now sits 1.7 mV lower there and the common mode about
23 mV higher.

Every corner meets the project's ota_settling row of 330 ns on the schematic.
ss_cold is the slowest, with 3.7 ns left. The earlier bench, with ideal 250 fF
capacitors, 70 fF on each summing node and a reset phase that ended 10 ns
before the step, gave 260.4 ns at tt, 315.5 ns at ss_cold, 298.8 ns at ss_hot,
223.6 ns at ff_cold and 221.9 ns at ff_hot. Three changes were made in turn,
each run at every corner. The phases of the stage clock alone changed no figure
at the precision of the table. The capacitors drawn from cap_cmim half units,
10 % larger at the ss corners (wcs) and 10 % smaller at the ff corners (bcs),
gave 260.4, 321.2, 304.0, 219.9 and 218.4 ns. The 90 fF of the extracted array
on each summing node, against 70 fF before, lowers the feedback factor and gave
the figures of the table. The margin of 3.7 ns at ss_cold is thin for a
schematic budget that must hold after extraction, and it stays an open item
(section 6). The output common mode settles 20 to 37 mV above vcm at every
corner but ss_hot (6.9 mV). That is the sink gate step of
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
70.92 dB, and 265.1 ns against 251.1 ns. The figures at every corner are listed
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
     - 265.1
     - 251.1
     - +5.6 %
   * - ss_cold
     - 76.04
     - 73.8
     - 2.2
     - 326.3
     - 286.8
     - +13.8 %
   * - ss_hot
     - 71.67
     - 69.8
     - 1.9
     - 309.2
     - 288.4
     - +7.2 %
   * - ff_cold
     - 75.32
     - 72.1
     - 3.2
     - 224.1
     - 216.4
     - +3.6 %
   * - ff_hot
     - 70.32
     - 68.4
     - 1.9
     - 224.0
     - 222.8
     - +0.5 %

The bench's gain exceeds the estimate at every corner and by more than 3 dB at
ff_cold. The folding sources of the schematic carry less than the sizing code
assumes: in the operating point of ota_ac they carry 14.73 uA at tt and
13.11 uA at ff_cold against tails of 15.79 uA and 14.59 uA, because they run at
a Vds of about 0.17 V while their diode fingers run at about 0.43 V. The sinks
and cascodes therefore carry 6.84 uA at tt and 5.82 uA at ff_cold instead of
half the tail, and the lower current raises the output resistance of both
sides. The sizing code also reads its gm/ID tables, made on 10 um devices, for
fingers of 0.3 to 0.6 um.

``make compare`` also reads the tt run of ota_hold_settle and holds
settle_first_ns and settle_inverted_ns each to the hold estimate of section
3.11 within the same 20 %. The bench figures below come from ``signoff sim
signoff/furl.toml ota_hold_settle --schematic --corner C`` at each corner with
furl_ota_hold at 18 line currents, and the estimates from section 3.11. The
inversion-cycle column is the bench's run at +/-R. The difference is that of
the bench against the estimate.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cycle, bench (ns)
     - First cycle, sizing code (ns)
     - Difference
     - Inversion cycle, bench (ns)
     - Inversion cycle, sizing code (ns)
     - Difference
   * - tt
     - 258.50
     - 241.4
     - +7.1 %
     - 293.66
     - 275.8
     - +6.5 %
   * - ss_cold
     - 364.68
     - 320.3
     - +13.9 %
     - 425.60
     - 377.0
     - +12.9 %
   * - ss_hot
     - 298.74
     - 275.7
     - +8.4 %
     - 335.43
     - 311.8
     - +7.6 %
   * - ff_cold
     - 227.94
     - 215.0
     - +6.0 %
     - 263.37
     - 249.1
     - +5.7 %
   * - ff_hot
     - 198.13
     - 191.3
     - +3.6 %
     - 220.36
     - 213.4
     - +3.3 %

The bench is 3 to 14 % slower than the estimate at every corner, inside the
20 %. From the first to the inversion cycle the bench rises by 35.2 ns at tt
and the estimate by 34.4 ns, which is the slewing of the charge-sharing start.
The estimate leaves out the OTA's own output capacitance and takes the whole
tail as slew current, and it is furthest from the bench at ss_cold, where most
of the step is slewed. Both the bench and the estimate scale C_SH and the x2
capacitors with the corner's capacitor section. The inversion runs at
+/-0.95 R settle 4 to 11 ns sooner than those at +/-R on the bench, and the
estimate is made at R only.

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
     - 54.12
     - 52.0
     - 92.3
   * - ss_cold
     - 52.57
     - 53.4
     - 92.2
   * - ss_hot
     - 52.43
     - 51.4
     - 92.4
   * - ff_cold
     - 55.66
     - 52.8
     - 92.3
   * - ff_hot
     - 51.75
     - 50.8
     - 92.7

The fault takes the gain below the 60 dB of the ota_dc_gain row at every
corner, so the row catches it on the schematic. The plain deck gives 54.09 dB
at tt for the same fault (section 4). The sign-off's [[fault]] entry of the same
patch also remakes the layouts (section 5.11.4).

5.6 Supply current
------------------

furl_bias with both OTAs draws 40.47 uA at tt and 57.12 uA at ff_hot in the
operating point of ota_ac (section 5.2), with furl_ota_hold at 18 line
currents and the wake drive of section 1.5. Before the wake redesign the
figures were 40.46 uA and 57.32 uA, and at 16 line currents of the hold tail
39.85 uA and 56.45 uA, so the larger hold tail of section 5.8 costs 0.61 uA at
tt and 0.87 uA at ff_hot. The sizing code's estimate for the same parts is
42.44 uA at tt and 59.44 uA at ff_hot (section 3.9 less the 0.5 uA of
comparators and clocks), higher because its folding sources carry the whole
tail. With the 0.5 uA of comparators and clocks and the wake charge over the
9 us of a conversion (40.02 uA for 350 ns in ota_wake, section 5.9), the bench
figures at ff_hot give a mean of about 59.2 uA, and the sizing code's own mean
of 61.52 uA misses the 60 uA. The bench figure is within the 60 uA of the
active_current row, but above the 57 uA at which section 4.4 of the
architecture moves the stage to one amplifier after a design review, and above
the 58.5 uA of the stage_power figure at which it must. The stage_power bench
of the stage will give the figure that decides this, and signoff/pending holds
it open.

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

The hold settling of section 5.8 took four attempts, each run at every corner
with ``signoff sim signoff/furl.toml ota_hold_settle --schematic``. The worst
figure, the inversion cycle at R at ss_cold, is listed below against the
450 ns of the hold_settling row. Each attempt is a committed state of the bench
and the sizes file. Attempt 3 keeps the output wiring of attempt 1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Hold tail and bench
     - Inversion cycle at ss_cold
   * - 1
     - 16 line currents (2.58 uA), ideal 250 fF capacitors, 80 fF of output
       wiring and 30 fF on each summing node
     - 423.7 ns, met
   * - 2
     - 16 line currents, the network capacitors drawn from cap_cmim half units,
       so 10 % larger at the ss corners
     - 450.4 ns, missed by 0.4 ns
   * - 3
     - 18 line currents (2.91 uA), cap_cmim capacitors
     - 397.2 ns, met
   * - 4
     - 18 line currents, with the extracted array's wiring: 150 fF at each
       output and 30 fF on each summing node
     - 425.6 ns, met

A probe of attempt 2 with 63 fF on each summing node, the top-plate load of the
first ten-capacitor array, took 444.9 ns (an edited copy of the sign-off deck
run by ngspice, not committed). The array's channel was then rearranged
(FURL primitives, section 5) to bring that load to 21 fF.


5.8 Sample-and-hold settling
----------------------------

The sample-and-hold is a flip-around stage (section 5.5 of the architecture).
In its sampling phase, the x2 stage's 440 ns amplify phase, each hold
capacitor C_SH (one unit of 250 fF) takes the signal on its bottom plate while
its top plate sits at vcm on the OTA input, and the OTA outputs are held at vcm
with the common-mode loop in reset. After 20 ns of non-overlap the 520 ns hold
phase starts, and each bottom plate is switched to the OTA output on its own
side, so the capacitor that took the signal closes the loop. The held value is
the sampled one whatever the capacitor's value, and the feedback factor is
about 0.8. The inversion of the second cycle is made at sampling: each hold
capacitor takes the x2 output of the other side, and no switch that crosses the
sides touches a summing node.

The ota_hold_settle bench (benches/ota_hold_settle.sp) places furl_ota_hold,
biased by furl_bias, in this network with the load of the stage. The load
components are listed below.

.. list-table::
   :header-rows: 1

   * - Node
     - Component
     - Value
   * - Each output
     - x2 capacitors that sample in the next cycle, top plates on vcm
     - 2 x 250 fF
   * - Each output
     - inputs of both comparators
     - 40 fF
   * - Each output
     - wiring: the extracted array's bottom-plate wiring of C_SH and of the two
       x2 capacitors with the most (128 fF), and routing
     - 150 fF
   * - Each output
     - three switches
     - 27 fF
   * - Each summing node
     - wiring: the extracted array's top-plate load of C_SH (21 fF), and
       routing
     - 30 fF
   * - Each summing node
     - off reset switch (furl_switch, measured by an AC run)
     - 9 fF
   * - Every switch
     - on-resistance of the bench switch
     - 2 kOhm

The common-mode sense capacitors of 100 fF are inside furl_ota_hold. C_SH and
the x2 capacitors are each two cap_cmim half units of the array's size, so the
corner's capacitor section applies to them. The array's wiring figures come
from ``make ratio`` (FURL primitives, section 5). The bench switches are ideal
elements with the on-resistance above, so charge injection
is not in these figures. It is in the stage benches, which use furl_switch.

The bench makes seven runs at each corner. The first cycle holds +R and -R
with every load empty. The inversion cycle holds -r1 for r1 of +0.95 R, -0.95 R,
+R and -R: the x2 stage's outputs stand at plus and minus r1 / 2 about vcm,
each hold capacitor takes the output of the other side, and the capacitor that
was the x2 feedback capacitor in the first cycle joins the hold's load with its
bottom plate still at vcm + r1 / 2 on its side (design review, section 5, F3).
At the start of the hold that capacitor pulls the output the wrong way by
charge sharing before the OTA drives it to -r1 / 2. The last run is an
inversion cycle that holds 0.102 V, 2 mV above the upper comparator threshold,
where a late hold would change a decision. The hold is stretched to 1 us so
that its final value is the settled one. settle_ns is the time from the start
of the hold until the differential output stays within 0.1 % of that final
value, the largest over the runs. The static error is the final value against
the sampled one (the negated x2 output in the inversion cycle), and the strobe
error is the held value 250 ns into the hold, where the comparators decide,
against the final value.

The settling times below come from ``signoff sim signoff/furl.toml
ota_hold_settle --schematic --corner C`` for each corner C, with furl_ota_hold
at 18 line currents (section 5.7 gives the attempts). Each pair of runs of opposite sign gave the same figures,
because the schematic is symmetric, so each column gives one of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cycle, R (ns)
     - Inversion, 0.95 R (ns)
     - Inversion, R (ns)
     - Near the threshold (ns)
     - Largest against 450 ns
   * - tt
     - 258.5
     - 287.6
     - 293.7
     - 220.4
     - met
   * - ss_cold
     - 364.7
     - 414.6
     - 425.6
     - 282.4
     - met
   * - ss_hot
     - 298.7
     - 329.5
     - 335.4
     - 266.3
     - met
   * - ff_cold
     - 227.9
     - 256.8
     - 263.4
     - 180.2
     - met
   * - ff_hot
     - 198.1
     - 216.7
     - 220.4
     - 179.7
     - met

Every corner meets the project's hold_settling row of 450 ns on the schematic,
and ss_cold is the slowest with 24.4 ns left. The inversion cycle at R is the
worst case at every corner. It takes 11 to 17 % longer than the first cycle,
against the 19 to 27 % that the large-signal model of the design review gave
at ss_cold. The constant-gm bias gives the hold tail its least current at
ss_cold, where most of the step is slewed.

The two-capacitor transfer of figure 5.16 of the dissertation, with the same
amplifier, took 503 ns at tt, 572 ns at ss_hot and 636 ns at ss_cold for a
0.9 R step from loads at vcm. Those figures come from the probe that the
architecture records (section 4.3) and were not run again here. The
flip-around first cycle, at the larger step of R, takes 258.5, 298.7 and
364.7 ns at the same corners, with 12.5 % more tail current and its capacitors
at the corner's section.

The static and strobe errors are listed below in mV, with the sign of the run
that holds +R in the first cycle and of the run with r1 = +R in the inversion
cycle, which holds -R.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static, first cycle
     - Static, inversion
     - Static, largest (%)
     - Strobe, first cycle
     - Strobe, inversion
     - Strobe, near the threshold
     - Output common mode
   * - tt
     - -0.109
     - +0.109
     - 0.027
     - -0.53
     - +1.73
     - -0.038
     - 11.7
   * - ss_cold
     - -0.081
     - +0.081
     - 0.020
     - -8.84
     - +43.33
     - -0.245
     - 15.3
   * - ss_hot
     - -0.131
     - +0.131
     - 0.033
     - -1.53
     - +4.21
     - -0.160
     - 6.4
   * - ff_cold
     - -0.093
     - +0.093
     - 0.023
     - -0.16
     - +0.70
     - -0.005
     - 18.1
   * - ff_hot
     - -0.170
     - +0.161
     - 0.042
     - -0.05
     - +0.12
     - -0.006
     - 10.9

The held value falls short of the sampled one by 0.020 to 0.042 %, and the
inversion cycle holds the negated x2 output with the same error, well inside
the 0.1 % band of the project's hold_static_error row. The static error is a
second simulation of the hold OTA's gain: 0.0272 % at tt with a feedback factor
of 0.848 (section 3.11) gives an open-loop gain of 1 / (0.848 x 0.000272) =
4340, or 72.7 dB, against 74.34 dB from ota_ac at an output of 0. The static error
averages the gain over the output range up to R, where it is lower.

At the strobe a full-scale inversion step is still 43.4 mV short at ss_cold,
where it is mostly slewed. That value lies 0.3 V from either threshold, so the
decision does not change. A held value 2 mV above the threshold is within
0.25 mV of its final value at the strobe at every corner, so the comparators'
decision there is the one that the settled value gives. The output common mode
ends 6.4 to 18.4 mV above vcm.

One run of the bench at one corner takes about 70 s on one core.


5.9 Wake-up
-----------

The ota_wake bench (benches/ota_wake.sp) runs furl_bias with both OTAs
through the first cycle of a conversion, chained as in the stage (section 7.8
of the architecture). In the sampling phase, from t0 to t0 + 440 ns, the
hold capacitors take a 0.9 R input, the hold OTA's outputs sit at vcm and its
common-mode loop is reset. After 20 ns the hold OTA holds, and the x2 stage
samples the held value on its two sampling capacitors per side. The x2 OTA is
in reset from t0 until the hold ends at t0 + 980 ns. From t0 + 1.0 us it
amplifies with a reference step for a decision of +1, so its residue is twice
the held value less R, 0.32 V. The loads are those of ota_hold_settle
(section 5.8) and ota_settle (section 5.3).

The chain runs twice. In the first run pd is high until t0 = 100 ns and every
switch of the chain is open, then pd falls and wake is high for 350 ns. In the
second run pd is low throughout and the chain sits in its reset phase before
t0, so it stands for a stage that has been running. A mismatch sample is kept
across both runs. The bench prints the figures listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - residue_diff_mv
     - residue of the woken run less the always-on run's, at t0 + 1.4 us
   * - strobe_diff_mv
     - the same for the held value at the comparator strobe, t0 + 710 ns
   * - chain_error_pct
     - the always-on residue against 0.32 V, so that a chain that never
       starts in either run cannot pass as a zero difference
   * - time_*_ns
     - time after t0 from which a node of the woken run stays within 2 mV of
       the always-on run (1500 when it never does within the run)
   * - copy_shift_*_mv
     - a line's level with wake held high against its level, from two
       operating points of the powered chain
   * - wake_current_ua
     - the supply current that wake adds at that operating point
   * - supply_wake_ua, supply_on_ua
     - mean supply current of each run from t0 to t0 + 1.5 us

Three project rows hold the bench: wake_residue (at most 0.4 mV), wake_strobe
(at most 1 mV) and wake_chain_error (at most 0.5 %), each met on the schematic
at every corner when woken from the power-down operating point, and held as a
goal. The figures below come from
``signoff sim signoff/furl.toml ota_wake --schematic --corner C`` for each
corner C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue difference (mV)
     - Strobe difference (mV)
     - Chain error (%)
     - Slowest node (ns)
     - Largest copy shift (mV)
     - Wake current (uA)
     - Always-on supply (uA)
     - Woken supply, t0 to t0 + 1.5 us (uA)
   * - tt
     - -0.060
     - -0.007
     - -0.176
     - 1177 (nbs_x2)
     - 0.93 (pbc_x2)
     - 27.96
     - 40.48
     - 42.77
   * - ss_cold
     - -0.060
     - +0.001
     - -0.154
     - 1294 (pbc_x2)
     - 1.06 (pbc_x2)
     - 18.43
     - 26.39
     - 27.07
   * - ss_hot
     - -0.136
     - -0.012
     - -0.216
     - 1322 (nbs_x2)
     - 0.91 (pbc_x2)
     - 29.48
     - 42.90
     - 43.76
   * - ff_cold
     - -0.039
     - -0.005
     - -0.152
     - 1076 (nbs_x2)
     - 0.77 (pbc_x2)
     - 25.18
     - 36.16
     - 39.47
   * - ff_hot
     - -0.189
     - -0.015
     - -0.259
     - 1217 (pbc_x2)
     - 2.96 (nbs_hold)
     - 40.02
     - 57.12
     - 62.03

The time of each node, in ns after t0, is listed below from the same runs.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - loop NMOS gate
     - 351
     - 351
     - 351
     - 351
     - 351
   * - loop PMOS gate
     - 361
     - 352
     - 358
     - 363
     - 364
   * - nbt_x2
     - 485
     - 476
     - 512
     - 479
     - 479
   * - pbf_x2
     - 359
     - 352
     - 380
     - 351
     - 413
   * - pbc_x2
     - 1174
     - 1294
     - 1317
     - 736
     - 1217
   * - nbs_x2
     - 1177
     - 1288
     - 1322
     - 1076
     - 1192
   * - x2 common-mode node
     - 1080
     - 1136
     - 1148
     - 1036
     - 1090
   * - nbt_hold
     - 394
     - 393
     - 400
     - 390
     - 392
   * - pbf_hold
     - 369
     - 357
     - 369
     - 371
     - 375
   * - pbc_hold
     - 778
     - 1246
     - 1269
     - 729
     - 773
   * - nbs_hold
     - 530
     - 544
     - 558
     - 514
     - 540
   * - hold common-mode node
     - 585
     - 622
     - 632
     - 556
     - 598
   * - pbb
     - 270
     - 334
     - 317
     - 230
     - 227
   * - vbr
     - 400
     - 377
     - 391
     - 403
     - 410

A probe at tt and ff_hot (the bench's deck with the differences of the loop,
pbc and nbs lines printed at ten times) found every one of those lines within
2 mV of its level 10 ns before the one-shot ends. The end of the one-shot
moves the loop for about a nanosecond, which sets the loop's figure of
351 ns. The slow lines are those that the end of the
one-shot kicks. The PMOS cascode lines take about 30 mV (pbc_x2) and 63 mV
(pbc_hold) at tt, which decay through the shared replica rppd, and the x2 sink
reset line about 9 mV, which decays with its own time constant of about
0.8 us. The x2 common-mode node leaves that line when the x2 reset ends at
t0 + 980 ns, 2 to 5 mV away from its level, which moves the x2 output common
mode by about 8 mV per mV in the amplify phase. The residue moves far less,
because the x2 stage's differential gain hardly depends on its common mode.

After a sleep entered from a running stage the wake-up fails at ss_cold. In
power-down the folding and tail nodes of the sink reset replicas (fr_x2, ft_x2,
fr_hold and ft_hold) and the drain nodes of the wake copies float, and at -40 C
they keep their running levels through the sleep, so the inner nodes of the
sink reset replicas wake from their running levels and not from the power-down
operating point at which ota_wake starts. A probe outside CI ran the ota_wake
chain with the extracted OTA cells at ss_cold from its reset phase into 20 us
of pd, with rst and every switch open, and then released pd with the 350 ns
one-shot. Its first residue at t0 + 1.4 us was 1.18 mV below the always-on
run's, against the 0.4 mV of wake_residue, with fr_x2 at 1.235 V after the
sleep against 0.750 V at the power-down operating point. Started from the
power-down operating point the same chain gave -0.13 mV, and after the same
sleep tt, ss_hot, ff_cold and ff_hot stayed within 0.3 mV. The architecture
does not bound the sleep, and the wake run after a sleep of 100 us is not
written (release:bench:stage_wake_cmfb).

The static current of the bias with both OTAs, from ota_ac's operating point
(``signoff sim signoff/furl.toml ota_ac --schematic --corner ff_hot``), is
57.12 uA at ff_hot and 40.47 uA at tt, against 57.32 uA and 40.46 uA before
the redesign. The wake loop and the copies draw nothing outside the one-shot
but their switches' leakage. The plan's figure of 56.4 uA predates the hold
OTA's 18 line currents (section 5.7), and against 56.4 uA plus 0.5 uA the
static current is 0.22 uA high. Over a 9 us conversion the wake charge adds
40.02 uA x 350 ns / 9 us = 1.56 uA at ff_hot, so the bias, the OTAs and the
wake draw 58.7 uA, and with the 0.5 uA of the comparators and clocks about
59.2 uA. That is under the 60 uA row but above the 58.5 uA at which section 4.4
of the architecture moves the stage to one amplifier. The active_current row
averages cycles of a running conversion and does not see the wake charge.

5.9.1 Attempts
~~~~~~~~~~~~~~

The first bias hung every wake copy on the loop's own gate lines and gated
them by the start-up sense node. The first form of the bench, a woken and an
always-on copy of the chain in one transient, gave the figures below on that
bias (runs of ``signoff sim ... ota_wake`` at each corner before the
redesign).

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue difference (mV)
     - Strobe difference (mV)
   * - tt
     - -5.30
     - -0.47
   * - ss_cold
     - +0.05
     - -3.65
   * - ss_hot
     - -22.07
     - -0.39
   * - ff_cold
     - +0.10
     - -0.67
   * - ff_hot
     - -13.41
     - -0.08

At ss_hot the x2 sink reset line stood 47 mV high when the x2 reset ended, so
the x2 output common mode fell to 0.26 V in the amplify phase. The redesign
went through the attempts listed below, each run at the five corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The first bias with a 400 ns one-shot
     - The loop's NMOS gate overshot by 85 mV during the one-shot and fell
       40 mV below its level after it, then took over 1 us to return.
   * - Wake loop and copies, the source copies switched only by their gates
     - The off copies leaked, so the static current at ff_hot rose to
       63.9 uA and the lines sat up to 38 mV away from their levels.
   * - Drain switches on every copy, small multiples (loop 3, nbs_x2 16),
       400 ns one-shot
     - Residue 29 to 292 mV off at four corners, and no operating point at
       ss_cold, because the lines slewed on too little current.
   * - Multiples of section 1.5, 250 ns one-shot
     - Residue within 0.4 mV at three corners, 0.85 mV off at ss_hot and
       3.96 mV at ff_hot, where the x2 sink reset line was 29 mV from its
       level at the one-shot's end.
   * - 350 ns one-shot, PMOS cascode copies switched by their gates
     - Every row met, residue at most 0.16 mV.
   * - About half the multiples
     - Residue 11.6 mV off at ff_hot and 0.67 mV at ss_hot.
   * - Wake switches widened with their current, strong pull on the PMOS
       cascode copies, sink replica slices switched by their gates
     - Every row met and every node within 2 mV by t0 + 1.32 us (the design
       of this section).

5.9.2 Start-up fault
~~~~~~~~~~~~~~~~~~~~

The planted fault tests/faults/startup_removed.patch leaves the start-up
injector out of furl_bias. ``make startup-fault`` runs ota_wake on the faulted
schematic at every corner, with the figures listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue difference (mV)
     - Strobe difference (mV)
     - Caught
   * - tt
     - 89.18
     - 1.80
     - yes
   * - ss_cold
     - 306.15
     - 340.15
     - yes
   * - ss_hot
     - 50.77
     - 1.26
     - yes
   * - ff_cold
     - 3.00
     - 313.59
     - yes
   * - ff_hot
     - 0.214
     - 0.015
     - no

Without the injector the loop stays in its zero state for 0.4 to more than
1.4 us after pd release, except at ff_hot, where leakage starts the joined
loop within the one-shot and the bench cannot tell the fault from the design.
That corner is a listed miss of the fault. Sign-off plants the fault as the
[[fault]] startup_removed, whose command ``make wake-check`` (python3 -m
furl.checks.wake) runs ota_wake at tt on the schematic and fails when a wake
row is missed. The wake rows are stretch rows, which no fault can fail in
sign-off itself.

5.9.3 Mismatch
~~~~~~~~~~~~~~

Because both runs keep one mismatch sample, the bench also gives the
wake-up's Monte Carlo. A run of 40 samples at tt (``signoff sim
signoff/furl.toml ota_wake --schematic --corner tt --samples 40``, outside CI)
gave the figures below. It is a score, not a gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - Residue difference (mV)
     - -0.483
     - +0.783
     - 0.205
   * - Strobe difference (mV)
     - -0.122
     - +0.115
     - 0.043
   * - Copy shift of nbs_x2 (mV)
     - -19.2
     - +45.7
     - 12.9
   * - Copy shift of pbc_x2 (mV)
     - -16.0
     - +20.9
     - 7.9
   * - Chain error (%)
     - -7.09
     - +10.40
     - 4.35

38 of the 40 samples keep the residue difference within 0.4 mV, and every
sample keeps the strobe difference within 1 mV. The copy shifts are the steps
that the lines take when the copies leave, from the mismatch between the
copies and the units (FURL design review, section 6, G2). On the x2 sink
reset line that step decays with a time constant of about 0.8 us and is not
gone when the x2 reset ends. The chain error is mostly the offset of the two
amplifiers, which the RSD redundancy takes up, and only its nominal value is a
row. The 0.4 mV row at 40 samples is open as
``release:study:ota_wake_monte_carlo``.

5.10 Primitive instances
------------------------

Every device of furl_ota and furl_ota_hold sits in an instance of a primitive,
so that the layout step only places and routes primitives. The instances of
both cells are listed below. Each subcircuit name stands for the x2 variant in
furl_ota and the hold variant in furl_ota_hold (furl_mirror_cascode__x2_tail
and furl_mirror_cascode__hold_tail, for example).

.. list-table::
   :header-rows: 1

   * - Instances
     - Subcircuit
     - Option
     - Devices
   * - XPAIR
     - furl_diffpair (furl_ota), furl_diffpair__hold_input (furl_ota_hold)
     - NMOS pair
     - input pair
   * - XTAIL
     - furl_mirror_cascode__LEVEL_tail
     - NMOS, no cascode, no diode side, one branch
     - tail
   * - XFOLD
     - furl_mirror_cascode__LEVEL_fold
     - PMOS, cascode with a shared gate, no diode side, two branches
     - folding sources and PMOS cascodes
   * - XSINK
     - furl_mirror_cascode__LEVEL_sink
     - NMOS, cascode with a gate per branch, no diode side, two branches
     - sinks and boosted NMOS cascodes
   * - XBTA, XBTB
     - furl_mirror_cascode__LEVEL_booster_tail
     - PMOS, no cascode, no diode side, one branch
     - booster tails
   * - XBPA, XBPB
     - furl_diffpair__LEVEL_booster
     - PMOS pair
     - booster input pairs
   * - XBLA, XBLB
     - furl_mirror_cascode__LEVEL_booster_load
     - NMOS, no cascode, with its diode, 1:1
     - booster loads
   * - XSENSE
     - furl_cap_array__LEVEL_sense
     - two named groups
     - sense capacitors (2 units each)
   * - XSHIFT
     - furl_cap_array__LEVEL_shift
     - one named group
     - level-shift capacitor (26 or 4 units)
   * - XRS, XRG
     - furl_switch__LEVEL_reset
     - transmission gate with its own inverter
     - reset of the sense node to vcm and of the sink gates to nbs
   * - XQP, XQN, XQC, XQA, XQB
     - furl_switch__LEVEL_pull
     - single NMOS
     - power-down clamps of both outputs, the sink gates and both cascode gates

Each cell thus holds 19 instances of 11 subcircuits. The sense capacitors and
the level-shift capacitor were one array of three groups until the layout step,
which split them so that the level-shift array's wiring does not load the
outputs (section 5.11). The two reset gates each
have an inverter of their own, where the first schematics shared one. Every
primitive generator draws its devices inside rings of the guard-ring primitive
(furl.layout.guard_ring), which carry no device and appear in the netlists as
the bulk nets. The options and their signed-off test cases are described in the
FURL primitives datasheet.

``python3 -m furl.checks.composition`` (``make composition``, run by CI) reads
cells/furl_ota.spice and cells/furl_ota_hold.spice and fails on any device of
the cell that is not an instance of a primitive or of a variant of one, on a
variant that holds anything but kit devices, on a variant that the schematic
generator does not know, and on a variant that its primitive's generator
refuses to draw from its case. An unparsed line fails it too.
tests/test_composition.py runs it on the committed cells and on copies with one
device moved out of its primitive (a tail device, a level-shift unit, an NMOS
cascode and a reset inverter device), each of which fails. The planted fault
ota_device_outside (tests/faults/ota_device_outside.patch) edits the schematic
generator so that both cells place their tail transistor directly, and
sign-off's faults check requires ``make composition`` to fail on that copy with
"stands directly in the cell".

The three OTA benches were run on the schematics before the change (commit
ce05de6) and after it, each with ``signoff sim signoff/furl.toml BENCH
--schematic``. The figures are listed below. The gains rise by 0.02 to 0.08 dB,
because the booster input devices now have two fingers, and no settling time
moves by more than 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain before (dB)
     - 73.50
     - 76.04
     - 71.67
     - 75.32
     - 70.32
   * - DC gain after (dB)
     - 73.55
     - 76.10
     - 71.73
     - 75.36
     - 70.34
   * - Phase margin before (deg)
     - 90.10
     - 90.16
     - 90.27
     - 89.88
     - 90.17
   * - Phase margin after (deg)
     - 90.10
     - 90.16
     - 90.27
     - 89.88
     - 90.17
   * - Hold loop gain before (dB)
     - 74.34
     - 76.46
     - 72.69
     - 75.94
     - 71.37
   * - Hold loop gain after (dB)
     - 74.41
     - 76.54
     - 72.77
     - 75.99
     - 71.38
   * - ota_settle before (ns)
     - 265.11
     - 326.34
     - 309.19
     - 224.09
     - 223.95
   * - ota_settle after (ns)
     - 265.08
     - 326.30
     - 309.15
     - 224.09
     - 223.95
   * - ota_hold_settle before (ns)
     - 293.7
     - 425.6
     - 335.4
     - 263.4
     - 220.4
   * - ota_hold_settle after (ns)
     - 293.7
     - 425.6
     - 335.4
     - 263.4
     - 220.4
   * - Supply current before (uA)
     - 40.47
     - 26.39
     - 42.90
     - 36.16
     - 57.12
   * - Supply current after (uA)
     - 40.48
     - 26.39
     - 42.90
     - 36.16
     - 57.13

The wake rows hold as well. ``signoff sim signoff/furl.toml ota_wake
--schematic`` gives residue differences of -0.060, -0.059, -0.137, -0.039 and
-0.137 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, against -0.060, -0.060,
-0.136, -0.039 and -0.189 mV before (section 5.9). The change at ff_hot follows
the hold cell's level-shift capacitor, which fell from 239 fF to 200 fF.

5.11 Layout
-----------

furl/layout/ota.py draws both OTA cells from their netlists. It draws every
primitive variant once with its own generator, from the case that the schematic
generator gives it, places the instances in rows and routes the cell nets on
Metal4 and Metal5, which no transistor primitive uses. The layout plots are made
by ``make plots`` from the built GDS.

.. image:: figures/furl_ota.png
   :width: 45%

.. image:: figures/furl_ota_hold.png
   :width: 45%

The floorplan keeps every matched primitive on the centre line and mirrors the
booster and pull columns about it. It is listed below from the bottom up.

.. csv-table::
   :header: Row, Centre, Left columns (mirrored on the right)

   1, level-shift array XSHIFT, reset gates and the common-mode pull (edge)
   2, sinks XSINK, "boosters XBLA, XBPA, XBTA; pulls XQA, XQN (edge)"
   3, sense array XSENSE,
   4, tail XTAIL,
   5, input pair XPAIR,
   6, "folding sources XFOLD, drawn upside down",

The long mirrors are folded over rows by the cascode mirror generator's rows
option (FURL primitives datasheet). The schematic generator chooses the row
count of each group, and the dummies that it needs, so that no unit lies further
than about 18 um from a tap of its ring. An odd unit count per branch and row
gets a centre dummy, about which both branches are balanced. The sink cascodes
of furl_ota_hold have one unit per branch, which no row can centre, so the
structure check holds their rows' dummies and not their centroid.

.. csv-table::
   :header: Variant, Source rows x units a row, Cascode rows x units a row, Dummies a row

   furl_mirror_cascode__x2_tail, 8 x 12, , 2
   furl_mirror_cascode__x2_fold, 16 x (6 + 6), 4 x (4 + 4), 2
   furl_mirror_cascode__x2_sink, 24 x (2 + 2), 1 x (2 + 2), 2
   furl_mirror_cascode__hold_tail, 2 x 9, , 2
   furl_mirror_cascode__hold_fold, 2 x (9 + 9), 1 x (9 + 9), 3 (centre dummy)
   furl_mirror_cascode__hold_sink, 3 x (3 + 3), 1 x (1 + 1), "3 (centre dummy), 2"

Each pin of an instance is brought up to Metal4 by a via stack on a spot of its
metal that clears the primitive's own wiring, and joined to the routing grid
(0.56 um tracks, Metal4 vertical and Metal5 horizontal) by one Metal4 block. The
summing nodes are routed first, with a free track on each side, and the ports
lie on the cell edges beside the instance that they serve, with the inputs on
either side of the pair.

Both cells are DRC clean on the kit's full deck, match their schematics in LVS
with pins and device sizes, and pass the structure check with every ring, every
row's end dummies and the centroids of the input pairs, folding sources, PMOS
cascodes, sinks and (furl_ota only) NMOS cascodes. ``make signoff-layout`` runs
sign-off's DRC, LVS and extraction with the OTA layouts and is part of CI. The
whole sign-off run keeps the OTA benches on the schematics, because their
extracted settling misses the schematic budgets that its goals hold (below).

The cells and their area against the plan are listed below. Architecture section
4.9 gives the two OTAs, the comparators, the bias and the switches about 120 x
100 um together, of the stage's 0.04 mm2 stretch row.

.. csv-table::
   :header: Cell, Size (um), Area (um2)

   furl_ota, 166.48 x 386.00, "64,261"
   furl_ota_hold, 114.40 x 159.20, "18,212"
   share of the plan for all amplifiers and the rest, 120 x 100, "12,000"

Both cells miss their share by a factor of about seven. Most of furl_ota is the
folded rows of the folding sources and sinks (units of 0.445 and 0.6 um width,
each row with its end dummies, gate line, channel and rail bar) and the
level-shift array of 26 units, 152.6 x 54.0 um, whose channels are those of the
stage's main array.

5.11.1 Extracted benches
~~~~~~~~~~~~~~~~~~~~~~~~

``make extracted`` runs the OTA benches with both OTA cells extracted by
sign-off (parasitic capacitance, no wire resistance) and furl_bias on its
schematic. The longest routed wire is about 400 um of 0.2 um Metal4 or Metal5,
about 40 ohm, which with the 1.3 pF output load gives a time constant of 0.05
ns, so wire resistance is left out. The figures of that run beside those of the
schematics (CI sign-off run) are listed below.

.. csv-table::
   :header: Figure, tt, ss_cold, ss_hot, ff_cold, ff_hot

   "DC gain, schematic (dB)", 73.55, 76.10, 71.73, 75.36, 70.34
   "DC gain, extracted (dB)", 73.55, 76.10, 71.73, 75.36, 70.35
   "phase margin, schematic (deg)", 90.10, 90.16, 90.27, 89.88, 90.17
   "phase margin, extracted (deg)", 89.72, 89.85, 89.95, 89.43, 89.76
   "hold loop gain, extracted (dB)", 74.42, 76.54, 72.78, 76.00, 71.39
   "hold phase margin, extracted (deg)", 88.93, 89.25, 89.26, 88.51, 88.77
   "ota_settle, schematic (ns)", 265.08, 326.30, 309.15, 224.09, 223.95
   "ota_settle, extracted (ns)", 280.58, 345.47, 327.10, 236.96, 236.27
   "ota_hold_settle, schematic (ns)", 293.7, 425.5, 335.4, 263.4, 220.4
   "ota_hold_settle, extracted (ns)", 315.05, 455.50, 360.45, 279.80, 237.17
   "hold static error, extracted (%)", 0.048, 0.041, 0.051, 0.049, 0.066
   "wake residue difference, schematic (mV)", 0.060, 0.059, 0.137, 0.039, 0.137
   "wake residue difference, extracted (mV)", 0.028, 0.129, 0.027, 0.057, 0.300
   "wake strobe difference, extracted (mV)", 0.059, 2.071, 0.119, 0.052, 0.076
   "wake chain error, extracted (%)", 0.248, 0.239, 0.286, 0.232, 0.339

The gains do not move, because the parasitics add no conductance. The settling
slows by 5 to 8 % at every corner, so furl_ota misses its 330 ns budget at
ss_cold by 15.5 ns and furl_ota_hold its 450 ns budget at ss_cold by 5.5 ns. The
held value at the first strobe after wake-up differs by 2.07 mV at ss_cold
against the 1 mV row. The hold there is still 60 mV from its final value at the
strobe in the full-scale step, so a slower hold moves it.

The largest time step of ota_settle was raised from 0.1 to 0.5 ns, and that of
ota_hold_settle and ota_wake from 0.2 to 0.5 ns, because the extracted
furl_ota took five minutes a corner at 0.1 ns and one minute at 0.5 ns. The
figures before and after are listed below, each from a run of the same
netlists.

.. csv-table::
   :header: Figure, Corner, Before, After

   "ota_settle, extracted layout 3 (ns)", ss_cold, 358.16, 358.18
   "ota_hold_settle, schematic (ns)", ss_cold, 425.55, 425.60
   "ota_hold_settle, schematic (ns)", tt, 293.66, 293.74
   "hold static error, schematic (%)", ff_hot, 0.0425, 0.0429
   "wake residue difference, schematic (mV)", ff_hot, 0.1370, 0.1385
   "wake strobe difference, schematic (mV)", ff_hot, 0.0171, 0.0173
   "wake chain error, schematic (%)", ff_hot, 0.2584, 0.2601

5.11.2 Settling after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ota_hold_settle and ota_settle at ss_cold on copies of the extracted
netlists, with the capacitors of chosen nets removed, locate the loss. The
wiring capacitance of the two outputs accounts for all of it, and that of the
folding nodes, booster nodes and common-mode nodes for none. The table below
lists the runs.

.. csv-table::
   :header: Netlist, furl_ota (ns), furl_ota_hold (ns)

   schematic, 326.3, 425.5
   extracted (layout 3 for furl_ota_hold),, 457.1
   "... without the output wiring",, 425.4
   "... without the folding node wiring",, 461.9
   "... without the booster wiring",, 455.6
   "... without the common-mode wiring",, 452.2
   extracted (layout 5 for furl_ota), 345.7,
   "... output wiring halved", 334.8,
   "... sense capacitors halved to 50 fF", 333.2,
   "... both", 321.5,

The layout attempts are listed below. Each was extracted and run at ss_cold.

.. csv-table::
   :header: Layout, Change, "furl_ota output (fF)", furl_ota (ns), furl_ota_hold (ns)

   1, "first routing, one-track bus pitch in the folded rows, one common-mode array", 229, 371.9, "466.0, with a static error of 22.8 %"
   2, "ports beside their instances, a free track beside the summing nodes", , , 461.8
   3, "three tracks between the buses and joiners of two nets", 156, 358.2, 457.1
   4, sense capacitors in an array of their own, 115, 348.5, 455.5
   5, "output pins of the folding sources and sinks facing each other", 95, 345.7, 455.3
   6, "layout 5 as drawn now, with the router's access zone a Metal4 block and the split gate lines of the sinks 0.22 um apart (M1.e)", , 345.5, 455.5

The first layout coupled 5.9 fF from rst to the summing node inp and 2.1 fF from
pd, and the held value carried a static error of 18.6 to 22.8 %. Layout 2 moved
the ports, and no summing node couples to rst or pd since. The remaining output
wiring is the sense array's (32 fF each, of which 12.7 fF between the two
outputs, from tracks of the two groups side by side), the PMOS cascode rows of
the folding sources (31 to 35 fF) and the NMOS cascode rows of the sinks (18
fF). Halving the output wiring alone leaves furl_ota at 334.8 ns, so the layout
cannot reach the schematic budget by itself, and the 330 ns budget had 3.7 ns of
margin on the schematic. More gm is not on hand: 5 % more current in furl_ota
costs about 2.2 uA at ff_hot, where the current row leaves about 0.8 uA (section
5.9). The runs above point to a leaner sense array with smaller sense
capacitors, which changes the common-mode loop's gain (its output common mode
rose from 46 to 78 mV in the run with 50 fF) and needs its own design and
review.

5.11.3 Monte Carlo
~~~~~~~~~~~~~~~~~~

The ota_mc bench is the DC part of ota_ac: furl_ota biased by furl_bias in the
x2 network, closed at DC through inductors. Its offset_mv is the differential
output at a zero level, which is the input-referred offset within 1/A, and
dc_gain_db is the smallest gain at the three levels. The bench holds the
output common mode at vcm through a servo on nbs, so its figures hold only
with the output common mode held at vcm by the bench, and it does not cover the
mismatch of the common-mode loop (section 6). Sign-off runs 40 fixed-seed
samples at tt on the schematics (rows ota_mc_gain, every sample at least 60 dB,
and ota_mc_offset, sigma at most 4 mV). ``make extracted`` runs the same 40
samples with the OTA cells extracted. The figures are listed below.

.. csv-table::
   :header: Run, "Smallest gain, output common mode held at vcm (dB)", Offset sigma (mV), Largest offset (mV)

   "40 samples, schematics (signoff sim ... ota_mc --schematic --samples 40)", 70.46, 2.07, 4.64
   "40 samples, extracted OTA cells (make extracted)", 70.29, 1.93, 4.40
   "200 samples, schematics, a score outside CI (signoff sim ... --samples 200)", 69.49, 1.93, 5.72

5.11.4 Planted cascode fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The [[fault]] ota_cascode_l_min applies tests/faults/ota_cascode_l_min.patch,
which sets every cascode length of both OTA cells to 0.13 um in the sizes file,
and remakes the schematics, netlists and layouts from it. It must fail
spec:ota_dc_gain. In ``signoff run signoff/furl.toml --only faults`` it was
caught: the smallest gain fell to 51.75 dB at ff_hot and missed 60 dB at all
five corners (51.75 to 55.66 dB), on the schematics, since the whole sign-off
keeps the OTA benches there. The layouts are drawn from the faulted sizes in
the same build.

6. Open items
=============

The following items are not done yet:

- the settling of the extracted OTA cells, 345.5 ns at ss_cold against the
  330 ns budget of furl_ota and 455.5 ns against the 450 ns of furl_ota_hold,
  and the wake strobe difference of 2.07 mV at ss_cold (section 5.11.2). Until
  it is mended the whole sign-off runs the OTA benches on the schematics, and
  the OTA layouts are signed off in DRC and LVS by ``make signoff-layout``.
- the area of the OTA cells, about seven times their share of the plan
  (section 5.11).
- the layout of furl_bias, and ota_wake on its extracted netlist (plan
  step 5e).
- furl_bias, which still places kit devices directly. The specification's rule
  of the five primitives binds the OTA cells.
- ota_wake on the extracted netlists, once the bias and the OTAs are laid
  out (section 7.8 of the architecture).
- the wake-up after a sleep entered from a running stage, which fails at
  ss_cold, because the inner nodes of the sink reset replicas keep their
  running levels through power-down (section 5.9).
- the wake-up in mismatch: 2 of 40 samples miss the 0.4 mV residue difference
  (section 5.9.3), and the copies leave steps of 12.9 mV sigma on the x2 sink
  reset line.
- the kick at the end of the one-shot on the PMOS cascode lines, about 30 and
  63 mV at tt, which the wake-up estimate does not contain (section 3.12).
- the start-up fault at ff_hot, where leakage starts the loop without the
  injector, so ota_wake cannot catch it there (section 5.9.2).
- the one-shot, which the stage's sequencer must time from the clock to end
  90 ns before the hold OTA's first reset ends, with a stated spread (FURL
  design review, section 6, G3).
- the power-down current of furl_bias with both OTAs, about 55 nA at ff and
  27 C against the 50 nA budget of section 4.7 of the architecture (section
  3.13).
- the hold bench's switches, which are ideal elements with a fixed
  on-resistance (section 5.8), so the charge injection of the stage's switches
  is left to the stage benches.
- the folding sources, which carry 5 to 10 % less than the tail (section 5.4),
  so a fully steered pair takes the difference from the cascode branch while
  slewing. A diode finger run at the folding source's Vds would restore the
  whole tail current, at about 1 uA more at tt.
- the output common mode, 20 to 37 mV above vcm at every corner but ss_hot
  (section 5.3).
- the supply current at ff_hot against the 57 uA rule (section 5.6). The
  sizing code's mean of 61.52 uA misses the 60 uA, and the bench figures give
  about 59.2 uA with the wake charge (section 5.9). Two changes that were not tried would take current back: the
  boosters of furl_ota_hold at one line current instead of three (about
  0.9 uA at ff_hot, with a gate load a fifth of the x2 booster's), and a reset
  of the former x2 feedback capacitor's bottom plate to vcm in the non-overlap
  before the inversion cycle's hold, which removes the 11 to 17 % of section 5.8
  and would let the hold return to 16 line currents. The second changes the
  stage's switch sequence and needs a design review first.
- the settling margin of furl_ota at ss_cold, 3.7 ns against the 330 ns row
  with the extracted array's 90 fF on each summing node (section 5.3).
- the ota_ac bench's network capacitors, which are ideal elements, so its
  unity gain and phase margin do not follow the capacitor corner. Its gains do
  not depend on them.
- the mismatch of the reference lines and of the common-mode loop (FURL design
  review, section 4, e3). With the switched-capacitor loop, mismatch moves the
  x2 output common level far enough that the gain at the range ends falls below
  60 dB at ff_hot. In a probe outside CI the samples put that level 144 mV
  above and 122 mV below vcm, the gain at -R and +R fell to about 47 dB in the
  worst sample, and a 0.9 R residue came out 1.1 to 1.5 % short against 0.17 %
  without mismatch. The sink reset line comes from a replica of single narrow
  fingers, and the loop corrects its error through a divider of about 1/8 (FURL
  design review, section 6, G2). ota_mc does not cover this (section 5.11.3).
  No binding row is missed, because the gain row binds at the corners and gain
  error is a stretch row.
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
