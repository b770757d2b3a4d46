* ota_wake    furl_bias with both OTAs through the first cycle after pd release
*
* One chain runs twice. In the first run (woken = 1) it is powered down until
* t0 and then woken with the wake one-shot, while every switch of the chain is
* open before t0 and the OTAs are clamped by pd. The second run (woken = 0)
* keeps pd low throughout and sits in its reset phase before t0, so it stands
* for a stage that has been running. A mismatch sample is kept across both
* runs, so the bench also serves the Monte Carlo rows.
*
* The chain is the stage's first cycle. In the sampling phase (t0 to
* t0 + 440 ns) the sample-and-hold capacitors take a 0.9R input with their top
* plates and the hold OTA's outputs at vcm, and the hold OTA's common-mode
* loop is reset. After 20 ns of non-overlap the hold OTA holds (flip-around),
* and the x2 stage samples the held value on its two sampling capacitors per
* side. The x2 OTA sits in reset from t0 until the end of the hold. At
* t0 + 1.0 us it amplifies, with the sampling capacitors returned to vcm and
* the reference capacitors stepped for a decision of +1, so its residue is
* twice the held value less R, 0.32 V when every amplifier is exact.
*
* residue_diff_mv is the woken run's residue less the always-on run's at
* t0 + 1.4 us, and strobe_diff_mv the same for the held value at the
* comparator strobe, 250 ns into the hold. chain_error_pct is the always-on
* residue against 0.32 V. Each time_* figure is the time after t0 from which a
* node of the woken run stays within 2 mV of the same node of the always-on
* run (1500 when it never does within the run). The supply current is the mean
* from t0 to t0 + 1.5 us. Each copy_shift figure is a line's level with wake
* held high against its level without it, from two operating points, and
* wake_current_ua is the supply current that wake adds there.

.option reltol=1e-4
.param full=0.4 fraction=0.9 woken=1 held=0
.param t0=100n twake=350n
.param tsample={t0 + 440n} thold={t0 + 460n} tend_hold={t0 + 980n} tamp={t0 + 1000n}

* loads, as in ota_hold_settle and ota_settle
.param comparators=40f wiring=150f switches=27f summing=30f reset_switch=9f
.param load={1p + 80f} x2_summing=90f
.param early={vdd * (1 - woken)}

.model bench_switch sw vt={vdd/2} vh=0.1 ron=2k roff=1e14

* ============================================================================
* Sources
* ============================================================================

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vcm   vcm   0 {vdd/2}
Vrefp vrefp 0 {vdd/2 + full/2}
Vrefm vrefm 0 {vdd/2 - full/2}
Vtp   take_p 0 {vdd/2 + fraction * full/2}
Vtn   take_n 0 {vdd/2 - fraction * full/2}

* pd, the one-shot and the phases; before t0 the woken run has every switch
* open and the always-on run sits in reset
Vpd   pd   0 pwl(0 {vdd * woken} {t0} {vdd * woken} {t0 + 1n} 0)
Vwake wake 0 pwl(0 {vdd * held} {t0} {vdd * held} {t0 + 1n} {vdd * (woken + held)} {t0 + twake}
+                {vdd * (woken + held)} {t0 + twake + 1n} {vdd * held})
Vsmp  smp  0 pwl(0 {early} {t0} {early} {t0 + 1n} {vdd} {tsample} {vdd} {tsample + 1n} 0)
Vxrs  xrs  0 pwl(0 {early} {t0} {early} {t0 + 1n} {vdd} {tend_hold} {vdd} {tend_hold + 1n} 0)
Vcvc  cvc  0 pwl(0 {early} {t0} {early} {t0 + 1n} {vdd} {tsample} {vdd} {tsample + 1n} 0 {tamp} 0
+                {tamp + 1n} {vdd})
Vrvc  rvc  0 pwl(0 {early} {t0} {early} {t0 + 1n} {vdd} {tamp} {vdd} {tamp + 1n} 0)
Vhld  hld  0 pwl(0 0 {thold} 0 {thold + 1n} {vdd})
Vxsm  xsm  0 pwl(0 0 {thold} 0 {thold + 1n} {vdd} {tend_hold} {vdd} {tend_hold + 1n} 0)
Vamp  amp  0 pwl(0 0 {tamp} 0 {tamp + 1n} {vdd})

* ============================================================================
* Chain: bias, sample-and-hold OTA, x2 OTA and their networks
* ============================================================================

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
.control
  let tzero = 100n

  * woken run, then the always-on run on the same mismatch sample
  tran 0.5n 1.6u
  meas tran current_woken avg i(vdd) from = 100n to = 1.6u
  let supply_wake_ua = -current_woken * 1e6
  set supply_wake = "$&supply_wake_ua"
  linearize v(xbias.ng) v(xbias.pg) v(nbt_x2) v(pbf_x2) v(pbc_x2) v(nbs_x2) v(xx2.cm) v(nbt_hold) v(pbf_hold) v(pbc_hold) v(nbs_hold) v(xhold.cm) v(pbb) v(vbr) v(hp) v(hn) v(rp) v(rn)
  set woken = $curplot
  alterparam woken = 0
  reset
  tran 0.5n 1.6u
  meas tran current_on avg i(vdd) from = 100n to = 1.6u
  let supply_on_ua = -current_on * 1e6
  set supply_on = "$&supply_on_ua"
  linearize v(xbias.ng) v(xbias.pg) v(nbt_x2) v(pbf_x2) v(pbc_x2) v(nbs_x2) v(xx2.cm) v(nbt_hold) v(pbf_hold) v(pbc_hold) v(nbs_hold) v(xhold.cm) v(pbb) v(vbr) v(hp) v(hn) v(rp) v(rn)
  set awake = $curplot

  * held value at the strobe and residue at t0 + 1.4 us
  let held_woken = {$woken}.v(hp) - {$woken}.v(hn)
  let held_on = {$awake}.v(hp) - {$awake}.v(hn)
  let residue_woken = {$woken}.v(rp) - {$woken}.v(rn)
  let residue_on = {$awake}.v(rp) - {$awake}.v(rn)
  let step = time[1] - time[0]
  let strobe_index = floor(810n / step + 0.5)
  let residue_index = floor(1.5u / step + 0.5)
  let strobe_diff_mv = (held_woken[strobe_index] - held_on[strobe_index]) * 1000
  let residue_diff_mv = (residue_woken[residue_index] - residue_on[residue_index]) * 1000
  let strobe_abs_mv = abs(strobe_diff_mv)
  let residue_abs_mv = abs(residue_diff_mv)
  let strobe_mv = held_on[strobe_index] * 1000
  let residue_mv = residue_on[residue_index] * 1000
  print residue_diff_mv strobe_diff_mv residue_abs_mv strobe_abs_mv residue_mv strobe_mv

  * the always-on run against the ideal residue 2 (0.9 R) - R = 0.32 V, so that
  * a chain that never starts in either run cannot pass as a zero difference
  let chain_error_pct = 100 * (residue_on[residue_index] / 0.32 - 1)
  let chain_error_abs_pct = abs(chain_error_pct)
  print chain_error_pct chain_error_abs_pct

  * time after t0 from which each node of the woken run stays within 2 mV
  let times = vector(14)
  let outside = abs({$woken}.v(xbias.ng) - {$awake}.v(xbias.ng)) gt 2m
  let time_loop_nmos_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[0] = time_loop_nmos_ns
  let outside = abs({$woken}.v(xbias.pg) - {$awake}.v(xbias.pg)) gt 2m
  let time_loop_pmos_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[1] = time_loop_pmos_ns
  let outside = abs({$woken}.v(nbt_x2) - {$awake}.v(nbt_x2)) gt 2m
  let time_tail_x2_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[2] = time_tail_x2_ns
  let outside = abs({$woken}.v(pbf_x2) - {$awake}.v(pbf_x2)) gt 2m
  let time_fold_x2_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[3] = time_fold_x2_ns
  let outside = abs({$woken}.v(pbc_x2) - {$awake}.v(pbc_x2)) gt 2m
  let time_cascode_x2_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[4] = time_cascode_x2_ns
  let outside = abs({$woken}.v(nbs_x2) - {$awake}.v(nbs_x2)) gt 2m
  let time_sink_x2_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[5] = time_sink_x2_ns
  let outside = abs({$woken}.v(xx2.cm) - {$awake}.v(xx2.cm)) gt 2m
  let time_cm_x2_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[6] = time_cm_x2_ns
  let outside = abs({$woken}.v(nbt_hold) - {$awake}.v(nbt_hold)) gt 2m
  let time_tail_hold_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[7] = time_tail_hold_ns
  let outside = abs({$woken}.v(pbf_hold) - {$awake}.v(pbf_hold)) gt 2m
  let time_fold_hold_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[8] = time_fold_hold_ns
  let outside = abs({$woken}.v(pbc_hold) - {$awake}.v(pbc_hold)) gt 2m
  let time_cascode_hold_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[9] = time_cascode_hold_ns
  let outside = abs({$woken}.v(nbs_hold) - {$awake}.v(nbs_hold)) gt 2m
  let time_sink_hold_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[10] = time_sink_hold_ns
  let outside = abs({$woken}.v(xhold.cm) - {$awake}.v(xhold.cm)) gt 2m
  let time_cm_hold_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[11] = time_cm_hold_ns
  let outside = abs({$woken}.v(pbb) - {$awake}.v(pbb)) gt 2m
  let time_booster_tail_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[12] = time_booster_tail_ns
  let outside = abs({$woken}.v(vbr) - {$awake}.v(vbr)) gt 2m
  let time_booster_reference_ns = (vecmax(outside * time) - tzero) * 1e9
  let times[13] = time_booster_reference_ns
  let time_slowest_ns = vecmax(times)
  print time_loop_nmos_ns time_loop_pmos_ns
  print time_tail_x2_ns time_fold_x2_ns time_cascode_x2_ns time_sink_x2_ns time_cm_x2_ns
  print time_tail_hold_ns time_fold_hold_ns time_cascode_hold_ns time_sink_hold_ns time_cm_hold_ns
  print time_booster_tail_ns time_booster_reference_ns time_slowest_ns

  * each line's level with wake held high against its level, both powered up,
  * which shows how well the copies match the units' current density
  alterparam held = 1
  reset
  op
  let copies_supply = -i(vdd)
  let copies_nbt_x2 = v(nbt_x2)
  let copies_pbf_x2 = v(pbf_x2)
  let copies_pbc_x2 = v(pbc_x2)
  let copies_nbs_x2 = v(nbs_x2)
  let copies_nbt_hold = v(nbt_hold)
  let copies_pbf_hold = v(pbf_hold)
  let copies_pbc_hold = v(pbc_hold)
  let copies_nbs_hold = v(nbs_hold)
  set copies = $curplot
  alterparam held = 0
  reset
  op
  let shifts = vector(8)
  let copy_shift_nbt_x2_mv = ({$copies}.copies_nbt_x2 - v(nbt_x2)) * 1000
  let shifts[0] = abs(copy_shift_nbt_x2_mv)
  let copy_shift_pbf_x2_mv = ({$copies}.copies_pbf_x2 - v(pbf_x2)) * 1000
  let shifts[1] = abs(copy_shift_pbf_x2_mv)
  let copy_shift_pbc_x2_mv = ({$copies}.copies_pbc_x2 - v(pbc_x2)) * 1000
  let shifts[2] = abs(copy_shift_pbc_x2_mv)
  let copy_shift_nbs_x2_mv = ({$copies}.copies_nbs_x2 - v(nbs_x2)) * 1000
  let shifts[3] = abs(copy_shift_nbs_x2_mv)
  let copy_shift_nbt_hold_mv = ({$copies}.copies_nbt_hold - v(nbt_hold)) * 1000
  let shifts[4] = abs(copy_shift_nbt_hold_mv)
  let copy_shift_pbf_hold_mv = ({$copies}.copies_pbf_hold - v(pbf_hold)) * 1000
  let shifts[5] = abs(copy_shift_pbf_hold_mv)
  let copy_shift_pbc_hold_mv = ({$copies}.copies_pbc_hold - v(pbc_hold)) * 1000
  let shifts[6] = abs(copy_shift_pbc_hold_mv)
  let copy_shift_nbs_hold_mv = ({$copies}.copies_nbs_hold - v(nbs_hold)) * 1000
  let shifts[7] = abs(copy_shift_nbs_hold_mv)
  let copy_shift_mv = vecmax(shifts)
  let wake_current_ua = ({$copies}.copies_supply + i(vdd)) * 1e6
  print wake_current_ua
  print copy_shift_nbt_x2_mv copy_shift_pbf_x2_mv copy_shift_pbc_x2_mv copy_shift_nbs_x2_mv
  print copy_shift_nbt_hold_mv copy_shift_pbf_hold_mv copy_shift_pbc_hold_mv copy_shift_nbs_hold_mv copy_shift_mv

  * mean supply current of each run from t0 to t0 + 1.5 us
  let supply_wake_ua = $supply_wake
  let supply_on_ua = $supply_on
  print supply_wake_ua supply_on_ua
.endc

.end
