* div2 and div678 in chain at 3.0, 3.5 and 4.0 ghz, read after a corner header
.include ../../analog/div2.sp
.include ../../analog/div678.sp

.param fclk=4g sel0=0 sel1=1 edge=20p

* tap buffer stand-in, fed from a 1 kohm source
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 1k
Ntapn tap drive 0 0 nmos_lvt l=20n nfin=2
Ntapp tap drive vddx vddx pmos_lvt l=20n nfin=2

vddx vddx 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 pwl(0 0 {1.25/fclk} 0 {1.25/fclk+edge} {vdd})
vrst rstb 0 pwl(0 0 {2.25/fclk} 0 {2.25/fclk+edge} {vdd})
vsel0 nsel0 0 {sel0*vdd}
vsel1 nsel1 0 {sel1*vdd}

xdiv2 tap en q qb vddd 0 div2
xdiv678 q nsel0 nsel1 rstb fb vddd 0 div678

* phase detector input stand-in
Nfbn pd fb 0 0 nmos_lvt l=20n nfin=2
Nfbp pd fb vddx vddx pmos_lvt l=20n nfin=2

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm (7 pa), because a floating stack node stops the operating point at ff and -40 c
.option method=trap rshunt=1e11
.control
set ratios = ( 12 14 16 )
set selects0 = ( 0 1 0 )
set selects1 = ( 0 0 1 )
set rates = ( 3e9 3.5e9 4e9 )
echo "ratio ftap_ghz fb_period_error_ps duty_pct delay_mean_ps delay_spread_ps first_fall_q_edge fb_min fb_max power_uw reached_end"
let k = 0
foreach n $ratios
  let k = k + 1
  alterparam sel0 = $selects0[$&k]
  alterparam sel1 = $selects1[$&k]
  alterparam fclk = $rates[$&k]
  reset
  let period = 1/$rates[$&k]
  let tstop = 4n + 6*4n
  stop after 200000
  tran 0.5p $&tstop 0 1p
  let lastt = time[length(time)-1]
  let fall2 = 0
  let fall6 = 0
  let rise2 = 0
  meas tran fall2 when v(fb)=0.5*vsupply fall=2
  meas tran fall6 when v(fb)=0.5*vsupply fall=6
  meas tran rise2 when v(fb)=0.5*vsupply rise=2
  let fbperiod = (fall6-fall2)/4
  let high = fall2-rise2
  if high lt 0
    let high = high + fbperiod
  end
  let duty = 100*high/fbperiod
  let delays = vector(4)
  let i = 0
  while i lt 4
    let fallat = 0
    let tapat = 0
    let j = i + 2
    meas tran fallat when v(fb)=0.5*vsupply fall=$&j
    let search = fallat - period
    meas tran tapat when v(tap)=0.5*vsupply rise=1 td=$&search
    let delays[i] = fallat - tapat
    let i = i + 1
  end
  let dmean = mean(delays)*1e12

  * div2 q rising edges from rstb release to the first fb fall
  let release = 2.25*period
  let fall1 = 0
  meas tran fall1 when v(fb)=0.5*vsupply fall=1
  let qedges = 0
  let qat = 0
  let qfrom = release
  while qfrom lt fall1
    let qat = 0
    meas tran qat when v(q)=0.5*vsupply rise=1 td=$&qfrom
    if qat gt 0
      if qat lt fall1
        let qedges = qedges + 1
      end
    end
    let qfrom = qat + 10p
    if qat eq 0
      let qfrom = fall1
    end
  end
  let dspread = (vecmax(delays)-vecmin(delays))*1e12
  let fbmin = 1
  let fbmax = 0
  let idd = 0
  meas tran fbmin min v(fb) from=$&fall2 to=$&fall6
  meas tran fbmax max v(fb) from=$&fall2 to=$&fall6
  meas tran idd avg i(vddd) from=$&fall2 to=$&fall6
  let power = -idd*vsupply*1e6
  let ghz = 1e-9/period
  let perioderror = (fbperiod - 4n)*1e12
  let reached = lastt ge 0.999*tstop
  echo "$n $&ghz $&perioderror $&duty $&dmean $&dspread $&qedges $&fbmin $&fbmax $&power $&reached"
  destroy all
end
.endc
.end
