* ota_hold_settle    furl_ota_hold in the flip-around hold, first and inversion cycles
*
* furl_ota_hold, biased by furl_bias, in the sample-and-hold network of the
* stage. In the sampling phase (0 to 440 ns, the x2 stage's amplify phase) the
* bottom plate of each hold capacitor takes its signal while its top plate, the
* OTA input, sits at vcm. The OTA outputs are held at vcm and the common-mode
* loop is reset (rst high). After 20 ns of non-overlap the hold phase starts at
* 460 ns: each hold capacitor's bottom plate is switched to the output on its
* own side, so the capacitor that took the signal closes the loop around the
* OTA. The hold is stretched to 1 us so that the final value is the settled one.
*
* At each output the hold drives the two x2 capacitors that sample in the next
* cycle (their top plates on vcm), two comparator inputs, wiring and the off
* switches. Each summing node carries the top-plate wiring and an off switch.
* The hold and x2 capacitors are each two cap_cmim half units, as in the
* array, so that they follow the corner's capacitor section.
*
* First cycle (inv = 0): the hold capacitors take the converter input and the
* x2 capacitors start empty. Inversion cycle (inv = 1): the x2 stage holds the
* first residue, so each hold capacitor takes the x2 output of the other side,
* and the capacitor that was the x2 feedback capacitor still carries the
* residue when it joins the hold's load, as the rotation leaves it.
*
* settle_ns is the time from the start of the hold until the differential
* output stays within 0.1 % of its final value, the largest over the runs.
* The static error is the final value against the sampled value (the negated
* x2 output in the inversion cycle), and the strobe error is the held value
* 250 ns into the hold, where the comparators decide, against the final value.
* The last run holds 2 mV above the upper comparator threshold, where a slow
* hold would change a decision.

.option reltol=1e-4
.param level=0.4 inv=0
.param tsample=440n thold=460n

* Output load: comparator inputs, wiring and three switches. The wiring is the
* array's bottom-plate wiring of C_SH and of the two x2 capacitors with the most
* (128 fF in the extracted array) and 22 fF of routing. The summing node holds
* the array's top-plate load of C_SH (21 fF), 9 fF of routing and the off
* reset switch.
.param comparators=40f wiring=150f switches=27f
.param summing=30f reset_switch=9f

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vcm   vcm  0 {vdd/2}
Vpd   pd   0 0
Vwake wake 0 0
Vrst  rst  0 pwl(0 {vdd} {tsample} {vdd} {tsample + 1n} 0)
Vphs  phs  0 pwl(0 1 {tsample} 1 {tsample + 1n} 0)
Vphh  phh  0 pwl(0 0 {thold} 0 {thold + 1n} 1)

Xbias pd wake nbt_x2 pbf_x2 pbc_x2 nbs_x2 nbt_hold pbf_hold pbc_hold nbs_hold pbb vbr vdd vss furl_bias
Xdut  sp sn outp outn vcm nbt_hold pbf_hold pbc_hold pbb vbr nbs_hold rst pd vdd vss furl_ota_hold

* signals: converter input, or the x2 outputs of the cycle before, crossed
Vtp take_p 0 {vdd/2 + (1 - 2 * inv) * level / 2}
Vtn take_n 0 {vdd/2 - (1 - 2 * inv) * level / 2}
Vfp feed_p 0 {vdd/2 + inv * level / 2}
Vfn feed_n 0 {vdd/2 - inv * level / 2}

.model bench_switch sw vt=0.5 vh=0.1 ron=2k roff=1e14

* side p: the capacitor that took take_p closes from outp back to inn
XChp1 sn  bp cap_cmim w=9.075e-6 l=9.075e-6
XChp2 sn  bp cap_cmim w=9.075e-6 l=9.075e-6
Sbp1  bp  take_p phs 0 bench_switch
Sbp2  bp  outp   phh 0 bench_switch
Stn   sn  vcm    phs 0 bench_switch
Sop   outp vcm   phs 0 bench_switch
Cwn   sn  0 {summing + reset_switch}

* side n
XChn1 sp  bn cap_cmim w=9.075e-6 l=9.075e-6
XChn2 sp  bn cap_cmim w=9.075e-6 l=9.075e-6
Sbn1  bn  take_n phs 0 bench_switch
Sbn2  bn  outn   phh 0 bench_switch
Stp   sp  vcm    phs 0 bench_switch
Son   outn vcm   phs 0 bench_switch
Cwp   sp  0 {summing + reset_switch}

* x2 capacitors of the next cycle on side p: the former feedback one (f) and
* the former sampling one (s), top plates on vcm
XCfp1 tfp bfp cap_cmim w=9.075e-6 l=9.075e-6
XCfp2 tfp bfp cap_cmim w=9.075e-6 l=9.075e-6
XCsp1 tsp bsp cap_cmim w=9.075e-6 l=9.075e-6
XCsp2 tsp bsp cap_cmim w=9.075e-6 l=9.075e-6
Rtfp  tfp vcm 2k
Rtsp  tsp vcm 2k
Sfp1  bfp feed_p phs 0 bench_switch
Ssp1  bsp vcm    phs 0 bench_switch
Sfp2  bfp outp   phh 0 bench_switch
Ssp2  bsp outp   phh 0 bench_switch
Clp   outp 0 {comparators + wiring + switches}

* the same on side n
XCfn1 tfn bfn cap_cmim w=9.075e-6 l=9.075e-6
XCfn2 tfn bfn cap_cmim w=9.075e-6 l=9.075e-6
XCsn1 tsn bsn cap_cmim w=9.075e-6 l=9.075e-6
XCsn2 tsn bsn cap_cmim w=9.075e-6 l=9.075e-6
Rtfn  tfn vcm 2k
Rtsn  tsn vcm 2k
Sfn1  bfn feed_n phs 0 bench_switch
Ssn1  bsn vcm    phs 0 bench_switch
Sfn2  bfn outn   phh 0 bench_switch
Ssn2  bsn outn   phh 0 bench_switch
Cln   outn 0 {comparators + wiring + switches}

.control
  * first cycle at +R and -R, inversion cycle at +/-0.95R, +/-R and at a
  * held value 2 mV above the upper comparator threshold
  let levels = vector(7)
  let kinds = 0 * vector(7)
  let levels[0] = 0.4
  let levels[1] = -0.4
  let levels[2] = 0.38
  let levels[3] = -0.38
  let levels[4] = 0.4
  let levels[5] = -0.4
  let levels[6] = -0.102
  let kinds[2] = 1
  let kinds[3] = 1
  let kinds[4] = 1
  let kinds[5] = 1
  let kinds[6] = 1
  let times = vector(7)
  let statics = vector(7)
  let statics_pct = vector(7)
  let strobes = vector(7)
  let modes = vector(7)
  let index = 0
  while index < 7
    let value = levels[index]
    let kind = kinds[index]
    alterparam level = $&value
    alterparam inv = $&kind
    reset
    tran 0.5n 1.46u
    let vo = v(outp) - v(outn)
    let vm = (v(outp) + v(outn)) / 2 - v(vcm)
    meas tran vfinal find vo at = 1.46u
    meas tran vstrobe find vo at = 710n
    meas tran cmfinal find vm at = 1.46u
    let band = 1e-3 * abs(vfinal)
    let outside = abs(vo - vfinal) - band
    meas tran tin when outside = 0 cross = last
    let ideal = (1 - 2 * kind) * value
    let times[index] = (tin - 460n) * 1e9
    let statics[index] = (vfinal - ideal) * 1000
    let statics_pct[index] = 100 * (vfinal / ideal - 1)
    let strobes[index] = (vstrobe - vfinal) * 1000
    let modes[index] = cmfinal * 1000
    destroy
    let index = index + 1
  end

  let settle_first_pos_ns = times[0]
  let settle_first_neg_ns = times[1]
  let settle_inv95_pos_ns = times[2]
  let settle_inv95_neg_ns = times[3]
  let settle_inv_pos_ns = times[4]
  let settle_inv_neg_ns = times[5]
  let first = vector(2)
  let first[0] = times[0]
  let first[1] = times[1]
  let settle_first_ns = vecmax(first)
  let inverted = vector(5)
  let inverted[0] = times[2]
  let inverted[1] = times[3]
  let inverted[2] = times[4]
  let inverted[3] = times[5]
  let inverted[4] = times[6]
  let settle_inverted_ns = vecmax(inverted)
  let settle_ns = vecmax(times)
  print settle_ns settle_first_ns settle_inverted_ns
  print settle_first_pos_ns settle_first_neg_ns settle_inv95_pos_ns settle_inv95_neg_ns
  let settle_threshold_ns = times[6]
  print settle_inv_pos_ns settle_inv_neg_ns settle_threshold_ns

  let static_first_pos_mv = statics[0]
  let static_first_neg_mv = statics[1]
  let static_inv95_pos_mv = statics[2]
  let static_inv95_neg_mv = statics[3]
  let static_inv_pos_mv = statics[4]
  let static_inv_neg_mv = statics[5]
  let static_error_pct = vecmax(abs(statics_pct))
  let static_error_mv = vecmax(abs(statics))
  print static_error_pct static_error_mv
  print static_first_pos_mv static_first_neg_mv static_inv95_pos_mv static_inv95_neg_mv
  let static_threshold_mv = statics[6]
  print static_inv_pos_mv static_inv_neg_mv static_threshold_mv

  let strobe_first_pos_mv = strobes[0]
  let strobe_first_neg_mv = strobes[1]
  let strobe_inv95_pos_mv = strobes[2]
  let strobe_inv95_neg_mv = strobes[3]
  let strobe_inv_pos_mv = strobes[4]
  let strobe_inv_neg_mv = strobes[5]
  let strobe_threshold_mv = strobes[6]
  let strobe_error_mv = vecmax(abs(strobes))
  print strobe_error_mv strobe_threshold_mv
  print strobe_first_pos_mv strobe_first_neg_mv strobe_inv95_pos_mv strobe_inv95_neg_mv
  print strobe_inv_pos_mv strobe_inv_neg_mv

  let cm_first_mv = modes[0]
  let cm_inv_mv = modes[4]
  print cm_first_mv cm_inv_mv
.endc

.end
