* convert_records.inc ----------------------------------------------------
* Per-conversion records and supply current, after tran
* ------------------------------------------------------------------------

* The deck sets starts (first rising edge of each conversion's cycle 0)
* and periods (its clock period) before this block runs. The residue is
* read 1.6 ns before the comparator's last evaluation, with the last DAC
* step settled; the top-plate LSB is that step itself, the move of the
* unit group at the edge that starts cycle 13.

.control
let half  = 0.5*v(vdd)[length(v(vdd))-1]
let top_diff = v(xadc.top_p) - v(xadc.top_n)
let input_diff = v(vinp_drive) - v(vinn_drive)
let count = length(starts)
let j = 1
while j <= count
  let start  = starts[j-1]
  let period = periods[j-1]

  meas tran tvalid when v(valid)=$&half rise=$&j
  let expected = start + 15*period
  if abs(tvalid - expected) > 2e-9
    echo "error: valid pulse $&j at $&tvalid s, expected near $&expected s"
    quit 1
  end

  let tcode  = tvalid + 0.5*period
  let code = 0
  let k = 9
  while k >= 0
    meas tran bit find v(data$&k) at=$&tcode
    if bit > half
      let code = code + 2^k
    end
    let k = k - 1
  end

  let tlast  = tvalid - 1.5*period - 1.6e-9
  let tprior = tvalid - 2.5*period - 1.6e-9
  meas tran res_after  find top_diff at=$&tlast
  meas tran res_before find top_diff at=$&tprior

  let tsample = start + 3.5*period
  meas tran vin find input_diff at=$&tsample
  echo "record $&j $&vin $&code $&res_after $&res_before"
  let j = j + 1
end

let last = count - 1
let tend = starts[last] + 16*periods[last]
let tbegin = starts[0]
meas tran idd_mean avg i(vdd) from=$&tbegin to=$&tend
let idd_ua = -1e6*idd_mean
print idd_ua

* Mean current delivered by each reference over the same conversions
meas tran irefp_mean avg i(vrefp) from=$&tbegin to=$&tend
meas tran irefn_mean avg i(vrefn) from=$&tbegin to=$&tend
meas tran icm_mean   avg i(vcm)   from=$&tbegin to=$&tend
let vrefp_ua = -1e6*irefp_mean
let vrefn_ua = -1e6*irefn_mean
let vcm_ua   = -1e6*icm_mean
print vrefp_ua
print vrefn_ua
print vcm_ua
.endc
