* div678 clock sweep, read after a corner header
.include ../../analog/div678.sp

.param fclk=2g sel0=0 sel1=1 edge={min(15p, 0.2/fclk)}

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
set frequencies = ( 2.2e9 4e9 6e9 8e9 10e9 12e9 14e9 16e9 )
echo "ratio fclk_ghz ok count fb_min fb_max clk_min clk_max reached_end"
let k = 0
foreach n $ratios
  let k = k + 1
  foreach f $frequencies
    alterparam sel0 = $selects0[$&k]
    alterparam sel1 = $selects1[$&k]
    alterparam fclk = $f
    reset
    let period = 1/$f
    let tstop = (2 + 4*$n)*period
    stop after 200000
    tran 0.5p $&tstop 0 1p
    let lastt = time[length(time)-1]
    let fall2 = 0
    let fall4 = 0
    meas tran fall2 when v(fb)=0.5*vsupply fall=2
    meas tran fall4 when v(fb)=0.5*vsupply fall=4
    let count = (fall4-fall2)/(2*period)
    let fbmin = 1
    let fbmax = 0
    let clkmin = 1
    let clkmax = 0
    meas tran fbmin min v(fb) from=$&fall2 to=$&fall4
    meas tran fbmax max v(fb) from=$&fall2 to=$&fall4
    meas tran clkmin min v(clk) from=$&fall2 to=$&fall4
    meas tran clkmax max v(clk) from=$&fall2 to=$&fall4
    let ok = 0
    if abs(count-$n) lt 0.01
      if fbmin lt 0.1*vsupply
        if fbmax gt 0.9*vsupply
          let ok = 1
        end
      end
    end
    let ghz = $f/1e9
    let reached = lastt ge 0.999*tstop
    echo "$n $&ghz $&ok $&count $&fbmin $&fbmax $&clkmin $&clkmax $&reached"
    destroy all
  end
end
.endc
.end
