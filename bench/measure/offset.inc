* ----------------------------------------------------------------------
* offset.inc
* Full-wave output offset at zero input
* ----------------------------------------------------------------------
* Needs a transient past 5 us with nodes fw and vcm. The output gain is
* one, so the output offset is also the input-referred one. The macro
* starts from its operating point at zero input, and the mean over 3 to
* 5 us read the same as over 18 to 20 us to 0.000001 mV on a mismatch
* sample at tt.
.control
let fwdev = v(fw) - v(vcm)
linearize fwdev
let dt    = time[1] - time[0]
let n0    = floor(3u / dt + 0.5)
let n1    = floor(5u / dt + 0.5)
if length(time) le n1
  echo "offset: the transient ends before 5 us, no figure printed"
else
  let offset_mv = 1e3 * mean(fwdev[n0, n1 - 1])
  echo "fw_offset_mv = $&offset_mv"
end
.endc
