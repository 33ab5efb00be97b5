* ---------------------------------------------------------------------------
* threshold_search.spice      comparator threshold by bisection
* ---------------------------------------------------------------------------
* Control lines for the offset searches. The deck sets supply, mid and the
* search variables, and reads one threshold per held bit from thresholds.

set thresholds = ( )
foreach held 0 $supply
  set low  = -$search_range
  set high = $search_range
  repeat $search_halvings
    let trial = ($low + $high)/2
    set trial = $&trial
    alterparam vin = $trial
    alterparam qinit = $held
    reset
    tran 0.1n $search_stop 0 $search_step
    meas tran q_trial find v(q) at=$search_read
    if q_trial gt $mid
      set high = $trial
    else
      set low = $trial
    end
  end
  let threshold = ($low + $high)/2
  set thresholds = ( $thresholds $&threshold )
end
