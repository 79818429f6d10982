* div678 count, duty and retimed edge, read after a corner header
.include ../../analog/div678.sp

.param fclk=2g sel0=0 sel1=1 edge=20p

* div2 output stand-in, fed from a 1 kohm source
vsrc src 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 1k
Nclkn clk drive 0 0 nmos_lvt l=20n nfin=2
Nclkp clk drive vddx vddx pmos_lvt l=20n nfin=2

vddx vddx 0 {vdd}
vdd8 vdd8 0 {vdd}
vrst rstb 0 pwl(0 0 {0.75/fclk} 0 {0.75/fclk+edge} {vdd})
vsel0 nsel0 0 {sel0*vdd}
vsel1 nsel1 0 {sel1*vdd}

xdiv678 clk nsel0 nsel1 rstb fb vdd8 0 div678

* phase detector input stand-in
Nfbn pd fb 0 0 nmos_lvt l=20n nfin=2
Nfbp pd fb vddx vddx pmos_lvt l=20n nfin=2

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm (7 pa), because a floating stack node stops the operating point at ff and -40 c
.option method=trap rshunt=1e11
.control
set ratios = ( 6 7 8 )
set selects0 = ( 0 1 0 )
set selects1 = ( 0 0 1 )
set rates = ( 1.5e9 1.75e9 2e9 )
echo "ratio fclk_ghz count duty_pct high_ps low_ps delay_mean_ps delay_spread_ps fb_min fb_max power_uw reached_end"
let k = 0
foreach n $ratios
  let k = k + 1
  alterparam sel0 = $selects0[$&k]
  alterparam sel1 = $selects1[$&k]
  alterparam fclk = $rates[$&k]
  reset
  let period = 1/$rates[$&k]
  let tstop = (2 + 7*$n)*period
  stop after 200000
  tran 0.5p $&tstop 0 1p
  let lastt = time[length(time)-1]
  let fall2 = 0
  let fall7 = 0
  let rise2 = 0
  meas tran fall2 when v(fb)=0.5*vsupply fall=2
  meas tran fall7 when v(fb)=0.5*vsupply fall=7
  meas tran rise2 when v(fb)=0.5*vsupply rise=2
  let count = (fall7-fall2)/(5*period)
  let high = fall2-rise2
  if high lt 0
    let high = high + (fall7-fall2)/5
  end
  let low = (fall7-fall2)/5 - high
  let duty = 100*high/((fall7-fall2)/5)
  let delays = vector(5)
  let i = 0
  while i lt 5
    let fallat = 0
    let clkat = 0
    let j = i + 2
    meas tran fallat when v(fb)=0.5*vsupply fall=$&j
    let search = fallat - period
    meas tran clkat when v(clk)=0.5*vsupply rise=1 td=$&search
    let delays[i] = fallat - clkat
    let i = i + 1
  end
  let dmean = mean(delays)*1e12
  let dspread = (vecmax(delays)-vecmin(delays))*1e12
  let fbmin = 1
  let fbmax = 0
  let idd = 0
  meas tran fbmin min v(fb) from=$&fall2 to=$&fall7
  meas tran fbmax max v(fb) from=$&fall2 to=$&fall7
  meas tran idd avg i(vdd8) from=$&fall2 to=$&fall7
  let power = -idd*vsupply*1e6
  let ghz = 1e-9/period
  let reached = lastt ge 0.999*tstop
  let highps = high*1e12
  let lowps = low*1e12
  echo "$n $&ghz $&count $&duty $&highps $&lowps $&dmean $&dspread $&fbmin $&fbmax $&power $&reached"
  destroy all
end
.endc
.end
