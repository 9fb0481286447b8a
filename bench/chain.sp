* drusk channel: 0, 1, 2 e- pattern after power-down release, then a second release

.include spice/drusk.spice
.include spice/drusk_seq_cosim.spice
.include bench/jot.spice

* PD released at trel1, raised again at tpd2 and released at trel2. Photocurrent falls on the
* jot during both power-down intervals and must not reach the first valid bit.
.param trel1=1.5u tpd2=16.5u trel2=17.5u
* Each release falls half a cycle before a clock edge, and slot 0 starts 2 + W cycles after
* that edge. slot1 and slot2 lie half a cycle later, in the middle of slot 0's first cycle.
.param wake_wait=12
.param slot1={trel1 + (wake_wait + 3) * 50n} slot2={trel2 + (wake_wait + 3) * 50n}

* SUPPLIES
* Each supply pin sees 2 ohm and 100 pF of the chip's decoupling.
Vdda sa 0 {vdd}
Rdda sa vdda 2
Cdda vdda 0 100p
Vddd sd 0 {vdd}
Rddd sd vddd 2
Cddd vddd 0 100p

* CLOCK AND POWER-DOWN
Vclk ck 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Rclk ck clk 50
Vpd pdi 0 PWL(0 {vdd} {trel1} {vdd} {trel1+1n} 0 {tpd2} 0 {tpd2+1n} {vdd} {trel2} {vdd} {trel2+1n} 0)
Rpd pdi pd 200

* REFERENCES
* VCM from a shared buffer at its port limit of 100 ohm; threshold pins set once at tt.
Vvcm vcmi 0 0.40
Rvcm vcmi vcm 100
Vthp thpi 0 {0.40 + thr/2}
Rthp thpi thp 1k
Vthn thni 0 {0.40 - thr/2}
Rthn thni thn 1k
.param thr=5.56m

* JOT
* GEN counts generated electrons (1 V each). Jot k of pattern 0, 1, 2 gets its electrons
* from cycle 14 of the slot before to cycle 4 of its own, well clear of both JTX pulses.
* After the second release, jot 5 holds 40 e- that arrive from the end of jot 4's JTX,
* through jot 4's signal sample, so none of it may reach the 1 e- of jot 4. Jot 6 is empty.
Xjot vdda 0 jrst jtx col gen jot
Vgen gen 0 PWL(
+ 0 0 0.2u 0 1.2u 20
+ {slot1+0*1u-300n} 20 {slot1+0*1u+200n} 20
+ {slot1+1*1u-300n} 20 {slot1+1*1u+200n} 21
+ {slot1+2*1u-300n} 21 {slot1+2*1u+200n} 23
+ {slot1+3*1u-300n} 23 {slot1+3*1u+200n} 23
+ {slot1+4*1u-300n} 23 {slot1+4*1u+200n} 24
+ {slot1+5*1u-300n} 24 {slot1+5*1u+200n} 26
+ {slot1+6*1u-300n} 26 {slot1+6*1u+200n} 26
+ {slot1+7*1u-300n} 26 {slot1+7*1u+200n} 27
+ {slot1+8*1u-300n} 27 {slot1+8*1u+200n} 29
+ {slot1+9*1u-300n} 29 {slot1+9*1u+200n} 29
+ {slot1+10*1u-300n} 29 {slot1+10*1u+200n} 30
+ {slot1+11*1u-300n} 30 {slot1+11*1u+200n} 32
+ {slot1+12*1u-300n} 32 {slot1+12*1u+200n} 32
+ {slot1+13*1u-300n} 32 {slot1+13*1u+200n} 33
+ {tpd2+100n} 33 {trel2-100n} 53
+ {slot2+0*1u-300n} 53 {slot2+0*1u+200n} 54
+ {slot2+1*1u-300n} 54 {slot2+1*1u+200n} 56
+ {slot2+2*1u-300n} 56 {slot2+2*1u+200n} 56
+ {slot2+3*1u-300n} 56 {slot2+3*1u+200n} 57
+ {slot2+4*1u-300n} 57 {slot2+4*1u+200n} 58
+ {slot2+4*1u+450n} 58 {slot2+5*1u+200n} 98
+ )

* MACRO
Xdut vdda vddd 0 col vcm thp thn clk pd jrst jtx dout valid drusk
Cjrst jrst 0 1p                               ; one cluster's reset and transfer-gate lines
Cjtx jtx 0 1p
Cdout dout 0 20f
Cvalid valid 0 20f

.control
save v(dout) v(valid) v(col) v(pd) v(jtx) v(jrst) v(xdut.vo) v(xdut.ap) v(xdut.an)
tran 2n 27.2u
let trel1 = 1.5u
let trel2 = 17.5u

* FIRST RELEASE: 12 JOTS OF 0, 1, 2 E-
meas tran tvalid1 when v(valid)=0.6 rise=1
let correct = 0
let first1 = 0
let k = 0
while k < 12
  let tread = tvalid1 + 0.5u + k * 1u
  meas tran dbit find v(dout) at=$&tread
  meas tran vbit find v(valid) at=$&tread
  let want = 0
  if k % 3 > 0
    let want = 1
  end
  let got = 0
  if dbit > 0.6
    let got = 1
  end
  if vbit > 0.6
    if got eq want
      let correct = correct + 1
      if k < 4
        let first1 = first1 + 1
      end
    end
  end
  echo jot $&k expected $&want read $&got
  let k = k + 1
end

* SECOND RELEASE: PATTERN 1, 2, 0, 1, THEN 1, 40, 0
meas tran tvalid2 when v(valid)=0.6 rise=2
let correct2 = 0
let bright_correct = 0
let k = 0
while k < 7
  let tread = tvalid2 + 0.5u + k * 1u
  meas tran dbit find v(dout) at=$&tread
  meas tran vbit find v(valid) at=$&tread
  let want = 1
  if k eq 2
    let want = 0
  end
  if k eq 6
    let want = 0
  end
  let got = 0
  if dbit > 0.6
    let got = 1
  end
  if vbit > 0.6
    if got eq want
      if k < 4
        let correct2 = correct2 + 1
      else
        let bright_correct = bright_correct + 1
      end
    end
  end
  echo second jot $&k expected $&want read $&got
  let k = k + 1
end

let correct_bits = correct
print correct_bits
print correct2
print bright_correct
let wake1_us = (tvalid1 - trel1) * 1e6
let wake2_us = (tvalid2 - trel2) * 1e6
print wake1_us wake2_us
* The wake-up only counts when the first valid bit and the next three are correct after
* both releases; otherwise no wake-up figure is printed and the row cannot be met.
let woken = 0
if first1 eq 4
  if correct2 eq 4
    let woken = 1
  end
end
if woken eq 1
  let wake_us = max(wake1_us, wake2_us)
  print wake_us
else
  echo wake-up not reached: the first four bits after a release are not all correct
end
.endc
.end
