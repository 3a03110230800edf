* Reads vbs vvalid vcmp vx1 vrst and m_vdd m_T m_t0 after the transient. An edge not found, or bits the
* transient did not reach (a run cut short), leave the figures that need them unprinted.
.control
let vh = m_vdd / 2
let npts = length(time)
let tlast = time[npts - 1]
let per = m_T
let tzero = m_t0
let sim_end_us = tlast * 1e6
echo "sim_end_us = $&sim_end_us"

* SEQUENCE
let trst = -1
let tval = -1
meas tran trst when vrst=$&vh fall=1 from=$&tzero
meas tran tval when vvalid=$&vh rise=1 from=$&tzero
if trst > 0
  let rst_after_us = (trst - tzero) * 1e6
  echo "rst_after_us = $&rst_after_us"
end
if tval > 0
  let valid_after_us = (tval - tzero) * 1e6
  echo "valid_after_us = $&valid_after_us"
end

* 128 BITS AFTER DATA VALID
* bs in the middle of each period from the one in which valid rose; x1's mean over the same periods
let tb1 = tval + 128 * per
if tval > 0 and tlast > tb1 - 1n
  let ones = 0
  let k = 0
  while k < 128
    let tk = tval + (k + 0.5) * per
    meas tran bk find vbs at=$&tk
    if bk > vh
      let ones = ones + 1
    end
    let k = k + 1
  end
  let density = ones / 128
  meas tran x1avg avg vx1 from=$&tval to=$&tb1
  meas tran cmavg avg vcmp from=$&tval to=$&tb1
  let x1_mean_mv = 1000 * (x1avg - cmavg)
  echo "ones_count = $&ones"
  echo "x1_mean_mv = $&x1_mean_mv"
  echo "ones_density = $&density"
end
.endc
