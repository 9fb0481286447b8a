* drusk_latch input offset by bisection, one strobe a step

* SUPPLIES AND PINS
Vdda sa 0 {vdd}
Rdda sa vdda 2
Vpd pd 0 0
Vcm cm 0 0.39

* INPUTS
* 100 fF stands for the preamp's output capacitor.
Vdiff dp cm DC 0
Vref dn cm 0
Rap dp ap 10k
Ran dn an 10k
Cap ap 0 100f
Can an 0 100f

* STROBE
* CMP is read 40 ns after the strobe, inside the 50 ns that the sequencer allows.
Vls ls 0 PULSE(0 {vdd} 4n 1n 1n 45n 100n)
Rls ls latch 1k
Clatch latch 0 20f
Xlatch vdda 0 pd latch ap an cmp drusk_latch
Ccmp cmp 0 5f

.option method=gear reltol=1e-4
.control
* 14 halvings of +-20 mV leave 2.4 uV.
set low = -0.02
set high = 0.02
repeat 14
  let middle = ($low + $high) / 2
  alter vdiff dc = middle
  tran 20p 45n
  meas tran decision find v(cmp) at=44n
  meas tran supply find v(vdda) at=44n
  if decision gt (supply / 2)
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end
let latch_offset_mv = 1e3 * ($low + $high) / 2
print latch_offset_mv
.endc
.end
