* div2 clock sweep, read after a corner header
.include ../../analog/div2.sp
.include ../../analog/div678.sp

.param fclk=4g edge={min(20p, 0.2/fclk)}

* tap buffer stand-in, fed from a 1 kohm source
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 1k
Ntapn tap drive 0 0 nmos_lvt l=20n nfin=2
Ntapp tap drive vddx vddx pmos_lvt l=20n nfin=2

vddx vddx 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd8 vdd8 0 {vdd}
ven en 0 pwl(0 0 {1.25/fclk} 0 {1.25/fclk+edge} {vdd})
vrst rstb 0 pwl(0 0 {1.75/fclk} 0 {1.75/fclk+edge} {vdd})
vsel0 nsel0 0 0
vsel1 nsel1 0 {vdd}

xdiv2 tap en q qb vdd2 0 div2
xdiv678 q nsel0 nsel1 rstb fb vdd8 0 div678

* phase detector input stand-in
Nfbn pd fb 0 0 nmos_lvt l=20n nfin=2
Nfbp pd fb vddx vddx pmos_lvt l=20n nfin=2

.csparam vsupply={vdd}
* shunt every node with 1e11 ohm (7 pa), because a floating stack node stops the operating point at ff and -40 c
.option method=trap rshunt=1e11
.control
set frequencies = ( 32e9 28e9 26e9 24e9 22e9 20e9 18e9 16e9 14e9 12e9 10e9 8e9 6e9 5e9 4.4e9 4e9 3e9 2.5e9 1e9 0.5e9 0.2e9 0.1e9 )
echo "fclk_ghz ok period_ratio q_duty q_min q_max tap_min tap_max power_uw reached_end"
foreach f $frequencies
  alterparam fclk=$f
  reset
  let period = 1/$f
  let tstop = 12*period
  stop after 200000
  tran 0.5p $&tstop 0 1p
  let lastt = time[length(time)-1]
  let rise2 = 0
  let rise5 = 0
  let fall2 = 0
  let qlow = 1
  let qhigh = 0
  let taplow = 1
  let taphigh = 0
  let idd = 0
  meas tran rise2 when v(q)=0.5*vsupply rise=2
  meas tran rise5 when v(q)=0.5*vsupply rise=5
  meas tran fall2 when v(q)=0.5*vsupply fall=2
  meas tran qlow min v(q) from=$&rise2 to=$&rise5
  meas tran qhigh max v(q) from=$&rise2 to=$&rise5
  meas tran taplow min v(tap) from=$&rise2 to=$&rise5
  meas tran taphigh max v(tap) from=$&rise2 to=$&rise5
  meas tran idd avg i(vdd2) from=$&rise2 to=$&rise5
  let ratio = (rise5-rise2)/(6*period)
  let duty = (fall2-rise2)/(2*period)
  let ok = 0
  if abs(ratio-1) lt 0.01
    if qlow lt 0.1*vsupply
      if qhigh gt 0.9*vsupply
        let ok = 1
      end
    end
  end
  let power = -idd*vsupply*1e6
  let ghz = $f/1e9
  let reached = lastt ge 0.999*tstop
  echo "$&ghz $&ok $&ratio $&duty $&qlow $&qhigh $&taplow $&taphigh $&power $&reached"
  destroy all
end
.endc
.end
