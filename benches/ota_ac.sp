* ota_ac    open-loop DC gain and loop gain of furl_ota in the x2 feedback network
*
* furl_ota is biased by furl_bias and sits in the amplify-phase network of the
* x2 stage: on each side a feedback capacitor C4 from the output to the summing
* node, the two sampling capacitors C1 and C2 and the reference capacitor C3 from
* the summing node to AC ground, 90 fF of wiring load on the summing node (the
* extracted array's), and at each output the specified 1 pF with the
* sample-and-hold capacitor and 80 fF of wiring.
*
* DC: an inductor from each output to its summing node closes the loop at DC only,
* with a source that sets the differential output to -R/2, 0 or +R/2. The
* common-mode loop is held in its reset phase (rst high), and a DC-only loop
* through the nbs port stands in for the charge that the level-shift capacitor
* holds in the active phase: a DC solution can't hold that charge. A differential
* signal moves neither the sense node nor the sink gates, so the differential
* figures are those of the active phase.
*
* AC: a differential source in series with each OTA input breaks the loop.
*   open-loop gain   A = (v(outp) - v(outn)) / (v(inp) - v(inn)), at 1 Hz
*   loop gain        T = -(v(xa) - v(xb)) / (v(inp) - v(inn))
*   phase margin     180 degrees plus the phase of T where |T| = 1
*
* furl_ota_hold runs beside it on the same bias, in the flip-around hold network
* of the sample-and-hold: its capacitor C from the output to the summing node,
* 39 fF of wiring and switch on the summing node, and at each output the two x2
* capacitors, comparator inputs, wiring and switches of the ota_hold_settle
* bench (717 fF).
* Its loop is measured at a differential output of 0 in a second AC run, with
* the x2 sources off, and idd_ua is the supply current of the bias and both
* OTAs at that operating point.
*
* Prints dc_gain_db, the smallest of the three gains, phase_margin_deg, the
* smallest of the three margins, and each level's figures. cm_gate_shift_mv is
* the step from the sink reset line to the sink gate that the DC loop needed at
* a differential output of 0; the level-shift capacitor has to give the same
* step in the active phase, through a division of about 14 from the output
* common mode.

.param unit=250f full=0.4
.param load={1p + unit + 80f}
.param hold_load=717f

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vcm   vcm  0 {vdd/2}
Vpd   pd   0 0
Vwake wake 0 0
Vrst  rst  0 {vdd}

Xbias pd wake nbt_x2 pbf_x2 pbc_x2 nbs_x2 nbt_hold pbf_hold pbc_hold nbs_hold pbb vbr vdd vss
+     furl_bias
Xdut  inp inn outp outn vcm nbt_x2 pbf_x2 pbc_x2 pbb vbr nbs rst pd vdd vss furl_ota

Xhold hinp hinn houtp houtn vcm nbt_hold pbf_hold pbc_hold pbb vbr hnbs rst pd vdd vss furl_ota_hold

* common-mode loops at DC through the sink reset ports
Bcm  ncm 0 v = max(0, min({vdd}, v(nbs_x2) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))))
Rcm  ncm nbs 1e6
Ccm  nbs 0 1
Bhcm hncm 0 v = max(0, min({vdd}, v(nbs_hold) + 20 * ((v(houtp) + v(houtn)) / 2 - v(vcm))))
Rhcm hncm hnbs 1e6
Chcm hnbs 0 1

* side a: outn feeds back to inp
Cfa  outn xa {unit}
Csa  xa   vcm {2 * unit}
Cra  xa   vcm {unit}
Cwa  xa   0 90f
Cla  outn 0 {load}
Via  inp  xa dc 0 ac 0.5
Vsa  sa   outn dc 0
La   sa   xa 1e9

* side b: outp feeds back to inn
Cfb  outp xb {unit}
Csb  xb   vcm {2 * unit}
Crb  xb   vcm {unit}
Cwb  xb   0 90f
Clb  outp 0 {load}
Vib  inn  xb dc 0 ac 0.5 180
Vsb  sb   outp dc 0
Lb   sb   xb 1e9

* hold OTA, side a: houtn feeds back to hinp
Chfa houtn hxa {unit}
Chwa hxa   0 39f
Chla houtn 0 {hold_load}
Vhia hinp  hxa dc 0 ac 0
Vhsa hsa   houtn dc 0
Lha  hsa   hxa 1e9

* hold OTA, side b
Chfb houtp hxb {unit}
Chwb hxb   0 39f
Chlb houtp 0 {hold_load}
Vhib hinn  hxb dc 0 ac 0
Vhsb hsb   houtp dc 0
Lhb  hsb   hxb 1e9

.control
  let levels = vector(3)
  let levels[0] = -0.2
  let levels[1] = 0
  let levels[2] = 0.2
  let gains = vector(3)
  let margins = vector(3)
  let unity = vector(3)
  let outs = vector(3)
  let shifts = vector(3)
  let index = 0
  while index < 3
    let half = levels[index] / 2
    alter vsa dc = $&half
    let nhalf = -half
    alter vsb dc = $&nhalf
    op
    let outs[index] = v(outp) - v(outn)
    let shifts[index] = (v(nbs) - v(nbs_x2)) * 1000
    ac dec 40 1 1g
    let vg = v(inp) - v(inn)
    let adb = db((v(outp) - v(outn)) / vg)
    let tdb = db(-(v(xa) - v(xb)) / vg)
    let tph = 180 / pi * cph(-(v(xa) - v(xb)) / vg)
    meas ac fu when tdb = 0
    meas ac phu find tph at = fu
    let gains[index] = adb[0]
    let margins[index] = 180 + phu
    let unity[index] = fu
    destroy
    let index = index + 1
  end
  * the hold OTA at a differential output of 0, the x2 sources off
  alter vsa dc = 0
  alter vsb dc = 0
  alter @via[acmag] = 0
  alter @vib[acmag] = 0
  alter @vhia[acmag] = 0.5
  alter @vhib[acmag] = 0.5
  alter @vhib[acphase] = 180
  op
  let idd_ua = -i(vdd) * 1e6
  print idd_ua
  ac dec 40 1 1g
  let hg = v(hinp) - v(hinn)
  let hadb = db((v(houtp) - v(houtn)) / hg)
  let htdb = db(-(v(hxa) - v(hxb)) / hg)
  let htph = 180 / pi * cph(-(v(hxa) - v(hxb)) / hg)
  meas ac hfu when htdb = 0
  meas ac hphu find htph at = hfu
  let hold_gain_db = hadb[0]
  let hold_margin_deg = 180 + hphu
  let hold_unity_mhz = hfu / 1e6
  print hold_gain_db hold_margin_deg hold_unity_mhz

  let dc_gain_db = vecmin(gains)
  let phase_margin_deg = vecmin(margins)
  let gain_neg_db = gains[0]
  let gain_mid_db = gains[1]
  let gain_pos_db = gains[2]
  let margin_neg_deg = margins[0]
  let margin_mid_deg = margins[1]
  let margin_pos_deg = margins[2]
  let unity_mhz = unity[1] / 1e6
  let out_neg_mv = outs[0] * 1000
  let out_pos_mv = outs[2] * 1000
  let cm_gate_shift_mv = shifts[1]
  print dc_gain_db phase_margin_deg gain_neg_db gain_mid_db gain_pos_db
  print margin_neg_deg margin_mid_deg margin_pos_deg unity_mhz out_neg_mv out_pos_mv
  print cm_gate_shift_mv
.endc

.end
