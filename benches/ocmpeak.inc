* Largest deviation from zero of the vectors ocm1 to ocm5 between tfrom and tto, from a
* transient. Leaves ocm_peak, in volts.
.control
let ocm_peak = -1
foreach stage 1 2 3 4 5
  let ocmhigh = 1e9
  let ocmlow = 1e9
  meas tran ocmhigh max ocm$stage from=$&tfrom to=$&tto
  meas tran ocmlow min ocm$stage from=$&tfrom to=$&tto
  if ocmhigh = 1e9 | ocmlow = 1e9
    echo "Error: common mode of integrator $stage not measured"
    quit 1
  end
  if ocmhigh > ocm_peak
    let ocm_peak = ocmhigh
  end
  if -ocmlow > ocm_peak
    let ocm_peak = -ocmlow
  end
end
.endc
