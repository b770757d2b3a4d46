* ota_wake    furl_bias with both OTAs through the first cycle after pd release
*
* Two copies of the chain run side by side in one transient, so that they
* share every time point: copy a is powered down until t0 and then woken with
* the wake one-shot, copy b keeps pd low throughout and stands for a stage
* that has been running. Before t0 copy b sits in its reset phase, while every
* switch of copy a is open and its OTAs are clamped by pd.
*
* Each chain is the stage's first cycle. In the sampling phase (t0 to
* t0 + 440 ns) the sample-and-hold capacitors take a 0.9R input with their top
* plates and the hold OTA's outputs at vcm, and the hold OTA's common-mode
* loop is reset. After 20 ns of non-overlap the hold OTA holds (flip-around),
* and the x2 stage samples the held value on its two sampling capacitors per
* side. The x2 OTA sits in reset from t0 until the end of the hold. At
* t0 + 1.0 us it amplifies, with the sampling capacitors returned to vcm and
* the reference capacitors stepped for a decision of +1, so its residue is
* twice the held value less R, 0.32 V when every amplifier is exact.
*
* residue_diff_mv is copy a's residue less copy b's at t0 + 1.4 us, and
* strobe_diff_mv the same for the held value at the comparator strobe,
* 250 ns into the hold. chain_error_pct is copy b's residue against 0.32 V. Each time_* figure is the time after t0 from which a
* node of copy a stays within 2 mV of the same node of copy b. The supply
* current is the mean from t0 to t0 + 1.5 us.

.option reltol=1e-4
.param full=0.4 fraction=0.9
.param t0=100n twake=350n
.param tsample={t0 + 440n} thold={t0 + 460n} tend_hold={t0 + 980n} tamp={t0 + 1000n}
.param tstrobe={t0 + 710n} tresidue={t0 + 1400n} tstop={t0 + 1500n}

* loads, as in ota_hold_settle and ota_settle
.param comparators=40f wiring=150f switches=27f summing=30f reset_switch=9f
.param load={1p + 80f} x2_summing=90f

.model bench_switch sw vt={vdd/2} vh=0.1 ron=2k roff=1e14

* ============================================================================
* One chain: bias, sample-and-hold OTA, x2 OTA and their networks
* ============================================================================

.subckt wake_chain pd wake smp hld xsm xrs cvc rvc amp vcm vrefp vrefm take_p take_n vdd vss
Xbias pd wake nbt_x2 pbf_x2 pbc_x2 nbs_x2 nbt_hold pbf_hold pbc_hold nbs_hold pbb vbr vdd vss furl_bias
Xhold sp sn hp hn vcm nbt_hold pbf_hold pbc_hold pbb vbr nbs_hold smp pd vdd vss furl_ota_hold
Xx2   xp xn rp rn vcm nbt_x2 pbf_x2 pbc_x2 pbb vbr nbs_x2 xrs pd vdd vss furl_ota

* hold, side p: the capacitor that took take_p closes from hp back to sn
XChp1 sn  bp cap_cmim w=9.075e-6 l=9.075e-6
XChp2 sn  bp cap_cmim w=9.075e-6 l=9.075e-6
Sbp1  bp  take_p smp 0 bench_switch
Sbp2  bp  hp     hld 0 bench_switch
Ssn   sn  vcm    smp 0 bench_switch
Shp   hp  vcm    smp 0 bench_switch
Cwn   sn  0 {summing + reset_switch}
Clp   hp  0 {comparators + wiring + switches}

* hold, side n
XChn1 sp  bn cap_cmim w=9.075e-6 l=9.075e-6
XChn2 sp  bn cap_cmim w=9.075e-6 l=9.075e-6
Sbn1  bn  take_n smp 0 bench_switch
Sbn2  bn  hn     hld 0 bench_switch
Ssp   sp  vcm    smp 0 bench_switch
Shn   hn  vcm    smp 0 bench_switch
Cwp   sp  0 {summing + reset_switch}
Cln   hn  0 {comparators + wiring + switches}

* x2, side a: summing node xp, feedback from rn, samples hn
XCfa1 xp rn cap_cmim w=9.075e-6 l=9.075e-6
XCfa2 xp rn cap_cmim w=9.075e-6 l=9.075e-6
XCsa1 xp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa2 xp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa3 xp ba cap_cmim w=9.075e-6 l=9.075e-6
XCsa4 xp ba cap_cmim w=9.075e-6 l=9.075e-6
XCra1 xp ra cap_cmim w=9.075e-6 l=9.075e-6
XCra2 xp ra cap_cmim w=9.075e-6 l=9.075e-6
XCha1 vcm rn cap_cmim w=9.075e-6 l=9.075e-6
XCha2 vcm rn cap_cmim w=9.075e-6 l=9.075e-6
Sba1  ba hn   xsm 0 bench_switch
Sba2  ba vcm  cvc 0 bench_switch
Sra1  ra vcm  rvc 0 bench_switch
Sra2  ra vrefm amp 0 bench_switch
Sxa   xp vcm  xrs 0 bench_switch
Sra   rn vcm  xrs 0 bench_switch
Cwa   xp 0 {x2_summing}
Cla   rn 0 {load}

* x2, side b: summing node xn, feedback from rp, samples hp
XCfb1 xn rp cap_cmim w=9.075e-6 l=9.075e-6
XCfb2 xn rp cap_cmim w=9.075e-6 l=9.075e-6
XCsb1 xn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb2 xn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb3 xn bb cap_cmim w=9.075e-6 l=9.075e-6
XCsb4 xn bb cap_cmim w=9.075e-6 l=9.075e-6
XCrb1 xn rb cap_cmim w=9.075e-6 l=9.075e-6
XCrb2 xn rb cap_cmim w=9.075e-6 l=9.075e-6
XChb1 vcm rp cap_cmim w=9.075e-6 l=9.075e-6
XChb2 vcm rp cap_cmim w=9.075e-6 l=9.075e-6
Sbb1  bb hp   xsm 0 bench_switch
Sbb2  bb vcm  cvc 0 bench_switch
Srb1  rb vcm  rvc 0 bench_switch
Srb2  rb vrefp amp 0 bench_switch
Sxb   xn vcm  xrs 0 bench_switch
Srb   rp vcm  xrs 0 bench_switch
Cwb   xn 0 {x2_summing}
Clb   rp 0 {load}
.ends

* ============================================================================
* Sources and the two copies
* ============================================================================

Vss   vss   0 0
Vcm   vcm   0 {vdd/2}
Vrefp vrefp 0 {vdd/2 + full/2}
Vrefm vrefm 0 {vdd/2 - full/2}
Vtp   take_p 0 {vdd/2 + fraction * full/2}
Vtn   take_n 0 {vdd/2 - fraction * full/2}
Vdda  vdda  0 {vdd}
Vddb  vddb  0 {vdd}

* clocks after t0, common to both copies
Vhld  hld 0 pwl(0 0 {thold} 0 {thold + 1n} {vdd})
Vxsm  xsm 0 pwl(0 0 {thold} 0 {thold + 1n} {vdd} {tend_hold} {vdd} {tend_hold + 1n} 0)
Vamp  amp 0 pwl(0 0 {tamp} 0 {tamp + 1n} {vdd})

* copy a: pd released at t0, wake one-shot, switches open before t0
Vpda  pda  0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
Vwka  wka  0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + twake} {vdd} {t0 + twake + 1n} 0)
Vsma  smpa 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {tsample} {vdd} {tsample + 1n} 0)
Vxra  xrsa 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {tend_hold} {vdd} {tend_hold + 1n} 0)
Vcva  cvca 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {tsample} {vdd} {tsample + 1n} 0 {tamp} 0 {tamp + 1n} {vdd})
Vrva  rvca 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {tamp} {vdd} {tamp + 1n} 0)

* copy b: always on, in reset before t0
Vpdb  pdb  0 0
Vwkb  wkb  0 0
Vsmb  smpb 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 1n} 0)
Vxrb  xrsb 0 pwl(0 {vdd} {tend_hold} {vdd} {tend_hold + 1n} 0)
Vcvb  cvcb 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 1n} 0 {tamp} 0 {tamp + 1n} {vdd})
Vrvb  rvcb 0 pwl(0 {vdd} {tamp} {vdd} {tamp + 1n} 0)

Xa pda wka smpa hld xsm xrsa cvca rvca amp vcm vrefp vrefm take_p take_n vdda vss wake_chain
Xb pdb wkb smpb hld xsm xrsb cvcb rvcb amp vcm vrefp vrefm take_p take_n vddb vss wake_chain

.control
  tran 0.2n 1.6u
  let tzero = 100n

  * held value at the strobe and residue at t0 + 1.4 us
  let held_a = v(xa.hp) - v(xa.hn)
  let held_b = v(xb.hp) - v(xb.hn)
  let res_a = v(xa.rp) - v(xa.rn)
  let res_b = v(xb.rp) - v(xb.rn)
  meas tran strobe_a find held_a at = 810n
  meas tran strobe_b find held_b at = 810n
  meas tran residue_a find res_a at = 1.5u
  meas tran residue_b find res_b at = 1.5u
  let strobe_diff_mv = (strobe_a - strobe_b) * 1000
  let residue_diff_mv = (residue_a - residue_b) * 1000
  let strobe_abs_mv = abs(strobe_diff_mv)
  let residue_abs_mv = abs(residue_diff_mv)
  let strobe_mv = strobe_b * 1000
  let residue_mv = residue_b * 1000
  print residue_diff_mv strobe_diff_mv residue_abs_mv strobe_abs_mv residue_mv strobe_mv

  * copy b against the ideal residue 2 (0.9 R) - R = 0.32 V, so that a chain
  * that never started in either copy cannot pass as a zero difference
  let chain_error_pct = 100 * (residue_b / 0.32 - 1)
  let chain_error_abs_pct = abs(chain_error_pct)
  print chain_error_pct chain_error_abs_pct

  * time after t0 from which each node of copy a stays within 2 mV of copy b
  let dev = abs(v(xa.xbias.ng) - v(xb.xbias.ng)) gt 2m
  let time_loop_nmos_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.xbias.pg) - v(xb.xbias.pg)) gt 2m
  let time_loop_pmos_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.nbt_x2) - v(xb.nbt_x2)) gt 2m
  let time_tail_x2_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.pbf_x2) - v(xb.pbf_x2)) gt 2m
  let time_fold_x2_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.pbc_x2) - v(xb.pbc_x2)) gt 2m
  let time_cascode_x2_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.nbs_x2) - v(xb.nbs_x2)) gt 2m
  let time_sink_x2_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.xx2.cm) - v(xb.xx2.cm)) gt 2m
  let time_cm_x2_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.nbt_hold) - v(xb.nbt_hold)) gt 2m
  let time_tail_hold_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.pbf_hold) - v(xb.pbf_hold)) gt 2m
  let time_fold_hold_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.pbc_hold) - v(xb.pbc_hold)) gt 2m
  let time_cascode_hold_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.nbs_hold) - v(xb.nbs_hold)) gt 2m
  let time_sink_hold_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.xhold.cm) - v(xb.xhold.cm)) gt 2m
  let time_cm_hold_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.pbb) - v(xb.pbb)) gt 2m
  let time_booster_tail_ns = (vecmax(dev * time) - tzero) * 1e9
  let dev = abs(v(xa.vbr) - v(xb.vbr)) gt 2m
  let time_booster_reference_ns = (vecmax(dev * time) - tzero) * 1e9
  print time_loop_nmos_ns time_loop_pmos_ns
  print time_tail_x2_ns time_fold_x2_ns time_cascode_x2_ns time_sink_x2_ns time_cm_x2_ns
  print time_tail_hold_ns time_fold_hold_ns time_cascode_hold_ns time_sink_hold_ns time_cm_hold_ns
  print time_booster_tail_ns time_booster_reference_ns
  let times = vector(14)
  let times[0] = time_loop_nmos_ns
  let times[1] = time_loop_pmos_ns
  let times[2] = time_tail_x2_ns
  let times[3] = time_fold_x2_ns
  let times[4] = time_cascode_x2_ns
  let times[5] = time_sink_x2_ns
  let times[6] = time_cm_x2_ns
  let times[7] = time_tail_hold_ns
  let times[8] = time_fold_hold_ns
  let times[9] = time_cascode_hold_ns
  let times[10] = time_sink_hold_ns
  let times[11] = time_cm_hold_ns
  let times[12] = time_booster_tail_ns
  let times[13] = time_booster_reference_ns
  let time_slowest_ns = vecmax(times)
  print time_slowest_ns

  * mean supply current of each copy from t0 to t0 + 1.5 us
  meas tran current_a avg i(vdda) from = 100n to = 1.6u
  meas tran current_b avg i(vddb) from = 100n to = 1.6u
  let supply_wake_ua = -current_a * 1e6
  let supply_on_ua = -current_b * 1e6
  print supply_wake_ua supply_on_ua
.endc

.end
