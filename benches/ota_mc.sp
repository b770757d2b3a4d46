* ota_mc    DC gain and input offset of furl_ota, one mismatch sample per run
*
* The DC part of the ota_ac bench: furl_ota, biased by furl_bias, in the x2
* amplify-phase network, with an inductor from each output to its summing node
* that closes the loop at DC only and a source that sets the differential output
* to -R/2, 0 or +R/2. The common-mode loop is held in reset and a DC-only loop
* through the nbs port stands in for the level-shift capacitor's charge.
*
* At DC the loop ties each input to the opposite output, so with a zero level
*   v(outp) - v(outn) = A / (1 + A) Vos
* and offset_mv is the input-referred offset within 1 / A. The open-loop gain
* at each level is read at 1 Hz from a differential source in series with each
* input. dc_gain_db is the smallest of the three, as in ota_ac.

.param unit=250f full=0.4
.param load={1p + unit + 80f}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vcm   vcm  0 {vdd/2}
Vpd   pd   0 0
Vwake wake 0 0
Vrst  rst  0 {vdd}

Xbias pd wake nbt_x2 pbf_x2 pbc_x2 nbs_x2 nbt_hold pbf_hold pbc_hold nbs_hold pbb vbr vdd vss
+     furl_bias
Xdut  inp inn outp outn vcm nbt_x2 pbf_x2 pbc_x2 pbb vbr nbs rst pd vdd vss furl_ota

* common-mode loop at DC through the sink reset port
Bcm  ncm 0 v = max(0, min({vdd}, v(nbs_x2) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))))
Rcm  ncm nbs 1e6
Ccm  nbs 0 1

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

.control
  let levels = vector(3)
  let levels[0] = -0.2
  let levels[1] = 0
  let levels[2] = 0.2
  let gains = vector(3)
  let outs = vector(3)
  let index = 0
  while index < 3
    let half = levels[index] / 2
    alter vsa dc = $&half
    let nhalf = -half
    alter vsb dc = $&nhalf
    op
    let outs[index] = v(outp) - v(outn)
    ac lin 1 1 1
    let gains[index] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    destroy
    let index = index + 1
  end
  let dc_gain_db = vecmin(gains)
  let gain_neg_db = gains[0]
  let gain_mid_db = gains[1]
  let gain_pos_db = gains[2]
  let offset_mv = outs[1] * 1000
  print dc_gain_db gain_neg_db gain_mid_db gain_pos_db offset_mv
.endc

.end
