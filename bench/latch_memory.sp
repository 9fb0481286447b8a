* drusk_latch trip point after a 0 and after a 1, strobes 1 us apart behind the preamp

* SUPPLIES AND PINS
Vdda sa 0 {vdd}
Rdda sa vdda 2
Cdda vdda 0 100p
Vpd pd 0 0
Vcol col 0 0.45
Vvcm cmi 0 0.40
Rvcm cmi cm 100

* INPUTS
* QP - QN is FORCE during the first slot and TEST during the second. FORCE sets the
* decision of the first strobe, the search moves TEST.
Vforce force 0 0
Vtest test 0 0
Vwindow window 0 PWL(0 1 0.999u 1 1u 0)
Bqp qps 0 V = v(cm) + 0.5 * (v(force) * v(window) + v(test))
Bqn qns 0 V = v(cm) - 0.5 * (v(force) * v(window) + v(test))
Rqp qps qp 1k
Rqn qns qn 1k
Rthp cm thp 1k
Rthn cm thn 1k

* BLOCKS
Xbias vdda 0 pd col nb pb vdda drusk_bias
Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda
Xlatch vdda 0 pd latch ap an cmp drusk_latch
Ccmp cmp 0 5f

* STROBE
* High for cycles 18 and 19 of each 20-cycle slot at 20 MHz.
Vls ls 0 PULSE(0 {vdd} 0.9u 1n 1n 99n 1u)
Rls ls latch 1k
Clatch latch 0 20f

.control
* 16 halvings of +-2 mV at the preamp input leave 0.06 uV, about 2 uV at the latch.
set valid = 1
foreach side 0 1
  let force = (2 * $side - 1) * 3e-3
  alter vforce dc = force
  set low = -2e-3
  set high = 2e-3
  repeat 16
    let middle = ($low + $high) / 2
    alter vtest dc = middle
    tran 0.5n 1.96u 0 2n
    let latch_diff = v(ap) - v(an)
    meas tran supply find v(vdda) at=0.99u
    meas tran forced find v(cmp) at=0.99u
    meas tran decision find v(cmp) at=1.96u
    meas tran latch_in find latch_diff at=1.899u
    let forced_bit = forced gt (supply / 2)
    if forced_bit ne $side
      set valid = 0
    end
    if decision gt (supply / 2)
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    if $side eq 0
      set trip0 = "$&latch_in"
    else
      set trip1 = "$&latch_in"
    end
    destroy all
  end
  * a search that never left an end of its range has no trip inside it
  if $low lt -1.99e-3
    set valid = 0
  end
  if $high gt 1.99e-3
    set valid = 0
  end
end

if $valid eq 1
  let trip_after0_mv = 1e3 * $trip0
  let trip_after1_mv = 1e3 * $trip1
  let memory_mv = trip_after1_mv - trip_after0_mv
  print trip_after0_mv trip_after1_mv memory_mv
else
  echo no trip figures because a first strobe did not decide as forced or a search hit its range
end
.endc
.end
