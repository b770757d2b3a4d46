* ota_settle    settling of furl_ota in the x2 amplify phase, steps of +0.9R and -0.9R
*
* furl_ota, biased by furl_bias, in the amplify-phase network of the x2 stage:
* on each side a feedback capacitor C4 from the output to the summing node, the
* sampling capacitors C1 and C2 (together 2C) from the summing node to their
* bottom plates, C3 to vcm, the top-plate wiring (90 fF, the extracted array's
* load on the summing node), and at each output the specified 1 pF with the
* sample-and-hold capacitor and 80 fF of wiring.
*
* Reset phase, the x2 stage's 520 ns sampling phase: the bench holds both
* outputs and both summing nodes at vcm, and the OTA's common-mode loop is reset
* (rst high). At its end the bench switches open and rst falls, so the
* common-mode loop runs on the charge that the reset left. After 20 ns of
* non-overlap the amplify phase starts at tstep: the bottom plates of C1 and C2
* move by 0.9R/4, in opposite senses on the two sides, which asks the
* differential output to step from 0 to +0.9R (or -0.9R).
*
* settle_ns is the time from tstep until the differential output stays within
* 0.1 % of the step of its final value (the value 1.2 us after the step), the
* larger of the two steps. The bench also prints the final output common mode
* against vcm and the static error of the step against the ideal 0.9R.

.option reltol=1e-4
.param full=0.4 step=0.9 sign=1
.param load={1p + 80f}
.param drive={step * full / 4}
.param tres=520n tstep=540n tend=1.74u

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vcm   vcm  0 {vdd/2}
Vpd   pd   0 0
Vwake wake 0 0
Vrst  rst  0 pwl(0 {vdd} {tres} {vdd} {tres + 1n} 0)
Vph   ph   0 pwl(0 1 {tres} 1 {tres + 1n} 0)

Xbias pd wake nbt_x2 pbf_x2 pbc_x2 nbs_x2 nbt_hold pbf_hold pbc_hold nbs_hold pbb vbr vdd vss furl_bias
Xdut  inp inn outp outn vcm nbt_x2 pbf_x2 pbc_x2 pbb vbr nbs_x2 rst pd vdd vss furl_ota

* bench switches of the reset phase
.model bench_switch sw vt=0.5 vh=0.1 ron=100 roff=1e14
Soa outn vcm ph 0 bench_switch
Sob outp vcm ph 0 bench_switch
Sia inp  vcm ph 0 bench_switch
Sib inn  vcm ph 0 bench_switch

* Every capacitor of the network is drawn from two cap_cmim half units, as in
* the array, so that it follows the corner's capacitor section.

* side a: outn feeds back to inp, and the sample-and-hold capacitor to vcm
XCfa1 inp outn cap_cmim w=9.075e-6 l=9.075e-6
XCfa2 inp outn cap_cmim w=9.075e-6 l=9.075e-6
XCsa1 inp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa2 inp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa3 inp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa4 inp ba cap_cmim w=9.075e-6 l=9.075e-6
XCra1 inp vcm cap_cmim w=9.075e-6 l=9.075e-6
XCra2 inp vcm cap_cmim w=9.075e-6 l=9.075e-6
Cwa inp  0 90f
Cla outn 0 {load}
XCha1 vcm outn cap_cmim w=9.075e-6 l=9.075e-6
XCha2 vcm outn cap_cmim w=9.075e-6 l=9.075e-6
Vba ba 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 + sign * drive})

* side b: outp feeds back to inn
XCfb1 inn outp cap_cmim w=9.075e-6 l=9.075e-6
XCfb2 inn outp cap_cmim w=9.075e-6 l=9.075e-6
XCsb1 inn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb2 inn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb3 inn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb4 inn bb cap_cmim w=9.075e-6 l=9.075e-6
XCrb1 inn vcm cap_cmim w=9.075e-6 l=9.075e-6
XCrb2 inn vcm cap_cmim w=9.075e-6 l=9.075e-6
Cwb inn  0 90f
Clb outp 0 {load}
XChb1 vcm outp cap_cmim w=9.075e-6 l=9.075e-6
XChb2 vcm outp cap_cmim w=9.075e-6 l=9.075e-6
Vbb bb 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep + 1n} {vdd/2 - sign * drive})

.control
  let times = vector(2)
  let steps = vector(2)
  let modes = vector(2)
  let errors = vector(2)
  let index = 0
  while index < 2
    if index = 1
      alterparam sign = -1
      reset
    end
    tran 0.5n 1.74u
    let vo = v(outp) - v(outn)
    let vm = (v(outp) + v(outn)) / 2 - v(vcm)
    meas tran vfinal find vo at = 1.74u
    meas tran vbefore find vo at = 539n
    meas tran cmfinal find vm at = 1.74u
    let moved = vfinal - vbefore
    let band = 1e-3 * abs(moved)
    let outside = abs(vo - vfinal) - band
    meas tran tin when outside = 0 cross = last
    let times[index] = (tin - 540n) * 1e9
    let steps[index] = moved * 1000
    let modes[index] = cmfinal * 1000
    let errors[index] = 100 * (abs(moved) / 0.36 - 1)
    destroy
    let index = index + 1
  end
  let settle_ns = vecmax(times)
  let settle_pos_ns = times[0]
  let settle_neg_ns = times[1]
  let step_pos_mv = steps[0]
  let step_neg_mv = steps[1]
  let cm_pos_mv = modes[0]
  let cm_neg_mv = modes[1]
  let static_error_pos_pct = errors[0]
  let static_error_neg_pct = errors[1]
  print settle_ns settle_pos_ns settle_neg_ns step_pos_mv step_neg_mv
  print cm_pos_mv cm_neg_mv static_error_pos_pct static_error_neg_pct
.endc

.end
