* drusk CTIA loop gain in the amplify and reset states, and summing-node leakage

* Each state has its own supplies and references, so the injections of one state do not
* reach the other through a shared source resistance. Every column is a reset jot's source
* follower on 1 pF, sunk by the bias block.
Vfd fd 0 {vdd}

* The other blocks' schematics, for a configuration that lists the CTIA alone. Where a
* block is listed, sign-off replaces these copies with its own netlist.
.include spice/drusk_bias.spice
.include spice/drusk_cds.spice

* The CDS plates and DDA gates behind open switches have no DC path, and the operating
* point does not converge without one. Each state holds them at VCM through 1 GOhm, which
* does not reach VO. Each plate is named twice, hierarchically for the schematic (Rh) and
* flattened for the extraction (Rf); the name that the netlist lacks ends on a stub.

* AMPLIFY STATE
* Cycles 9 to 16: RST open, SS of pair A closed, pair B read. The inductor closes the loop
* at DC only, so the operating point is the one that the reset phase leaves. The CTIA has
* its own supply here for the current figure.
Vdda supa 0 {vdd}
Rdda supa vddaa 1
Vddca supca 0 {vdd}
Rddca supca vddca 1
Vcma vcmai 0 0.40
Rcma vcmai vcma 100
Vpda pdai 0 0
Rpda pdai pda 1k
Xba vddaa 0 pda cola nba pba vddaa drusk_bias
Xa vddca 0 pda nba pba vcma cola rsta voa drusk_ctia
Xcdsa vddaa 0 pda vcma voa qpa qna sraa ssaa rdaa srba ssba rdba qrsta drusk_cds
XCvoa voa 0 cparasitic c=50f                            ; route to the CDS bank
XCqpa qpa 0 cparasitic c=0.75p                           ; DDA gates
XCqna qna 0 cparasitic c=0.75p
XMsfa vddaa fd cola 0 sg13_lv_nmos w=0.3u l=0.13u    ; jot source follower
XCcola cola 0 cparasitic c=1p
Vrsta rstai 0 0
Rrsta rstai rsta 1k
Vsraa sraai 0 0
Rsraa sraai sraa 1k
Vssaa ssaai 0 {vdd}
Rssaa ssaai ssaa 1k
Vrdaa rdaai 0 0
Rrdaa rdaai rdaa 1k
Vsrba srbai 0 0
Rsrba srbai srba 1k
Vssba ssbai 0 0
Rssba ssbai ssba 1k
Vrdba rdbai 0 {vdd}
Rrdba rdbai rdba 1k
Vqrsta qrstai 0 0
Rqrsta qrstai qrsta 1k
Rhxaara xcdsa.xa.ar vcma 1g
Rfxaara xcdsa.xa_ar vcma 1g
Rhxabra xcdsa.xa.br vcma 1g
Rfxabra xcdsa.xa_br vcma 1g
Rhxaasa xcdsa.xa.as vcma 1g
Rfxaasa xcdsa.xa_as vcma 1g
Rhxabsa xcdsa.xa.bs vcma 1g
Rfxabsa xcdsa.xa_bs vcma 1g
Rhxbara xcdsa.xb.ar vcma 1g
Rfxbara xcdsa.xb_ar vcma 1g
Rhxbbra xcdsa.xb.br vcma 1g
Rfxbbra xcdsa.xb_br vcma 1g
Rhxbasa xcdsa.xb.as vcma 1g
Rfxbasa xcdsa.xb_as vcma 1g
Rhxbbsa xcdsa.xb.bs vcma 1g
Rfxbbsa xcdsa.xb_bs vcma 1g
Rhqpa qpa vcma 1g
Rhqna qna vcma 1g
Ldca voa xa.sum 1e12
Lvpa xa.vp vcma 1e12                                     ; VP holds VCM, at DC only

* RESET STATE
* Cycles 2 to 3: RST and SR of pair A closed, so CR loads VO, pair B read.
Vddr supr 0 {vdd}
Rddr supr vddar 1
Vcmr vcmri 0 0.40
Rcmr vcmri vcmr 100
Vpdr pdri 0 0
Rpdr pdri pdr 1k
Xbr vddar 0 pdr colr nbr pbr vddar drusk_bias
Xr vddar 0 pdr nbr pbr vcmr colr rstr vor drusk_ctia
Xcdsr vddar 0 pdr vcmr vor qpr qnr srar ssar rdar srbr ssbr rdbr qrstr drusk_cds
XCvor vor 0 cparasitic c=50f                            ; route to the CDS bank
XCqpr qpr 0 cparasitic c=0.75p                           ; DDA gates
XCqnr qnr 0 cparasitic c=0.75p
XMsfr vddar fd colr 0 sg13_lv_nmos w=0.3u l=0.13u    ; jot source follower
XCcolr colr 0 cparasitic c=1p
Vrstr rstri 0 {vdd}
Rrstr rstri rstr 1k
Vsrar srari 0 {vdd}
Rsrar srari srar 1k
Vssar ssari 0 0
Rssar ssari ssar 1k
Vrdar rdari 0 0
Rrdar rdari rdar 1k
Vsrbr srbri 0 0
Rsrbr srbri srbr 1k
Vssbr ssbri 0 0
Rssbr ssbri ssbr 1k
Vrdbr rdbri 0 {vdd}
Rrdbr rdbri rdbr 1k
Vqrstr qrstri 0 0
Rqrstr qrstri qrstr 1k
Rhxaarr xcdsr.xa.ar vcmr 1g
Rfxaarr xcdsr.xa_ar vcmr 1g
Rhxabrr xcdsr.xa.br vcmr 1g
Rfxabrr xcdsr.xa_br vcmr 1g
Rhxaasr xcdsr.xa.as vcmr 1g
Rfxaasr xcdsr.xa_as vcmr 1g
Rhxabsr xcdsr.xa.bs vcmr 1g
Rfxabsr xcdsr.xa_bs vcmr 1g
Rhxbarr xcdsr.xb.ar vcmr 1g
Rfxbarr xcdsr.xb_ar vcmr 1g
Rhxbbrr xcdsr.xb.br vcmr 1g
Rfxbbrr xcdsr.xb_br vcmr 1g
Rhxbasr xcdsr.xb.as vcmr 1g
Rfxbasr xcdsr.xb_as vcmr 1g
Rhxbbsr xcdsr.xb.bs vcmr 1g
Rfxbbsr xcdsr.xb_bs vcmr 1g
Rhqpr qpr vcmr 1g
Rhqnr qnr vcmr 1g

* LOOP INJECTION
* The gate resistor between SUM and G is the break. A current across it stands for a series
* voltage of R times that current, and a current into G is the shunt injection.
Isera xa.sum xa.g dc 0 ac 0
Isha 0 xa.g dc 0 ac 0
Iserr xr.sum xr.g dc 0 ac 0
Ishr 0 xr.g dc 0 ac 0

* LEAKAGE STATES
* RST open and both ends of the gate resistor held, so Vsum carries the T-switch current
* alone and Vg the gate current of the input pair. JTX lifts the column and SUM to about
* 0.49 V while VO clips low. A jot far beyond the range takes SUM below VCM while VO clips
* high.
Vddl supl 0 {vdd}
Rddl supl vddal 1
Vcml vcmli 0 0.40
Rcml vcmli vcml 100
Xbl vddal 0 0 coll nbl pbl vddal drusk_bias
Xl vddal 0 0 nbl pbl vcml coll 0 vol drusk_ctia
XMsfl vddal fd coll 0 sg13_lv_nmos w=0.3u l=0.13u
XCcoll coll 0 cparasitic c=1p
XCvol vol 0 cparasitic c=3p
Vsuml xl.sum 0 0.49
Lvpl xl.vp vcml 1e12
Vgl xl.g 0 0.49
Vddh suph 0 {vdd}
Rddh suph vddah 1
Vcmh vcmhi 0 0.40
Rcmh vcmhi vcmh 100
Xbh vddah 0 0 colh nbh pbh vddah drusk_bias
Xh vddah 0 0 nbh pbh vcmh colh 0 voh drusk_ctia
XMsfh vddah fd colh 0 sg13_lv_nmos w=0.3u l=0.13u
XCcolh colh 0 cparasitic c=1p
XCvoh voh 0 cparasitic c=3p
Vsumh xh.sum 0 0.31
Lvph xh.vp vcmh 1e12
Vgh xh.g 0 0.31

.control
op
let vo_amplify = v(voa)
let vo_reset = v(vor)
let vo_kick = v(vol)
let vo_bright = v(voh)
let idd_ctia_ua = -1e6 * i(vddca)
let leak_kick_pa = 1e12 * abs(i(vsuml))
let leak_bright_pa = 1e12 * abs(i(vsumh))
let leak_sum_pa = leak_kick_pa
if leak_bright_pa > leak_kick_pa
  let leak_sum_pa = leak_bright_pa
end
let leak_gate_pa = 1e12 * abs(i(vgl))
print vo_amplify vo_reset vo_kick vo_bright idd_ctia_ua
print leak_kick_pa leak_bright_pa leak_sum_pa leak_gate_pa

* A failed operating point falls back to a transient one that leaves VO far from VCM, so
* no margin is printed unless both loops rest near VCM.
set rest_ok = 0
if abs(vo_amplify - 0.4) < 0.1
  if abs(vo_reset - 0.4) < 0.1
    set rest_ok = 1
  end
end

* VOLTAGE INJECTION
alter @isera[acmag] = 1
alter @iserr[acmag] = 1
ac dec 40 1k 10g
let ra = real(v(xa.g)[0] - v(xa.sum)[0])
let rr = real(v(xr.g)[0] - v(xr.sum)[0])
let tva = -(v(xa.g) - ra) / v(xa.g)
let tvr = -(v(xr.g) - rr) / v(xr.g)

* CURRENT INJECTION
alter @isera[acmag] = 0
alter @iserr[acmag] = 0
alter @isha[acmag] = 1
alter @ishr[acmag] = 1
ac dec 40 1k 10g
let iya = (v(xa.g) - v(xa.sum)) / ac1.ra
let iyr = (v(xr.g) - v(xr.sum)) / ac1.rr
let tia = iya / (1 - iya)
let tir = iyr / (1 - iyr)
let ta = (ac1.tva * tia - 1) / (ac1.tva + tia + 2)
let tr = (ac1.tvr * tir - 1) / (ac1.tvr + tir + 2)
let maga = mag(ta)
let magr = mag(tr)
let pha = 180 / pi * cph(ta)
let phr = 180 / pi * cph(tr)
let loop_amplify_db = db(maga[0])
let loop_reset_db = db(magr[0])
print loop_amplify_db loop_reset_db

* MARGINS
* A failed meas keeps an old value, so a margin is printed only when the loop gain starts
* above one and ends below it. Where the gain crosses one more than once, the first and
* the last falling crossing are both read and the worse one is kept.
let last = length(maga) - 1
if $rest_ok = 1
  if maga[0] > 1
    if maga[last] < 1
      meas ac fa1 when maga=1 fall=1
      meas ac fa2 when maga=1 fall=last
      meas ac pa1 find pha at=fa1
      meas ac pa2 find pha at=fa2
      if pa2 < pa1
        let pa1 = pa2
        let fa1 = fa2
      end
      let ugf_amplify_mhz = fa1 / 1e6
      let pm_amplify_deg = 180 + pa1
      print ugf_amplify_mhz pm_amplify_deg
    end
  end
  if magr[0] > 1
    if magr[last] < 1
      meas ac fr1 when magr=1 fall=1
      meas ac fr2 when magr=1 fall=last
      meas ac pr1 find phr at=fr1
      meas ac pr2 find phr at=fr2
      if pr2 < pr1
        let pr1 = pr2
        let fr1 = fr2
      end
      let ugf_reset_mhz = fr1 / 1e6
      let pm_reset_deg = 180 + pr1
      print ugf_reset_mhz pm_reset_deg
    end
  end
else
  echo operating point not at rest: VO of the amplify or reset state is more than 0.1 V from VCM
end
.endc
.end
